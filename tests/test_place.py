"""Two-row blocks"""

import pytest

from segdblin.devices import MimCap, Mosfet
from segdblin.layout.mim import MimArray
from segdblin.layout.mirror import Mirror
from segdblin.layout.mosfet import Device
from segdblin.layout.pair import DiffPair
from segdblin.layout.place import Part, ring_terminal, trunk_terminals, two_row_layout
from segdblin.layout.route import STUB_HEIGHT
from segdblin.layout.stack import TriodeStack
from segdblin.units import um

# A made-up block with one part of each kind the rows take
PORTS = ["VDD", "VSS", "IREF", "INP", "INN", "OUT"]
TRACKS = ["VSS", "TAIL", "XA", "OUT", "INP", "INN", "IREF", "VDD"]
STACK = TriodeStack(Mosfet("nfet_g5v0d10v5", um(1.5), um(6)), 2)
STACK_NETS = {"R1": "OUT", "R2": "XA", "G": "VDD", "B": "VSS"}
PARTS = [
    Part("MN", Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(2), 2), (1, 2)),
         {"IN": "IREF", "OUT": "TAIL", "S": "VSS", "B": "VSS"}),
    Part("MA", DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(1), 4)),
         {"DA": "XA", "DB": "OUT", "GA": "INP", "GB": "INN", "S": "TAIL", "B": "VSS"}),
    Part("MP", Device(Mosfet("pfet_g5v0d10v5", um(2), um(1), 2)), {"D": "XA", "G": "XA", "S": "VDD", "B": "VDD"}),
    Part("MR", STACK, STACK_NETS),
    Part("CO", MimArray(MimCap(um(5), um(5)), 1, 1), {"TOP": "OUT", "BOT": "VSS"}),
]
# With the mirror first, its ring's landing falls on the pair's INN column above the MiM array
UPPER = ("MP", "MN", "MR")


def offset_x(cell, part: Part) -> int:
    """How far a placed part's gates lie right of those of its cell drawn alone."""
    alone = part.primitive.draw("alone")[0]
    device = sorted(alone.rings)[0]
    return cell.rings[f"{part.prefix}.{device}"].gates[0].x0 - alone.rings[device].gates[0].x0


@pytest.mark.parametrize("mims, pairs, upper", [
    (("CO",), ("MA",), UPPER),
    ((), ("MA",), UPPER),
    (("CO",), (), UPPER + ("MA",)),
])
def test_every_port_is_labelled_on_its_track(mims, pairs, upper):
    parts = [part for part in PARTS if part.prefix in (*mims, *pairs, *upper)]
    cell = two_row_layout("block", PORTS, parts, mims, pairs, upper, TRACKS)
    print(f"block, lower row {[*mims, *pairs]}: {cell.bbox()[2] / 1000:g} by {cell.bbox()[3] / 1000:g} um")
    assert sorted(label.text for label in cell.labels) == sorted(PORTS)
    for label in cell.labels:
        assert label.layer == "met2_label"
        under = [r for r in cell.on("met2", label.text)
                 if r.height == STUB_HEIGHT and r.x0 <= label.x <= r.x1 and r.y0 <= label.y <= r.y1]
        assert under, f"{label.text}: no met2 track of its net under the label"
    assert {name.split(".")[0] for name in cell.rings} == {"MN", "MA", "MR"}

    # the pair at the left edge only where there is no MiM array
    if pairs and mims:
        assert offset_x(cell, PARTS[1]) > 0
    elif pairs:
        assert offset_x(cell, PARTS[1]) == 0


def test_stack_offers_trunks_and_a_ring_landing():
    child = STACK.draw("stack")[0]
    ends = trunk_terminals(child, STACK_NETS, 0, 0, upward=False)
    ring = ring_terminal(child, STACK_NETS, 0, 0, upward=False)
    print(f"stack: trunk ends {ends}, ring landing {ring}")
    assert sorted(end.net for end in ends) == ["OUT", "VDD", "XA"]
    assert all(end.layer == "met3" for end in ends)
    assert ring.net == "VSS" and ring.layer == "met1"


def test_track_list_missing_a_net_is_refused():
    tracks = [net for net in TRACKS if net != "TAIL"]
    with pytest.raises(ValueError, match=r"tracks: no track for TAIL \(MN, MA\)"):
        two_row_layout("block", PORTS, PARTS, ("CO",), ("MA",), UPPER, tracks)


@pytest.mark.parametrize("mims, pairs, upper, says", [
    (("CO",), ("MA",), ("MN", "MR"), "MP placed in neither row"),
    (("CO",), ("MA", "MN"), ("MN", "MR", "MP"), "MN placed more than once"),
    (("CO", "MN"), ("MA",), ("MR", "MP"), "MN: a Mirror among the MiM arrays"),
    (("CO",), ("MA", "MP"), ("MN", "MR"), "MP: a single Device .* belongs in the upper row"),
])
def test_rows_that_misplace_a_part_are_refused(mims, pairs, upper, says):
    with pytest.raises(ValueError, match=says):
        two_row_layout("block", PORTS, PARTS, mims, pairs, upper, TRACKS)
