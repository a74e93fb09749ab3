import re

import klayout.db as kdb
import pytest

from drawn import assert_ports_on_their_own_metal, drawn_regions, gap, inside
from segdblin.devices import KitError, PolyRes
from segdblin.layout.lef import lef_text
from segdblin.layout.polyres import ResString, segment_gap
from segdblin.tech.sky130 import rule
from segdblin.units import UnitError, nm, um

SAMPLE = ResString(PolyRes(um(1.41), um(10)), 8)

# the sample, the narrowest and widest units, one segment, an odd count, extra dummies and the shortest body
STRINGS = [
    SAMPLE,
    ResString(PolyRes(um(0.35), um(10)), 8),
    ResString(PolyRes(um(5.73), um(10)), 2),
    ResString(PolyRes(um(0.69), um(3)), 3),
    ResString(PolyRes(um(2.85), um(20)), 4, 2),
    ResString(PolyRes(um(1.41), um(0.51)), 1, 3),
]


def string_id(string: ResString) -> str:
    return f"w{string.unit.w.nm}_l{string.unit.l.nm}_{string.segments}seg_{string.dummies}dum"



def columns_of(cell):
    """Each segment's poly, marker and head li, left to right."""
    polys = sorted(cell.on("poly"), key=lambda r: r.x0)
    markers = sorted(cell.on("poly_res"), key=lambda r: r.x0)
    heads = [sorted((r for r in cell.on("li") if inside(r, poly, 0)), key=lambda r: r.y0) for poly in polys]
    return polys, markers, heads


# refusals of the unit

def test_width_that_is_not_a_kit_width_refused():
    print("polyres: w of 1 um refused, the five kit widths taken")
    with pytest.raises(ValueError, match=r"w: 1 um is not a width of res_high_po \(0.35 um, 0.69 um, 1.41 um, "
                                         r"2.85 um, 5.73 um\)"):
        PolyRes(um(1), um(10))
    for width in (0.35, 0.69, 1.41, 2.85, 5.73):
        PolyRes(um(width), um(10))


def test_wrong_kit_and_device_refused():
    print("polyres: nokit and res_nokit_po refused")
    with pytest.raises(KitError, match=r"kit: 'nokit' is not a kit of this library \(only 'sky130'\)"):
        PolyRes(um(1.41), um(10), kit="nokit")
    with pytest.raises(KitError, match=r"device: 'res_nokit_po' is not a poly resistor of sky130 \(res_high_po\)"):
        PolyRes(um(1.41), um(10), device="res_nokit_po")


def test_length_off_the_segment_grid_refused():
    print("polyres: l of 10.005 um refused, 10.01 um taken")
    with pytest.raises(ValueError, match="l: 10.005 um is off the 10 nm grid of a segment's length"):
        PolyRes(um(1.41), nm(10005))
    PolyRes(um(1.41), nm(10010))


def test_length_outside_the_kit_range_refused():
    print("polyres: l of 0.5 and 1000.01 um refused, 0.51 and 1000 um taken")
    with pytest.raises(ValueError, match="l: 0.5 um is below 0.51 um, the smallest body length"):
        PolyRes(um(1.41), um(0.5))
    PolyRes(um(1.41), um(0.51))
    PolyRes(um(1.41), um(1000))
    with pytest.raises(ValueError, match="l: 1000.01 um is above 1000 um"):
        PolyRes(um(1.41), um(1000.01))


# refusals of the string

@pytest.mark.parametrize("field", ["segments", "dummies"])
def test_counts_below_one_refused(field):
    counts = {"segments": 2, "dummies": 1, field: 0}
    print(f"polyres: {field} of 0 refused, 1 taken")
    with pytest.raises(ValueError, match=f"{field}: 0 is below 1"):
        ResString(SAMPLE.unit, **counts)
    ResString(SAMPLE.unit, **{**counts, field: 1})


def test_unit_that_is_not_a_poly_resistor_refused():
    print("polyres: a bare length as the unit refused")
    with pytest.raises(UnitError, match="unit: expected PolyRes, got Length"):
        ResString(um(10), 2)


# drawing

@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_markers_are_the_model_length_with_heads_beyond(string):
    cell, _ = string.draw("r")
    polys, markers, _ = columns_of(cell)
    width, length = string.unit.w.nm, string.unit.l.nm
    below = {marker.y0 - poly.y0 for poly, marker in zip(polys, markers)}
    above = {poly.y1 - marker.y1 for poly, marker in zip(polys, markers)}
    print(f"polyres {string_id(string)}: {len(markers)} markers, heads {below} below and {above} above (nm)")
    assert len(polys) == len(markers) == string.segments + 2 * string.dummies
    assert all((m.width, m.height) == (width, length) for m in markers)
    assert all(p.width == width and p.x0 == m.x0 for p, m in zip(polys, markers))
    assert min(below | above) >= rule("res.head")


@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_segments_identical_at_one_pitch(string):
    cell, _ = string.draw("r")
    polys, _, _ = columns_of(cell)
    steps = {second.x0 - first.x0 for first, second in zip(polys, polys[1:])}
    print(f"polyres {string_id(string)}: pitch {steps} nm")
    assert steps == {string.pitch} if len(polys) > 1 else True
    assert string.pitch - string.unit.w.nm == segment_gap() >= rule("res.space")

    # every column holds the same cuts at the same places
    shapes = []
    for poly in polys:
        cuts = sorted((r.layer, r.x0 - poly.x0, r.y0, r.width, r.height)
                      for r in cell.rects if r.layer in ("licon", "mcon", "li") and inside(r, poly, 0))
        shapes.append(cuts)
    assert all(cuts == shapes[0] for cuts in shapes)


@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_slots_in_the_heads(string):
    cell, _ = string.draw("r")
    polys, markers, _ = columns_of(cell)
    slots = [r for r in cell.on("licon") if any(inside(r, poly, 0) for poly in polys)]
    ring = [r for r in cell.on("licon") if r not in slots]
    border = rule("res.slot_border")
    print(f"polyres {string_id(string)}: {len(slots)} licon slots, {len(ring)} licons in the ring")
    assert all(any(inside(r, tap, 0) for tap in cell.on("tap")) for r in ring)
    for slot in slots:
        assert (slot.width, slot.height) == (rule("res.slot_width"), rule("res.slot_length"))
        assert sum(inside(slot, poly, border) for poly in polys) == 1
        assert any(inside(slot, li, rule("li.licon_enclosure_one_way")) for li in cell.on("li"))
        assert all(gap(slot, marker) > 0 for marker in markers)
    for first in slots:
        assert all(gap(first, second) >= rule("res.slot_space") for second in slots if second is not first)
    per_head = len(slots) / (2 * len(polys))
    assert per_head == int(per_head) >= 1


@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_implants_and_ring_enclose_the_string(string, tmp_path):
    views = string.write_views(tmp_path, "r")
    regions = drawn_regions(views.gds, "poly", "rpm", "psdm", "npc", "tap")
    poly = regions["poly"]
    print(f"polyres {string_id(string)}: rpm {regions['rpm'].bbox()}, ring taps {regions['tap'].count()}")
    for name, margin in (("rpm", rule("rpm.enclose_res_poly")), ("psdm", rule("psdm.enclose_res_poly")),
                         ("npc", rule("npc.enclose_res_poly"))):
        assert regions[name].count() == 1, f"{name} is not one region"
        assert (poly.sized(margin) - regions[name]).is_empty(), f"{name} encloses the poly by less than {margin} nm"
    rpm = regions["rpm"].bbox()
    assert min(rpm.width(), rpm.height()) >= rule("rpm.width")

    # the p-tap ring on B, its own distance from the resistor
    opening = regions["tap"].holes()
    assert regions["tap"].merged().count() == opening.count() == 1
    assert (poly - opening).is_empty()
    for tap in views.cell.on("tap"):
        assert all(gap(tap, p) >= rule("res.space_diff") for p in views.cell.on("poly"))
    assert (regions["tap"] & regions["rpm"]).is_empty()
    assert {r.net for r in views.cell.on("met1") if any(inside(t, r, 0) for t in views.cell.on("tap"))} == {"B"}


@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_heads_run_in_series_with_the_dummies_on_b(string):
    cell, _ = string.draw("r")
    _, _, heads = columns_of(cell)
    nets = [tuple(head.net for head in column) for column in heads]
    print(f"polyres {string_id(string)}: heads (lower, upper) {nets}")
    ends = string.dummies
    assert nets[:ends] == nets[-ends:] == [("B", "B")] * ends
    for index, pair in enumerate(nets[ends:-ends]):
        assert set(pair) == {f"T{index}", f"T{index + 1}"}
        assert pair[0] == (f"T{index}" if index % 2 == 0 else f"T{index + 1}")

    # each joint's met1 spans exactly the two heads it joins
    for port in string.ports[1:string.segments]:
        (metal,) = cell.on("met1", port)
        joined = [head for column in heads for head in column if head.net == port]
        assert len(joined) == 2
        assert (metal.x0, metal.x1) == (min(h.x0 for h in joined), max(h.x1 for h in joined))


@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_met1_joins_each_net_once_and_the_dummies_to_the_ring(string, tmp_path):
    views = string.write_views(tmp_path, "r")
    regions = drawn_regions(views.gds, "met1", "tap")
    pieces = regions["met1"].merged()
    ring = pieces.interacting(regions["tap"])
    _, _, heads = columns_of(views.cell)
    dummy_heads = [head for column in heads for head in column if head.net == "B"]
    print(f"polyres {string_id(string)}: {pieces.count()} pieces of met1, {len(dummy_heads)} dummy heads")
    assert pieces.count() == string.segments + 2
    assert ring.count() == 1
    for head in dummy_heads:
        assert (kdb.Region(kdb.Box(head.x0, head.y0, head.x1, head.y1)) - ring).is_empty()


@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_ports_labelled_on_their_own_metal(string):
    cell, subcircuit = string.draw("r")
    ports = [f"T{index}" for index in range(string.segments + 1)] + ["B"]
    print(f"polyres {string_id(string)}: ports {ports}")
    assert_ports_on_their_own_metal(cell, ports)
    assert subcircuit.ports == ports
    assert {label.layer for label in cell.labels} == {"met1_label"}
    assert re.findall(r"^  PIN (\S+)", lef_text(cell), re.M) == ports
    x0, y0, _, _ = cell.bbox()
    assert (x0, y0) == (0, 0)
    assert all(value % 5 == 0 for r in cell.rects for value in (r.x0, r.y0, r.x1, r.y1))


def test_sample_size():
    cell, _ = SAMPLE.draw("sample_res")
    _, _, x1, y1 = cell.bbox()
    print(f"sample_res: {x1 / 1000} by {y1 / 1000} um")
    assert (x1, y1) == (17780, 16110)


# netlist

@pytest.mark.parametrize("string", STRINGS, ids=string_id)
def test_one_instance_a_segment_in_drawing_order(string):
    _, subcircuit = string.draw("r")
    print("\n".join(subcircuit.lines))
    ends = string.dummies
    width = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}[string.unit.w.nm]
    unit = f"sky130_fd_pr__res_high_po_{width} L={string.unit.l.microns:g}"
    assert len(subcircuit.lines) == string.segments + 2 * ends
    dummies = subcircuit.lines[:ends] + subcircuit.lines[-ends:]
    for index, line in enumerate(dummies):
        assert line == f"XRD_{index} B B B {unit}"
    for index, line in enumerate(subcircuit.lines[ends:-ends]):
        assert line == f"XR_{index} T{index} T{index + 1} B {unit}"
    assert all("m=" not in line.lower() for line in subcircuit.lines)


def test_sample_netlist_text():
    _, subcircuit = SAMPLE.draw("sample_res")
    text = subcircuit.text()
    print(text)
    assert text.startswith("* sample_res: res_high_po string, 8 segments of 1.41 um by 10 um\n")
    assert ".subckt sample_res T0 T1 T2 T3 T4 T5 T6 T7 T8 B\n" in text
    assert text.count("sky130_fd_pr__res_high_po_1p41 L=10") == 10


def test_the_library_builds_this_sample():
    from segdblin import build
    print("polyres: build.SAMPLE_RES is the sample of these tests")
    assert build.SAMPLE_RES == SAMPLE
