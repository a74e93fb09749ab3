import pytest

from segdblin.devices import Mosfet
from segdblin.layout.geometry import Cell, Rect, rings_text
from segdblin.layout.pair import PAIR_SIDES, QUAD_SIDES, DiffPair, Quad, centroids, column_nets, draw_row
from segdblin.layout.ring import Box, draw_guard_ring, draw_tap_ring, strip_width
from segdblin.tech.sky130 import rule
from segdblin.units import um

NFET = Mosfet("nfet_g5v0d10v5", um(2), um(1), 2)
PAIR_NFET = Mosfet("nfet_g5v0d10v5", um(2), um(1), 4)


def test_pair_columns_end_on_the_source():
    print("pair: AABB over BBAA, both ends and the dummies on S")
    lower, upper = DiffPair(PAIR_NFET).rows
    assert upper == [None, "A", "A", "B", "B", None]
    assert lower == [None, "B", "B", "A", "A", None]
    assert column_nets(upper, PAIR_SIDES) == ["S", "S", "DA", "S", "DB", "S", "S"]
    assert column_nets(lower, PAIR_SIDES) == ["S", "S", "DB", "S", "DA", "S", "S"]


def test_quad_rows_end_on_s1_with_one_column_a_drain():
    print("quad: both rows run from S1 to S1, D1 and D2 each on one inner column a row")
    lower, upper = Quad(NFET).rows
    assert upper == [None, "1B", "2A", "2B", "1A", None]
    assert lower == [None, "1A", "2B", "2A", "1B", None]
    assert column_nets(upper, QUAD_SIDES) == ["S1", "S1", "D2", "S2", "D1", "S1", "S1"]
    assert column_nets(lower, QUAD_SIDES) == ["S1", "S1", "D1", "S2", "D2", "S1", "S1"]


def test_rows_that_cannot_share_a_column_are_refused():
    print("quad: an even half would put S1 next to D2, so it is refused")
    with pytest.raises(ValueError, match="twice an odd number"):
        Quad(Mosfet("nfet_g5v0d10v5", um(2), um(1), 4))
    with pytest.raises(ValueError, match="share no net"):
        column_nets(["1A", "1A", "2A"], QUAD_SIDES)
    with pytest.raises(ValueError, match="no device"):
        column_nets([None, None], PAIR_SIDES)


@pytest.mark.parametrize("fingers", [2, 3, 6])
def test_pair_that_would_end_on_a_drain_is_refused(fingers):
    print(f"pair: {fingers} fingers a side is no multiple of 4, refused")
    with pytest.raises(ValueError, match="multiple of 4"):
        DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(1), fingers))


@pytest.mark.parametrize("order, says", [
    ([None, "A", "B", "B", "A", None], "share no net"),
    ([None, "A", "A", "B", None], "not a source"),
    (["A", "A", None, "B", "B"], "between devices"),
])
def test_rows_that_would_put_a_dummy_on_a_drain_are_refused(order, says):
    print(f"row {order}: refused with '{says}'")
    with pytest.raises(ValueError, match=says):
        column_nets(order, PAIR_SIDES)


def test_pair_centroid_against_hand_calculation():
    cell, _ = DiffPair(PAIR_NFET).draw("p")
    lower, upper = sorted(cell.on("diff"), key=lambda r: r.y0)

    # A holds fingers 3 and 4 of the lower row and 1 and 2 of the upper, B the others, of six
    # 1 um fingers a row at a pitch of 1 + 0.055 * 2 + 0.17 = 1.28 um; the first gate starts
    # 0.06 + 0.17 + 0.055 = 0.285 um from the diffusion's left edge
    pitch, first = 1.28, 0.285
    hand_a = lower.x0 / 1000 + first + 0.5 + (3 + 4 + 1 + 2) / 4 * pitch
    hand_b = lower.x0 / 1000 + first + 0.5 + (1 + 2 + 3 + 4) / 4 * pitch
    hand_y = (lower.y0 + upper.y0) / 2000 + 1.0
    drawn = centroids(cell)
    print(f"pair: drawn A {drawn['MA']}, B {drawn['MB']}; hand {hand_a:.3f}, {hand_b:.3f}, y {hand_y:.3f} um")
    assert upper.x0 == lower.x0
    assert drawn["MA"] == pytest.approx((hand_a, hand_y), abs=1e-6)
    assert drawn["MB"] == pytest.approx((hand_b, hand_y), abs=1e-6)
    assert hand_a == pytest.approx(lower.x0 / 1000 + 3.985)


def test_quad_devices_share_one_centroid():
    cell, _ = Quad(NFET, deep_nwell=True).draw("q")
    drawn = centroids(cell)
    print(f"quad: {drawn}")
    assert set(drawn) == {"M1A", "M1B", "M2A", "M2B"}
    first = drawn["M1A"]
    for name, point in drawn.items():
        assert point == pytest.approx(first, abs=1e-6), name
    rows = sorted({gate.y0 for need in cell.rings.values() for gate in need.gates})
    assert len(rows) == 2
    for name, need in cell.rings.items():
        assert sorted(gate.y0 for gate in need.gates) == rows, f"{name} has a finger in each row"


def test_pair_netlist_repeats_instances_with_dummies_on_the_source():
    _, subcircuit = DiffPair(PAIR_NFET).draw("p")
    print("\n".join(subcircuit.lines))
    assert subcircuit.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    words = [line.split() for line in subcircuit.lines]
    assert sum(w[0].startswith("XMA_") for w in words) == 4
    assert sum(w[0].startswith("XMB_") for w in words) == 4
    dummies = [w for w in words if w[0].startswith("XDUM_")]
    assert len(dummies) == 4
    assert all(w[1] == w[3] == "S" and w[2] == w[4] == "B" for w in dummies)
    assert not any("m=" in line.lower() for line in subcircuit.lines)


def test_ring_declaration_lists_every_gate():
    cell, _ = DiffPair(PAIR_NFET).draw("p")
    text = rings_text(cell)
    lines = [line.split() for line in text.splitlines() if not line.startswith("#")]
    print(text)
    assert [line[:2] for line in lines] == [["MA", "n"]] * 4 + [["MB", "n"]] * 4
    assert len({line[3] for line in lines}) == 2, "two rows of gates"
    gates = [r for _, need in sorted(cell.rings.items()) for r in need.gates]
    for line, gate in zip(lines, gates):
        assert [float(v) for v in line[2:]] == pytest.approx([gate.x0 / 1000, gate.y0 / 1000,
                                                             gate.x1 / 1000, gate.y1 / 1000])


def test_ring_clears_the_diffusion_and_stays_closed():
    cell, _ = DiffPair(PAIR_NFET).draw("p")
    diffs = cell.on("diff")
    diff = Rect("diff", min(r.x0 for r in diffs), min(r.y0 for r in diffs), max(r.x1 for r in diffs),
                max(r.y1 for r in diffs))
    taps = cell.on("tap")
    x0, y0 = min(r.x0 for r in taps), min(r.y0 for r in taps)
    x1, y1 = max(r.x1 for r in taps), max(r.y1 for r in taps)
    print(f"pair: ring tap from ({x0}, {y0}) to ({x1}, {y1}) nm around diffusion {diff}")
    assert len(taps) == 4
    width = strip_width()
    assert diff.x0 - (x0 + width) >= rule("diff.space_mv_ndiff_ptap")
    assert (x1 - width) - diff.x1 >= rule("diff.space_mv_ndiff_ptap")
    assert {(r.layer, r.net) for r in cell.rects if r.layer == "met1" and r.x0 == x0} == {("met1", "B")}


def _li_reach(licon, strips):
    """How far li runs past each edge of a licon (left, bottom, right, top), over the strips holding it."""
    holding = [r for r in strips if r.x0 <= licon.x0 and r.y0 <= licon.y0 and r.x1 >= licon.x1 and r.y1 >= licon.y1]
    assert holding, f"licon {licon} has no li over it"
    return (max(licon.x0 - r.x0 for r in holding), max(licon.y0 - r.y0 for r in holding),
            max(r.x1 - licon.x1 for r in holding), max(r.y1 - licon.y1 for r in holding))


@pytest.mark.parametrize("size", range(3000, 3400, 5))
def test_ring_licons_keep_li_on_two_adjacent_edges(size):
    # li.5: no licon may have under 80 nm of li on two adjacent edges, which the corner licons of a
    # ring had at some sizes before their end margin took the frame's corner into account
    cell = Cell("r")
    draw_tap_ring(cell, Box(0, 0, size, 2000), "n", "B")
    strips = cell.on("li")
    least = rule("li.licon_enclosure_one_way")
    for licon in cell.on("licon"):
        reach = _li_reach(licon, strips)
        short = [reach[side] < least and reach[(side + 1) % 4] < least for side in range(4)]
        assert not any(short), f"ring {size} nm wide: licon {licon} has li {reach} nm past its edges"


def test_pfet_ring_sits_in_its_well():
    cell, _ = DiffPair(Mosfet("pfet_g5v0d10v5", um(2), um(1), 4)).draw("pp")
    wells = cell.on("nwell")
    well = max(wells, key=lambda r: r.width * r.height)
    taps = cell.on("tap")
    print(f"pfet pair: well {well}")
    assert {r.net for r in wells} == {"B"}
    assert all(well.x0 <= r.x0 and r.x1 <= well.x1 and well.y0 <= r.y0 and r.y1 <= well.y1 for r in wells)
    assert min(r.x0 for r in taps) - well.x0 >= rule("nwell.enclose_mv_ntap")
    assert cell.on("nsdm") and not cell.on("hvntm")


def test_deep_nwell_ring_overlaps_the_well_edge():
    cell, _ = Quad(NFET, deep_nwell=True).draw("q")
    (deep,) = cell.on("dnwell")
    wells = cell.on("nwell")
    outer_x0 = min(r.x0 for r in wells)
    inner_x0 = min(r.x1 for r in wells if r.x0 == outer_x0 and r.width < r.height)
    print(f"quad: deep n-well {deep}, n-well ring from {outer_x0} to {inner_x0} nm on the left")
    assert deep.x0 - outer_x0 == rule("nwell.enclose_dnwell")
    assert inner_x0 - deep.x0 == rule("dnwell.enclose_nwell_hole")
    assert deep.width >= rule("dnwell.width")
    assert {r.net for r in wells} == {"NW"}


def test_guard_ring_refuses_what_it_cannot_draw():
    cell = Cell("c")
    with pytest.raises(ValueError, match="neither n nor p"):
        draw_guard_ring(cell, Box(0, 0, 5000, 5000), "x", "B")
    with pytest.raises(ValueError, match="only an n-device ring"):
        draw_guard_ring(cell, Box(0, 0, 5000, 5000), "p", "B", well_net="NW", deep_nwell=True)
    with pytest.raises(ValueError, match="needs a net"):
        draw_guard_ring(cell, Box(0, 0, 5000, 5000), "n", "B", deep_nwell=True)
    with pytest.raises(ValueError, match="too small"):
        draw_guard_ring(cell, Box(0, 0, 200, 5000), "n", "B")


@pytest.mark.parametrize("flip", [False, True])
def test_ring_inner_takes_each_side_from_the_layer_that_needs_most(flip):
    from segdblin.layout.ring import ring_inner

    print(f"diffusion and met1 reach out on opposite sides, flipped {flip}")
    cell = Cell("c")
    diff, met1 = (0, 0, 2000, 1000), (-1000, 200, 1500, 800)
    if flip:
        diff, met1 = (-diff[2], 0, -diff[0], 1000), (-met1[2], 200, -met1[0], 800)
    cell.add("diff", *diff)
    cell.add("met1", *met1)
    cell.add("li", -5000, 0, -4000, 500, "B")
    box = ring_inner(cell, "n", "B")
    space, metal = rule("diff.space_mv_ndiff_ptap"), rule("met1.space")
    left = min(diff[0] - space, met1[0] - metal)
    right = max(diff[2] + space, met1[2] + metal)
    assert (box.x0, box.x1) == (left, right)
    assert (box.y0, box.y1) == (-space, 1000 + space)


def test_every_finger_carries_the_same_poly():
    cell, _ = DiffPair(PAIR_NFET).draw("p")
    fingers = [r for r in cell.on("poly") for diff in cell.on("diff")
               if r.y0 < diff.y0 < diff.y1 < r.y1 and r.net in ("GA", "GB")]
    print(f"pair: poly of the real fingers {sorted((r.net, r.y0, r.y1) for r in fingers)}")
    assert len(fingers) == 8
    for diff in cell.on("diff"):
        row = {(r.y0 - diff.y0, r.y1 - diff.y0, r.width) for r in fingers if r.y0 < diff.y0 < diff.y1 < r.y1}
        flipped = {(diff.y1 - r.y1, diff.y1 - r.y0, r.width) for r in fingers if r.y0 < diff.y0 < diff.y1 < r.y1}
        assert len(row) == 1 or len(flipped) == 1
    heights = {(r.y1 - r.y0, r.width) for r in fingers}
    assert len(heights) == 1, f"fingers of unequal poly {heights}"


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_a_row_carries_its_own_thick_oxide_marker(device):
    print(f"{device}: a row drawn without any ring is still marked thick-oxide")
    cell = Cell("row")
    draw_row(cell, Mosfet(device, um(2), um(1), 1), [None, "A", "A", None], PAIR_SIDES, "B", 0)
    (diff,) = cell.on("diff")

    def encloses(shapes, margin):
        return any(r.x0 <= diff.x0 - margin and r.y0 <= diff.y0 - margin and
                   r.x1 >= diff.x1 + margin and r.y1 >= diff.y1 + margin for r in shapes)

    assert encloses(cell.on("hvi"), rule("hvi.enclose_mv_difftap"))
    if device.startswith("n"):
        assert encloses(cell.on("hvntm"), rule("hvntm.enclose_mv_ndiff")) and not cell.on("nwell")
    else:
        assert encloses(cell.on("nwell", "B"), rule("nwell.enclose_mv_pdiff")) and not cell.on("hvntm")
    assert not cell.on("tap")


def test_drain_trunks_sit_together_between_the_gates():
    from segdblin.layout.pair import PAIR_PORTS, QUAD_PORTS, trunk_order
    print("trunks: GA DA DB GB S for the pair, G1 D1 D2 G2 S1 S2 for the quad")
    assert trunk_order(PAIR_PORTS, PAIR_SIDES) == (["GA", "DA", "DB", "GB", "S"], ("DA", "DB"))
    assert trunk_order(QUAD_PORTS + ["NW"], QUAD_SIDES) == (["G1", "D1", "D2", "G2", "S1", "S2"], ("D1", "D2"))


def test_every_second_row_is_drawn_upside_down():
    cell, _ = Quad(NFET).draw("q")
    lower, upper = sorted(cell.on("diff"), key=lambda r: r.y0)
    drains = [r for r in cell.on("met2") if r.net in ("D1", "D2") and r.x0 < lower.x1]
    print(f"quad: drain buses at {sorted((r.net, r.y0) for r in drains)}, rows at {lower.y0} and {upper.y0}")
    assert drains and all(lower.y1 < r.y0 and r.y1 < upper.y0 for r in drains)
