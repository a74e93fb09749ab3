"""Regulated rail layout"""

import pytest

from segdblin.blocks.rail import PORTS, RailSizing
from segdblin.devices import Mosfet
from segdblin.layout.geometry import Cell
from segdblin.layout.mim import MimArray
from segdblin.layout.mirror import Mirror
from segdblin.layout.mosfet import Device
from segdblin.layout.place import check_wells, free_x
from segdblin.ringcheck import check_rings

from drawn import assert_ports_on_their_own_metal, drawn_regions

SIZING = RailSizing()


def unit_of(primitive) -> Mosfet:
    if isinstance(primitive, Device):
        return primitive.mosfet
    if isinstance(primitive, Mirror):
        return primitive.unit
    return primitive.device


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rail")
    return SIZING.write_views(folder, "rail")


def test_every_port_is_labelled_on_its_own_metal(views):
    cell = views.cell
    print(f"rail: {', '.join(PORTS)} on the cell of {cell.bbox()[2] / 1000:g} by {cell.bbox()[3] / 1000:g} um")
    assert_ports_on_their_own_metal(cell, PORTS)


def test_rings_of_the_pair_and_mirrors_survive_placement(views):
    cell = views.cell
    for part in SIZING.parts():
        child = part.primitive.draw(f"rail_{part.prefix.lower()}")[0]
        for device, need in child.rings.items():
            placed = cell.rings.get(f"{part.prefix}.{device}")
            print(f"rail: {part.prefix}.{device}, {len(need.gates)} gates")
            assert placed is not None and placed.polarity == need.polarity
            assert len(placed.gates) == len(need.gates)
            offsets = {(moved.x0 - gate.x0, moved.y0 - gate.y0) for gate, moved in zip(need.gates, placed.gates)}
            assert len(offsets) == 1
    expected = {f"{part.prefix}.{device}" for part in SIZING.parts()
                for device in part.primitive.draw("x")[0].rings}
    assert set(cell.rings) == expected
    assert {name.split(".")[0] for name in expected} == {"MN", "MS", "MA", "MB"}

    # check the declaration against the drawn rings
    report = check_rings(views.gds, views.rings)
    print("\n".join(report.lines))
    assert report.passed


def test_gds_holds_the_devices_of_the_subcircuit(views):
    lines = [line for line in views.spice.read_text().splitlines() if line.startswith("X")]
    expected = {"nfet": 0, "pfet": 0, "cap": 0}
    for line in lines:
        model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
        expected[next(kind for kind in expected if f"__{kind}" in model)] += 1

    # count the gates, those in an n-well, and the capm units
    regions = drawn_regions(views.gds, "poly", "diff", "nwell", "capm")
    gates = regions["poly"] & regions["diff"]
    inside = gates.inside(regions["nwell"])
    found = {"nfet": gates.count() - inside.count(), "pfet": inside.count(), "cap": regions["capm"].count()}
    print(f"rail: netlist {expected}, GDS {found}")
    assert found == expected

    # count the same from the parts' own primitives
    counts = {"nfet": 0, "pfet": 0, "cap": 0}
    for part in SIZING.parts():
        subcircuit = part.primitive.draw("x")[1]
        if isinstance(part.primitive, MimArray):
            counts["cap"] += len(subcircuit.lines)
        else:
            counts[f"{unit_of(part.primitive).polarity}fet"] += len(subcircuit.lines)
    assert counts == expected


def test_wells_of_two_nets_keep_their_distance(views):
    wells = views.cell.on("nwell")
    print(f"rail: n-wells on {sorted({w.net for w in wells})}")
    assert {w.net for w in wells} == {"VDD", "REP"}
    check_wells(views.cell)

    cell = Cell("wells")
    cell.add("nwell", 0, 0, 5000, 5000, "VDD")
    cell.add("nwell", 6500, 0, 9000, 5000, "REP")
    with pytest.raises(ValueError, match="1.500 um apart"):
        check_wells(cell)
    touching = Cell("touching")
    touching.add("nwell", 0, 0, 5000, 5000, "VDD")
    touching.add("nwell", 5000, 0, 9000, 5000, "REP")
    with pytest.raises(ValueError, match="touch"):
        check_wells(touching)
    merged = Cell("merged")
    merged.add("nwell", 0, 0, 5000, 5000, "VDD")
    merged.add("nwell", 4000, 0, 9000, 5000, "VDD")
    check_wells(merged)


def test_free_column_clears_the_taken_ones():
    print("columns 630 nm apart: from 1000 past 1200 and 1830 to 2460")
    assert free_x([1200, 1830, 9000], 1000) == 2460
    assert free_x([1200], 5000) == 5000


@pytest.mark.parametrize("gap, passes", [(1995, False), (2000, True)])
def test_well_gap_either_side_of_nwell8(gap, passes):
    cell = Cell("gap")
    cell.add("nwell", 0, 0, 5000, 5000, "VDD")
    cell.add("nwell", 5000 + gap, 0, 9000 + gap, 5000, "REP")
    print(f"wells {gap} nm apart")
    if passes:
        check_wells(cell)
    else:
        with pytest.raises(ValueError, match="less than 2 um"):
            check_wells(cell)
