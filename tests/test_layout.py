import pytest

from segdblin.devices import Mosfet
from segdblin.layout.geometry import Cell, Rect
from segdblin.layout.lef import lef_text
from segdblin.layout.mosfet import Fingers, cut_row, draw_mosfet, finger_lines
from segdblin.layout.route import Terminal, landing, route_tracks, route_trunks
from segdblin.netlist import Subcircuit
from segdblin.tech.sky130 import rule
from segdblin.units import um


def test_rect_refuses_off_grid_and_empty():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Rect("met1", 0, 0, 102, 100)
    with pytest.raises(ValueError, match="empty"):
        Rect("met1", 0, 0, 0, 100)
    with pytest.raises(TypeError, match="whole nanometres"):
        Rect("met1", 0.0, 0, 100, 100)
    with pytest.raises(KeyError, match="nokit"):
        Rect("nokit", 0, 0, 100, 100)


def test_label_only_on_metal():
    cell = Cell("c", ["A"])
    shape = cell.add("poly", 0, 0, 500, 500, "A")
    with pytest.raises(ValueError, match="not on metal"):
        cell.label("A", shape)


def test_cut_row_centres_and_counts():
    print("cut_row: 170 nm cuts at 340 nm pitch in 1000 nm give 3, centred")
    assert cut_row(0, 1000, 170, 170) == [75, 415, 755]
    assert cut_row(0, 170, 170, 170) == [0]
    with pytest.raises(ValueError, match="no room"):
        cut_row(0, 165, 170, 170)


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_mosfet_draws_its_fingers(device, fingers):
    mosfet = Mosfet(device, um(1.5), um(0.8), fingers)
    drawn = draw_mosfet(mosfet, "m")
    cell = drawn.cell
    print(f"{device}: {fingers} fingers of 1.5 by 0.8 um")

    # gates: one finger each, L wide, crossing the diffusion
    diff = cell.on("diff")
    assert len(diff) == 1 and diff[0].height == 1500
    fingers_drawn = [r for r in cell.on("poly") if r.width == 800 and r.y0 < diff[0].y0 and r.y1 > diff[0].y1]
    assert len(fingers_drawn) == fingers
    assert len(drawn.column_x) == fingers + 1

    # terminals and implants
    assert {lb.text for lb in cell.labels} == {"D", "G", "S", "B"}
    implant = "nsdm" if device.startswith("n") else "psdm"
    assert any(r.x0 <= diff[0].x0 - 125 and r.y1 >= diff[0].y1 + 125 for r in cell.on(implant))
    if device.startswith("p"):
        well = cell.on("nwell")
        assert len(well) == 1 and well[0].net == "B"
        assert well[0].y1 - diff[0].y1 >= rule("nwell.enclose_mv_pdiff")
        assert cell.on("hvi")[0].x0 <= well[0].x0
    else:
        assert not cell.on("nwell")
        assert cell.on("hvntm")


def test_mosfet_netlist_one_line_a_finger():
    mosfet = Mosfet("nfet_g5v0d10v5", um(2), um(1), 3)
    lines = finger_lines(mosfet, "M1", "d", "g", "s", "b")
    assert len(lines) == 3
    assert all("m=" not in line for line in lines)


def test_mosfet_too_wide_for_its_tap_refused():
    with pytest.raises(ValueError, match="LU.2"):
        draw_mosfet(Mosfet("nfet_g5v0d10v5", um(15), um(1), 1), "m")


def test_subcircuit_refuses_m():
    subcircuit = Subcircuit("x", ["A"])
    with pytest.raises(ValueError, match="m="):
        subcircuit.add("X1 A B own_cell m=2")


def test_lef_pins_and_obstructions():
    cell = Cell("c", ["A", "B"])
    cell.add("met1", 0, 0, 500, 300, "A")
    cell.add("met2", 0, 400, 500, 700, "B")
    cell.add("met1", 600, 0, 900, 300, "inner")
    text = lef_text(cell)
    assert "PIN A" in text and "PIN B" in text
    assert "OBS" in text and "RECT 0.600 0.000 0.900 0.300" in text
    assert "SIZE 0.900 BY 0.700" in text


def test_lef_refuses_a_port_without_metal_and_a_moved_origin():
    cell = Cell("c", ["A", "B"])
    cell.add("met1", 0, 0, 500, 300, "A")
    with pytest.raises(ValueError, match="port B has no metal"):
        lef_text(cell)
    moved = Cell("c", ["A"])
    moved.add("met1", 100, 0, 500, 300, "A")
    with pytest.raises(ValueError, match="at the origin"):
        lef_text(moved)


def test_landing_refuses_thin_metal():
    with pytest.raises(ValueError, match="too thin"):
        landing(Rect("met1", 0, 0, 1000, 200, "A"))


def test_trunks_refuse_close_stubs_and_unknown_nets():
    cell = Cell("c", ["A", "B"])
    with pytest.raises(ValueError, match="too close"):
        route_trunks(cell, [Terminal("A", 0, 0), Terminal("B", 0, 300)], 2000, ["A", "B"])
    with pytest.raises(ValueError, match="no trunk for C"):
        route_trunks(cell, [Terminal("C", 0, 0)], 2000, ["A"])
    with pytest.raises(ValueError, match="trunk B has no terminal"):
        route_trunks(cell, [Terminal("A", 0, 0)], 2000, ["A", "B"])


def test_trunks_connect_each_net_once():
    cell = Cell("c", ["A", "B"])
    trunks = route_trunks(cell, [Terminal("A", 0, 0), Terminal("B", 0, 1000), Terminal("A", 0, 2000)],
                          2000, ["A", "B"])
    assert trunks["A"].y0 < 0 and trunks["A"].y1 > 2000
    assert trunks["B"].x0 - trunks["A"].x1 >= rule("met3.space")
    assert len(cell.on("via2")) == 3


def test_trunks_take_met2_bus_ends_without_a_via1():
    print("a met2 bus end gets a stub and a via2, a met1 landing also a via1, anything else is refused")
    cell = Cell("c", ["A", "B"])
    route_trunks(cell, [Terminal("A", 0, 0, "met2"), Terminal("B", 0, 1000)], 2000, ["A", "B"])
    assert len(cell.on("via")) == 1 and cell.on("via")[0].net == "B"
    assert len(cell.on("via2")) == 2
    with pytest.raises(ValueError, match="neither on met1 nor on met2"):
        route_trunks(Cell("d", ["A"]), [Terminal("A", 0, 0, "li")], 2000, ["A"])


def test_tracks_join_columns_from_above_and_below():
    print("tracks: A from a met3 end below and a met1 landing above, B from a met3 end above")
    cell = Cell("t", ["A", "B"])
    terminals = [Terminal("A", 0, -2000, "met3"), Terminal("A", 3000, 4000), Terminal("B", 1500, 5000, "met3")]
    tracks = route_tracks(cell, terminals, 500, ["A", "B"])
    assert tracks["B"].centre[1] - tracks["A"].centre[1] == 280 + rule("met2.space")
    assert tracks["A"].x0 < 0 and tracks["A"].x1 > 3000
    columns = {(r.net, r.x0): r for r in cell.on("met3")}
    assert columns[("A", -165)].y0 == -2000 and columns[("A", -165)].y1 > 500
    assert columns[("A", 2835)].y0 < 500 and columns[("A", 2835)].y1 > 4000
    assert columns[("B", 1335)].y0 < 920 < 5000 == columns[("B", 1335)].y1
    assert len(cell.on("via")) == 1 and len(cell.on("via2")) == 4


def test_tracks_refuse_clashes_and_pads_in_the_channel():
    with pytest.raises(ValueError, match="columns of A and B clash"):
        route_tracks(Cell("c", ["A", "B"]), [Terminal("A", 0, 3000, "met3"), Terminal("B", 500, 3000, "met3")],
                     0, ["A", "B"])
    with pytest.raises(ValueError, match="met2 pad would touch the tracks"):
        route_tracks(Cell("c", ["A"]), [Terminal("A", 0, 300)], 0, ["A"])
    with pytest.raises(ValueError, match="no track for C"):
        route_tracks(Cell("c", ["A"]), [Terminal("C", 0, 3000, "met3")], 0, ["A"])
    with pytest.raises(ValueError, match="track B has no terminal"):
        route_tracks(Cell("c", ["A", "B"]), [Terminal("A", 0, 3000, "met3")], 0, ["A", "B"])
    with pytest.raises(ValueError, match="neither on met1 nor on met3"):
        route_tracks(Cell("c", ["A"]), [Terminal("A", 0, 3000, "met2")], 0, ["A"])
    print("tracks: a clash, a pad on the tracks, an unknown net, an empty track and a met2 terminal refused")


def junction_words(line: str) -> dict[str, float]:
    return {key: float(value) for key, value in (word.split("=") for word in line.split()[6:])
            if key in ("ad", "as", "pd", "ps")}


def test_finger_junctions_against_hand_calculation():
    # Three 2 by 1 um fingers: end columns 0.06 + 0.17 + 0.055 = 0.285 um wide, inner columns
    # 0.17 + 2 * 0.055 = 0.28 um shared by two fingers. Columns run S D S D from the left.
    # End: 0.285 * 2 = 0.57 um2 and 2 * 0.285 + 2 + 2 = 4.57 um. Inner half: 0.28 um2 and
    # (2 * 0.28 + 2 * 2) / 2 = 2.28 um.
    lines = finger_lines(Mosfet("nfet_g5v0d10v5", um(2), um(1), 3), "M", "d", "g", "s", "b")
    found = [junction_words(line) for line in lines]
    print("\n".join(lines))
    assert found == [
        {"ad": 0.28, "as": 0.57, "pd": 2.28, "ps": 4.57},
        {"ad": 0.28, "as": 0.28, "pd": 2.28, "ps": 2.28},
        {"ad": 0.57, "as": 0.28, "pd": 4.57, "ps": 2.28},
    ]


def test_drawn_columns_are_the_ones_the_junctions_count():
    device = Mosfet("nfet_g5v0d10v5", um(1.5), um(0.8), 4)
    layout = draw_mosfet(device, "m")
    (diff,) = layout.cell.on("diff")
    gates = sorted(r.x0 for r in layout.cell.on("poly") if r.y0 < diff.y0 and r.y1 > diff.y1)
    edges = [diff.x0, *(x for gate in gates for x in (gate, gate + device.l.nm)), diff.x1]
    widths = [(edges[2 * i + 1] - edges[2 * i]) / 1000 for i in range(len(gates) + 1)]
    lines = finger_lines(device, "M", "d", "g", "s", "b")
    area = sum(junction_words(line)["ad"] + junction_words(line)["as"] for line in lines)
    print(f"columns {widths} um, summed ad and as {area:.4f} um2")
    assert area == pytest.approx(sum(widths) * 1.5, rel=1e-9)


def test_matched_trunks_run_over_the_longest_span():
    print("trunks: A and B matched, so both run from 0 to 3000 nm; C keeps its own span")
    cell = Cell("t", ["A", "B", "C"])
    terminals = [Terminal("A", 0, 0), Terminal("B", 0, 1000), Terminal("A", 0, 3000), Terminal("C", 0, 2000)]
    trunks = route_trunks(cell, terminals, 2000, ["A", "B", "C"], matched=("A", "B"))
    assert (trunks["A"].y0, trunks["A"].y1) == (trunks["B"].y0, trunks["B"].y1)
    assert trunks["A"].y0 < 0 < 3000 < trunks["A"].y1
    assert trunks["C"].y1 - trunks["C"].y0 < trunks["A"].y1 - trunks["A"].y0
    with pytest.raises(ValueError, match="matched trunks D are not in the order"):
        route_trunks(Cell("u", ["A"]), [Terminal("A", 0, 0)], 2000, ["A"], matched=("A", "D"))


def test_junctions_need_one_side_a_finger():
    with pytest.raises(ValueError, match="drain_left: 1 entries for 2 fingers"):
        Fingers.contacted(Mosfet("nfet_g5v0d10v5", um(2), um(1), 2), 2).junctions(2000, [True])
