"""Tests of the regulated rail's netlist."""

import re

import pytest

from segdblin.blocks.neg import NegSizing
from segdblin.blocks.rail import PORTS, RailSizing, rail_subcircuit
from segdblin.netlist import Subcircuit


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_part_lands_on_the_rail_nets():
    text = rail_subcircuit().text()
    print(text.splitlines()[1])
    assert text.splitlines()[1] == ".subckt rail " + " ".join(PORTS)
    nets = {word for words in instances(text) for word in words[1:-1] if "=" not in word and not word.startswith("sky130")}
    assert nets == {"VDD", "VSS", "VCORE", "IREF", "VREG", "TAIL", "PB", "REP", "CA", "CB", "NB", "YA", "YB", "VCP",
                    "VCN", "VM", "GP"}
    assert " m=" not in text.lower()


def test_device_counts_follow_the_parts():
    sizing = RailSizing()
    lines = instances(rail_subcircuit(sizing).text())
    expected = sum(len(part.primitive.draw("x")[1].lines) for part in sizing.parts())
    print(f"{len(lines)} instances, parts hold {expected}")
    assert len(lines) == expected
    passes = [words for words in lines if words[0].startswith("XMP")]
    assert len(passes) == sizing.pass_device.fingers
    assert all(words[1:5] == ["VREG", "GP", "VDD", "VDD"] for words in passes)


def test_replica_matches_m3_with_its_well_on_its_source_and_its_drain_on_vss():
    # four copies of M3 at four times the reference current run at the corner probe's density
    sizing = RailSizing()
    load = NegSizing().load
    copies = sizing.replica.fingers // load.fingers
    assert (sizing.replica.w, sizing.replica.l, sizing.replica.fingers) == (load.w, load.l, copies * load.fingers)
    assert sizing.source.ratio[1] / sizing.source.ratio[0] == copies
    replica = [words for words in instances(rail_subcircuit(sizing).text()) if words[0].startswith("XMRM")]
    print(replica)
    assert replica and all(words[1:5] == ["VSS", "VCORE", "REP", "REP"] for words in replica)


def test_core_voltage_drives_gates_only():
    # a MOS instance is X name, drain, gate, source, body, model
    lines = [words for words in instances(rail_subcircuit().text()) if "VCORE" in words]
    print(f"{len(lines)} instances touch VCORE")
    assert lines
    for words in lines:
        assert re.fullmatch(r"sky130_fd_pr__[np]fet_g5v0d10v5", words[5]), words
        assert words[1:5].count("VCORE") == 1 and words[2] == "VCORE", words


def test_compensation_goes_into_the_cascode_source_and_the_gate_to_vdd():
    parts = {part.prefix: part.nets for part in RailSizing().parts()}
    print("CC", parts["CC"], "CG", parts["CG"], "MK", parts["MK"])
    assert parts["CC"] == {"TOP": "YA", "BOT": "VREG"}
    assert parts["CG"] == {"TOP": "GP", "BOT": "VDD"}
    assert (parts["MK"]["D"], parts["MK"]["S"]) == ("GP", "YA")
    assert parts["MB"]["DA"] == "YA"


def test_open_loop_moves_only_the_feedback_gates():
    closed = rail_subcircuit().text()
    opened = rail_subcircuit(name="rail", feedback="FB").text()
    changed = [(a, b) for a, b in zip(closed.splitlines(), opened.splitlines()) if a != b]
    print(f"{len(changed)} lines differ")
    assert changed[0][1].endswith(" FB")
    gates = [b for _, b in changed[1:]]
    assert len(gates) == RailSizing().pair.device.fingers
    assert all(re.match(r"XMAMB_\d+ CB FB TAIL VSS ", line) for line in gates)


def test_renamed_refuses_a_missing_port_or_a_line_that_is_no_kit_device():
    child = Subcircuit("child", ["A", "B"], ["XM0 A B inner B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1"])
    print(child.renamed("P", {"A": "X", "B": "Y"}))
    assert child.renamed("P", {"A": "X", "B": "Y"}) == ["XPM0 X Y P.inner Y sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1"]
    with pytest.raises(ValueError, match="no net for port B"):
        child.renamed("P", {"A": "X"})
    with pytest.raises(ValueError, match="not an instance of a kit device"):
        Subcircuit("bad", ["A"], ["R1 A 0 1k"]).renamed("P", {"A": "X"})
