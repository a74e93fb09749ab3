"""NEG and converter layout"""

from collections import Counter
from dataclasses import replace

import pytest

from segdblin.blocks.converter import ConverterSizing
from segdblin.blocks.neg_converter import PORTS, NegConverterSizing
from segdblin.devices import Mosfet
from segdblin.layout.geometry import rings_text, write_gds
from segdblin.layout.pair import centroids
from segdblin.layout.place import check_wells
from segdblin.layout.ring import Box, strip_width
from segdblin.ringcheck import check_rings
from segdblin.tech.sky130 import layer, rule
from segdblin.units import um

from drawn import assert_ports_on_their_own_metal, drawn_regions

SIZING = NegConverterSizing()
SMALL = NegConverterSizing(converter=ConverterSizing(
    Mosfet("pfet_g5v0d10v5", um(0.42), um(9.6), 4), Mosfet("pfet_g5v0d10v5", um(0.42), um(9.6), 4),
    Mosfet("nfet_g5v0d10v5", um(0.5), um(4), 4), Mosfet("nfet_g5v0d10v5", um(0.5), um(4), 4)))

# drain, gate, source and body of each device, and of the dummies of each pair
NETS = {"M1": ("VX", "VBIAS", "VSS", "VSS"), "M2": ("VY", "VCTRL", "VX", "VSS"), "M3": ("VY", "VY", "VREG", "VREG"),
        "M4": ("VCN", "VX", "VREG", "VREG"), "M5": ("VCP", "VY", "VREG", "VREG"),
        "M6": ("VCN", "VCN", "VSS", "VSS"), "M7": ("VCP", "VCP", "VSS", "VSS"),
        "DUM45": ("VREG",) * 4, "DUM67": ("VSS",) * 4}
PMOS = ("M3", "M4", "M5")


def expected_devices(sizing: NegConverterSizing) -> dict[str, tuple[Mosfet, int]]:
    """Each device's kit size and its count of instances, two dummies a row and two rows a pair."""
    neg, converter = sizing.neg, sizing.converter
    devices = {"M1": neg.bias, "M2": neg.control, "M3": neg.load, "M4": converter.source_x,
               "M5": converter.source_y, "M6": converter.diode_n, "M7": converter.diode_p}
    counts = {name: (mosfet, mosfet.fingers) for name, mosfet in devices.items()}
    return {**counts, "DUM45": (converter.source_x, 4), "DUM67": (converter.diode_n, 4)}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("neg_converter")
    return SIZING.write_views(folder, "neg_converter")


def test_every_port_is_labelled_on_its_own_metal(views):
    cell = views.cell
    print(f"neg_converter: {', '.join(PORTS)} on the cell of {cell.bbox()[2] / 1000:g} by "
          f"{cell.bbox()[3] / 1000:g} um")
    assert_ports_on_their_own_metal(cell, PORTS)


def test_netlist_holds_each_finger_at_its_size_and_nets(views):
    lines = [line for line in views.spice.read_text().splitlines() if line.startswith("X")]
    assert not any(" m=" in line.lower() for line in lines)
    found = Counter()
    for line in lines:
        words = line.split()
        device = words[0][1:].rsplit("_", 1)[0]
        sizes = dict(word.split("=") for word in words if "=" in word)
        assert tuple(words[1:5]) == NETS[device], line
        assert {"ad", "as", "pd", "ps"} <= set(sizes), line
        found[(device, words[5], sizes["W"], sizes["L"])] += 1

    # count the same from the sizing
    expected = Counter()
    for device, (mosfet, count) in expected_devices(SIZING).items():
        expected[(device, mosfet.kind.model, f"{mosfet.w.microns:g}", f"{mosfet.l.microns:g}")] = count
    for key, count in sorted(expected.items()):
        print(f"neg_converter: {key[0]} {key[1].removeprefix('sky130_fd_pr__')} W={key[2]} L={key[3]}, "
              f"{count} expected, {found[key]} in the netlist")
    assert found == expected

    # count the gates in the GDS, those in an n-well being PMOS
    regions = drawn_regions(views.gds, "poly", "diff", "nwell")
    gates = regions["poly"] & regions["diff"]
    inside = gates.inside(regions["nwell"]).count()
    pmos = sum(count for (_, model, _, _), count in expected.items() if "__pfet" in model)
    print(f"neg_converter: {gates.count()} gates in the GDS, {inside} in an n-well")
    assert (gates.count(), inside) == (len(lines), pmos)


def test_wells_of_m3_to_m5_are_on_vreg(views):
    cell = views.cell
    wells = cell.on("nwell")
    print(f"neg_converter: n-wells on {sorted({w.net for w in wells})}")
    assert {w.net for w in wells} == {"VREG"}
    check_wells(cell)

    # find each device's gates in a well or out of every well
    def in_well(gate):
        return any(w.x0 <= gate.x0 and w.y0 <= gate.y0 and gate.x1 <= w.x1 and gate.y1 <= w.y1 for w in wells)

    for device, need in sorted(cell.rings.items()):
        print(f"neg_converter: {device}, {len(need.gates)} gates, polarity {need.polarity}")
        assert all(in_well(gate) == (device in PMOS) for gate in need.gates), device
        assert need.polarity == ("p" if device in PMOS else "n")


@pytest.mark.parametrize("sizing", [SIZING, SMALL], ids=["design", "small"])
def test_ring_check_passes_on_the_built_gds(sizing, tmp_path):
    views = sizing.write_views(tmp_path, "neg_converter")
    counts = {device: len(need.gates) for device, need in sorted(views.cell.rings.items())}
    print(f"neg_converter: gates in rings {counts}")
    assert counts == {device: count for device, (_, count) in expected_devices(sizing).items()
                      if not device.startswith("DUM")}
    report = check_rings(views.gds, views.rings)
    print("\n".join(report.lines))
    assert report.passed


@pytest.mark.parametrize("sizing", [SIZING, SMALL], ids=["design", "small"])
def test_pairs_share_their_centroids(sizing):
    drawn = centroids(sizing.draw("neg_converter")[0])
    print(f"neg_converter: centroids {drawn}")
    assert drawn["M4"] == pytest.approx(drawn["M5"], abs=1e-6)
    assert drawn["M6"] == pytest.approx(drawn["M7"], abs=1e-6)
    assert drawn["M4"][0] == pytest.approx(drawn["M6"][0], abs=0.01)


@pytest.mark.parametrize("field, fingers", [("source_x", 2), ("source_y", 6), ("diode_n", 3), ("diode_p", 1)])
def test_fingers_that_split_unevenly_are_refused(field, fingers):
    device = getattr(ConverterSizing(), field)
    converter = replace(ConverterSizing(), **{field: replace(device, fingers=fingers)})
    print(f"neg_converter: {field} of {fingers} fingers is refused")
    with pytest.raises(ValueError, match=f"converter.{field}: {fingers} fingers is not a multiple of 4"):
        NegConverterSizing(converter=converter)


@pytest.mark.parametrize("field, twin", [("source_y", "source_x"), ("diode_p", "diode_n")])
def test_unequal_sides_are_refused(field, twin):
    device = getattr(ConverterSizing(), field)
    converter = replace(ConverterSizing(), **{field: replace(device, l=device.l - um(1))})
    print(f"neg_converter: {field} longer than {twin} is refused")
    with pytest.raises(ValueError, match=f"converter.{field}: .* differs from {twin}"):
        NegConverterSizing(converter=converter)


def test_deleted_outer_ring_fails_the_ring_check(tmp_path):
    cell, _ = SIZING.draw("neg_converter")

    # find the outer ring's band from its tap, the outermost
    taps = cell.on("tap")
    outer = Box(min(r.x0 for r in taps), min(r.y0 for r in taps), max(r.x1 for r in taps), max(r.y1 for r in taps))
    implant = rule("implant.enclose_difftap")
    reach, hole = outer.grown(implant), outer.grown(-strip_width() - implant)

    def in_ring(shape):
        inside = reach.x0 <= shape.x0 and reach.y0 <= shape.y0 and shape.x1 <= reach.x1 and shape.y1 <= reach.y1
        into_hole = shape.x0 < hole.x1 and hole.x0 < shape.x1 and shape.y0 < hole.y1 and hole.y0 < shape.y1
        return shape.layer in ("tap", "psdm", "licon", "li", "mcon", "met1") and inside and not into_hole

    # write a copy without it
    removed = Counter(shape.layer for shape in cell.rects if in_ring(shape))
    print(f"neg_converter: outer ring removed, {dict(removed)}")
    assert removed["tap"] == 4
    copy = replace(cell, rects=[shape for shape in cell.rects if not in_ring(shape)])
    write_gds(copy, tmp_path / "neg_converter.gds")
    (tmp_path / "neg_converter.rings").write_text(rings_text(copy))

    # check it: the NMOS fail, M1 and M2 beside their own body taps
    report = check_rings(tmp_path / "neg_converter.gds", tmp_path / "neg_converter.rings")
    print("\n".join(report.lines))
    assert not report.passed
    text = "\n".join(report.lines)
    assert "ring: M1: 1 of 1 gate not in exactly one p-tap ring" in text
    assert "FAIL M1 gate" in text and "closes no loop around it" in text
    for device in ("M6", "M7"):
        assert f"FAIL {device} gate" in text and "missing: no p-tap" in text
    for device in PMOS:
        assert f"ring: {device}: " in text and f"FAIL {device}" not in text
