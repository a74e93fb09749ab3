"""Bias layout"""

from collections import Counter

import pytest

from segdblin.blocks.bias import PORTS, BiasSizing
from segdblin.layout.mirror import Mirror
from segdblin.layout.mosfet import Device
from segdblin.layout.place import check_wells
from segdblin.layout.stack import TriodeStack
from segdblin.ringcheck import check_rings

from drawn import assert_ports_on_their_own_metal, drawn_regions

SIZING = BiasSizing()

# a dummy at each end of a mirror's row
MIRROR_DUMMIES = 2


def gates_of(part) -> tuple[tuple[str, str, str], int]:
    """The model, W and L of a part's devices, and how many gates it has, dummies aside."""
    primitive = part.primitive
    if isinstance(primitive, Device):
        return size_of(primitive.mosfet), primitive.mosfet.fingers
    if isinstance(primitive, Mirror):
        return size_of(primitive.unit), primitive.unit.fingers * sum(primitive.ratio)
    return size_of(primitive.device), primitive.count


def size_of(mosfet) -> tuple[str, str, str]:
    return mosfet.kind.model, f"{mosfet.w.microns:g}", f"{mosfet.l.microns:g}"


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    return SIZING.write_views(folder, "bias")


def test_every_port_is_labelled_on_its_own_metal(views):
    cell = views.cell
    print(f"bias: {', '.join(PORTS)} on the cell of {cell.bbox()[2] / 1000:g} by {cell.bbox()[3] / 1000:g} um")
    assert_ports_on_their_own_metal(cell, PORTS)


def test_netlist_holds_the_parts_at_their_sizes(views):
    found = Counter()
    for line in views.spice.read_text().splitlines():
        if line.startswith("X"):
            words = dict(word.split("=") for word in line.split() if "=" in word)
            model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
            found[(model, words["W"], words["L"])] += 1

    # count the same from the sizing
    expected = Counter()
    for part in SIZING.parts():
        size, gates = gates_of(part)
        expected[size] += gates + (MIRROR_DUMMIES if isinstance(part.primitive, Mirror) else 0)
    for (model, w, l), count in sorted(expected.items()):
        print(f"bias: {count} of {model.removeprefix('sky130_fd_pr__')} W={w} L={l}, {found[(model, w, l)]} drawn")
    assert found == expected

    # count the gates in the GDS, those in an n-well being PMOS
    regions = drawn_regions(views.gds, "poly", "diff", "nwell")
    gates = regions["poly"] & regions["diff"]
    inside = gates.inside(regions["nwell"]).count()
    pmos = sum(count for (model, _, _), count in expected.items() if "__pfet" in model)
    print(f"bias: {gates.count()} gates in the GDS, {inside} in an n-well")
    assert (gates.count(), inside) == (sum(expected.values()), pmos)


def test_wells_of_two_nets_keep_their_distance(views):
    wells = views.cell.on("nwell")
    print(f"bias: n-wells on {sorted({w.net for w in wells})}")
    assert {w.net for w in wells} == {"VDD", "MRS"}
    check_wells(views.cell)


def test_rings_of_the_mirrors_and_stacks_are_declared(views):
    cell = views.cell
    ringed = {part.prefix: part for part in SIZING.parts() if isinstance(part.primitive, (Mirror, TriodeStack))}
    assert {name.split(".")[0] for name in cell.rings} == set(ringed) == {"MP", "MN", "RS", "RC"}

    # check each part's gates against its declaration
    for prefix, part in ringed.items():
        gates = sum(len(need.gates) for name, need in cell.rings.items() if name.startswith(f"{prefix}."))
        print(f"bias: {prefix}, {gates} gates in rings")
        assert gates == gates_of(part)[1]

    # check the declaration against the drawn rings
    report = check_rings(views.gds, views.rings)
    print("\n".join(report.lines))
    assert report.passed
