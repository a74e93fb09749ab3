import re
from collections import Counter

import pytest

from segdblin.devices import PNP_KINDS, KitError, Pnp
from segdblin.layout.geometry import Cell
from segdblin.layout.lef import lef_text
from segdblin.layout.pnp import PORTS, PnpArray, UnitFrame, base_gap
from segdblin.layout.ring import Box, draw_tap_grid, strip_width
from segdblin.tech.sky130 import rule
from segdblin.units import UnitError, nm, um

from drawn import assert_ports_on_their_own_metal, gap, inside

ARRAYS = [PnpArray(Pnp(), 8), PnpArray(Pnp(), 0), PnpArray(Pnp(), 8, dummies=False), PnpArray(Pnp(), 24)]


def array_id(array: PnpArray) -> str:
    return f"1to{array.ratio}{'_dummies' if array.dummies else ''}"



# refusals

@pytest.mark.parametrize("side", ["emitter_w", "emitter_l"])
def test_an_emitter_size_the_model_lacks_refused(side):
    print(f"pnp: {side} of 3.4 um taken, 0.68 and 3.395 um refused")
    Pnp(**{side: um(3.4)})
    for value in (um(0.68), nm(3395), nm(3405)):
        with pytest.raises(ValueError, match=rf"{side}: {value.microns:g} um is not 3.4 um, the only emitter side"):
            Pnp(**{side: value})


def test_wrong_device_kit_and_units_refused():
    print("pnp: nokit, a made-up device, pnp_05v5_W0p68L0p68 and an emitter in microns refused")
    with pytest.raises(KitError, match="kit: 'nokit' is not a kit of this library"):
        Pnp(kit="nokit")
    with pytest.raises(KitError, match="device: 'nokit_pnp' is not a PNP of sky130 \\(pnp_05v5_W3p40L3p40\\)"):
        Pnp(device="nokit_pnp")
    with pytest.raises(KitError, match="device: 'pnp_05v5_W0p68L0p68' is not a PNP"):
        Pnp(device="pnp_05v5_W0p68L0p68")
    with pytest.raises(UnitError, match="emitter_w: expected Length, got float"):
        Pnp(emitter_w=3.4)
    assert list(PNP_KINDS) == ["pnp_05v5_W3p40L3p40"]


@pytest.mark.parametrize("ratio", [-1, 1, 3, 7, 9, 15, 35])
def test_a_ratio_that_fills_no_odd_square_refused(ratio):
    print(f"pnp array: 1 to {ratio} refused")
    with pytest.raises(ValueError, match=f"ratio: {ratio} units round one do not fill an odd square"):
        PnpArray(Pnp(), ratio)


def test_array_fields_of_the_wrong_kind_refused():
    print("pnp array: a ratio of 8.0 or True, dummies of 1 and a MOSFET unit refused")
    for ratio in (8.0, True, "8"):
        with pytest.raises(TypeError, match="ratio: expected a whole number"):
            PnpArray(Pnp(), ratio)
    with pytest.raises(TypeError, match="dummies: expected True or False"):
        PnpArray(Pnp(), 8, dummies=1)
    with pytest.raises(UnitError, match="unit: expected Pnp"):
        PnpArray("pnp", 8)


# netlist

@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_one_instance_a_unit_collector_base_emitter(array):
    _, subcircuit = array.draw("q")
    emitters = Counter(line.split()[3] for line in subcircuit.lines)
    print(f"pnp {array_id(array)}: {len(subcircuit.lines)} instances, emitters {dict(emitters)}")
    assert subcircuit.ports == PORTS == ["C", "B", "EA", "EB"]
    assert len(subcircuit.lines) == array.side ** 2
    dummies = array.side ** 2 - array.ratio - 1
    assert emitters == Counter({"EA": 1, "EB": array.ratio, "B": dummies}) - Counter()
    for index, line in enumerate(subcircuit.lines):
        words = line.split()
        assert words[:3] == [f"XQ_{index}", "C", "B"]
        assert words[4:] == ["sky130_fd_pr__pnp_05v5_W3p40L3p40"]
        assert "m=" not in line.lower()


def test_the_sample_is_one_and_eight_in_a_ring_of_sixteen_dummies():
    array = PnpArray(Pnp(), 8)
    grid = [[array.emitter_net(column, row) for column in range(5)] for row in range(5)]
    print("\n".join(" ".join(f"{net:2}" for net in row) for row in grid))
    assert grid[2][2] == "EA"
    assert sum(row.count("EB") for row in grid) == 8
    assert all(net == "B" for net in grid[0] + grid[4] + [row[0] for row in grid] + [row[4] for row in grid])


# drawing

@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_every_emitter_is_the_models_size_in_its_own_well(array):
    cell, subcircuit = array.draw("q")
    emitters = [r for r in cell.on("diff")]
    wells = cell.on("nwell")
    markers = cell.on("pnp")
    print(f"pnp {array_id(array)}: {len(emitters)} emitters, {len(wells)} wells, {len(markers)} markers")
    assert Counter((r.width, r.height) for r in emitters) == Counter({(3400, 3400): array.side ** 2})
    assert len(wells) == len(markers) == array.side ** 2
    assert sorted((r.x0, r.y0, r.x1, r.y1) for r in wells) == sorted((r.x0, r.y0, r.x1, r.y1) for r in markers)

    # each emitter in one well, p+ implant and base ring round it
    for emitter in emitters:
        holding = [well for well in wells if inside(emitter, well, 0)]
        assert len(holding) == 1
        assert inside(emitter, holding[0], rule("nwell.enclose_pdiff"))
        assert any(inside(emitter, implant, rule("implant.enclose_difftap")) for implant in cell.on("psdm"))
    for index, first in enumerate(wells):
        for second in wells[index + 1:]:
            assert gap(first, second) >= rule("nwell.space_lv")

    # drawn emitters follow the netlist's order of nets
    drawn = Counter(r.net for r in emitters)
    listed = Counter(line.split()[3] for line in subcircuit.lines)
    assert drawn == listed


@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_ea_and_eb_share_one_centroid(array):
    cell, _ = array.draw("q")
    centres = {}
    for net in ("EA", "EB", "B"):
        emitters = [r for r in cell.on("diff") if r.net == net]
        if emitters:
            centres[net] = (sum(r.centre[0] for r in emitters) / len(emitters),
                            sum(r.centre[1] for r in emitters) / len(emitters))
    print(f"pnp {array_id(array)}: centroids {centres}")
    for net, centre in centres.items():
        assert centre == pytest.approx(centres["EA"], abs=1e-6), net


@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_taps_keep_their_spaces(array):
    cell, _ = array.draw("q")
    frame = UnitFrame.of(array.unit)
    taps = cell.on("tap")
    wells = cell.on("nwell")
    print(f"pnp {array_id(array)}: {len(taps)} tap shapes, pitch {frame.pitch} nm, base gap {base_gap()} nm")

    # n-taps inside a well by diff/tap.10, p-taps out of every well by diff/tap.11
    for tap in taps:
        holding = [well for well in wells if gap(tap, well) == 0]
        if holding:
            assert len(holding) == 1 and inside(tap, holding[0], rule("nwell.enclose_ntap"))
        else:
            assert all(gap(tap, well) >= rule("nwell.space_ptap") for well in wells)

    # the emitter's met1 plate is wider than 3 um, so the base ring keeps m1.3ab from it
    for emitter in cell.on("met1"):
        if emitter.width > 3000 and emitter.height > 3000:
            others = [r for r in cell.on("met1") if r.net != emitter.net]
            assert all(gap(emitter, other) >= rule("met1.space_wide") for other in others)

    # cuts on one layer never overlap nor crowd
    for layer, space in (("licon", "licon.space"), ("mcon", "mcon.space"), ("via", "via.space"),
                         ("via2", "via2.space")):
        cuts = sorted({(r.x0, r.y0, r.x1, r.y1) for r in cell.on(layer)})
        assert len(cuts) == len(cell.on(layer)), f"{layer}: a cut drawn twice"
        boxes = [Box(*cut) for cut in cuts]
        for index, first in enumerate(boxes):
            for second in boxes[index + 1:index + 40]:
                assert gap(first, second) >= rule(space), f"{layer} {first} {second}"


@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_ports_agree_across_the_views(array):
    cell, subcircuit = array.draw("q")
    print(f"pnp {array_id(array)}: ports {cell.ports}, labels {[(lb.text, lb.layer) for lb in cell.labels]}")
    assert cell.ports == subcircuit.ports
    assert_ports_on_their_own_metal(cell, PORTS)
    assert re.findall(r"^  PIN (\S+)", lef_text(cell), re.M) == PORTS
    assert cell.bbox()[:2] == (0, 0)
    assert cell.rings == {}


def test_a_two_by_two_tap_grid_is_a_ring():
    from segdblin.layout.ring import draw_tap_ring
    print("tap grid: two strips each way draw what a ring of the same edges draws")
    width = strip_width()
    ring, grid = Cell("ring"), Cell("grid")
    draw_tap_ring(ring, Box(0, 0, 6000, 4000), "p", "C")
    draw_tap_grid(grid, [-width, 6000], [-width, 4000], "p", "C")
    for layer in ("licon", "mcon"):
        assert sorted((r.x0, r.y0) for r in ring.on(layer)) == sorted((r.x0, r.y0) for r in grid.on(layer)), layer
    with pytest.raises(ValueError, match="tap grid: 1 columns and 2 rows of strips"):
        draw_tap_grid(Cell("bad"), [0], [0, 5000], "p", "C")
    with pytest.raises(ValueError, match="tap_type: 'x' is neither n nor p"):
        draw_tap_grid(Cell("bad"), [0, 5000], [0, 5000], "x", "C")


def test_the_library_builds_the_one_to_eight_sample():
    from segdblin import build
    print("pnp: build.SAMPLE_PNP is 1 and 8 units in a ring of dummies")
    assert build.SAMPLE_PNP == PnpArray(Pnp(), 8, dummies=True)
