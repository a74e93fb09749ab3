"""Gilbert cell and block netlists"""

import re
from dataclasses import replace

import pytest

from segdblin import build
from segdblin.blocks.dblin_vga import FIRST_CELL, INPUT_RANGE, vga_netlist
from segdblin.blocks.gilbert import GilbertSizing, gilbert_subcircuit
from segdblin.devices import MimCap
from segdblin.units import Voltage, um

PORTS = ["VDD", "VSS", "VREG", "VBIAS", "VCN", "VCP", "INP", "INN", "OUTP", "OUTN"]
TOP_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCTRL"]
CELLS = ["bias", "rail", "neg_converter", "gilbert_1", "gilbert_2", "dblin_vga"]
KIT_PREFIX = "sky130_fd_pr__"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Area term only: the kit's perimeter term of cap_mim_m3_1 is left out of the 3 to 5 pF window
MIM_FF_PER_UM2 = 2.0
GATE_CAP_PF = (3.0, 5.0)

IDEAL = "VIEFGHBRCL"


def devices(subcircuit, pattern):
    """Nets and model of every line whose name matches pattern, grouped by the pattern's first group."""
    found = {}
    for line in subcircuit.lines:
        words = line.split()
        match = re.fullmatch(pattern, words[0])
        if match:
            found.setdefault(match.group(1), []).append(words[1:])
    return found


def gate_capacitance(sizing):
    """CG in pF from its unit size and count, after checking its lines run from GL to VDD."""
    array = sizing.gate_cap
    lines = [line.split() for line in gilbert_subcircuit(sizing).lines if line.startswith("XCGC_")]
    assert len(lines) == array.count, f"CG: {len(lines)} lines for {array.count} units"
    assert all(words[1:4] == ["GL", "VDD", MIM] for words in lines), "CG: a unit is not a MiM from GL to VDD"
    area = array.unit.w.microns * array.unit.l.microns * array.count
    return area * MIM_FF_PER_UM2 / 1000


def check_gate_capacitance(sizing):
    capacitance = gate_capacitance(sizing)
    low, high = GATE_CAP_PF
    assert low <= capacitance <= high, f"CG: {capacitance:.3f} pF is outside {low} to {high} pF"
    return capacitance


def definitions(text):
    """Ports and lines of every subcircuit in text, by name, refusing a name defined twice."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            assert words[1] not in found, f"{words[1]} is defined twice"
            current = words[1]
            found[current] = (words[2:], [])
        elif words[:1] == [".ends"]:
            assert words[1:] == [current], f".ends {' '.join(words[1:])} closes {current}"
            current = None
        elif current and words and not words[0].startswith("*"):
            found[current][1].append(line)
    assert current is None, f"{current} is never closed"
    return found


def ideal_lines(text):
    """Every instance line of an ideal source, controlled source or passive."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped and stripped[0].upper() in IDEAL:
            found.append(stripped)
    return found


def connections(subcircuits, line):
    """The net on each port of an instance line, by the port names of its subcircuit."""
    words = line.split()
    ports, _ = subcircuits[words[-1]]
    return dict(zip(ports, words[1:-1]))


@pytest.fixture(scope="module")
def cell():
    return gilbert_subcircuit()


@pytest.fixture(scope="module")
def block():
    return definitions(vga_netlist())


def test_cell_ports(cell):
    print("gilbert:", " ".join(cell.ports))
    assert cell.ports == PORTS
    assert cell.body().startswith(f".subckt gilbert {' '.join(PORTS)}\n")


def test_cell_lines_are_kit_devices(cell):
    print(f"gilbert: {len(cell.lines)} lines, each an instance of a kit device")
    for line in cell.lines:
        words = line.split()
        assert words[0].startswith("X"), line
        assert any(word.startswith(KIT_PREFIX) for word in words), line


def test_cell_has_no_multiplier(cell):
    print("gilbert: no line carries m=")
    assert not any(word.lower().startswith("m=") for line in cell.lines for word in line.split())


def test_quad_is_cross_coupled(cell):
    quad = devices(cell, r"XMQM(1A|1B|2A|2B)_\d+")
    expected = {"1A": ("OUTN", "INP", "SA"), "1B": ("OUTP", "INN", "SA"),
                "2A": ("OUTP", "INP", "SB"), "2B": ("OUTN", "INN", "SB")}
    for key, nets in expected.items():
        print(f"quad {key}: {len(quad[key])} fingers on drain, gate, source {' '.join(nets)}")
        assert {tuple(words[:3]) for words in quad[key]} == {nets}
    counts = {len(lines) for lines in quad.values()}
    assert sorted(quad) == sorted(expected) and len(counts) == 1
    assert counts == {GilbertSizing().quad.device.fingers}


def test_tails_feed_the_two_pairs(cell):
    tails = devices(cell, r"XMTM(A|B)_\d+")
    expected = {"A": ("SA", "VCN", "VSS"), "B": ("SB", "VCP", "VSS")}
    for key, nets in expected.items():
        print(f"tail {key}: {len(tails[key])} fingers on drain, gate, source {' '.join(nets)}")
        assert {tuple(words[:3]) for words in tails[key]} == {nets}
    assert sorted(tails) == ["A", "B"] and len(tails["A"]) == len(tails["B"])


@pytest.mark.parametrize("prefix, ends", [("RL", {"OUTP", "OUTN"}), ("RP", {"OUTP", "CMS"}),
                                          ("RN", {"OUTN", "CMS"})])
def test_stack_is_a_pfet_off_vdd(cell, prefix, ends):
    (stack,) = devices(cell, rf"X({prefix})M_\d+").values()
    print(f"{prefix}: {len(stack)} pfets from {' to '.join(sorted(ends))}, gate VSS, body VREG")
    for drain, gate, source, body, model, *_ in stack:
        assert model == PFET
        assert gate == "VSS"
        assert body == "VREG" and body != "VDD"

    # find the chain's two ends
    terminals = [net for words in stack for net in (words[0], words[2])]
    assert {net for net in terminals if terminals.count(net) == 1} == ends


def test_sense_stacks_are_equal(cell):
    sense = devices(cell, r"X(RP|RN)M_\d+")
    print(f"RP and RN: {len(sense['RP'])} and {len(sense['RN'])} devices")
    assert [words[4:] for words in sense["RP"]] == [words[4:] for words in sense["RN"]]


def test_gate_cap_by_area_alone_is_3_to_5_pf():
    capacitance = check_gate_capacitance(GilbertSizing())
    print(f"CG: {capacitance:.3f} pF at {MIM_FF_PER_UM2} fF/um2 of area")


@pytest.mark.parametrize("unit, columns, rows, expected", [
    (MimCap(um(14.5), um(20)), 5, 1, 2.9),
    (MimCap(um(15), um(17)), 5, 2, 5.1),
])
def test_gate_cap_just_outside_fails(unit, columns, rows, expected):
    sizing = GilbertSizing()
    sizing = replace(sizing, gate_cap=replace(sizing.gate_cap, unit=unit, columns=columns, rows=rows))
    capacitance = gate_capacitance(sizing)
    print(f"CG of {columns} by {rows} units of {unit.w} by {unit.l}: {capacitance:.3f} pF")
    assert capacitance == pytest.approx(expected)
    with pytest.raises(AssertionError, match="outside"):
        check_gate_capacitance(sizing)


def test_default_load_gate_moves_nothing(cell):
    print("gilbert: load_gate GL gives the same netlist as the default")
    same = gilbert_subcircuit(load_gate="GL")
    assert same.ports == PORTS and same.lines == cell.lines


def test_load_gate_moves_only_the_loads(cell):
    moved = gilbert_subcircuit(load_gate="GLB")
    print("gilbert: load_gate GLB, ports", " ".join(moved.ports))
    assert moved.ports == PORTS + ["GL", "GLB"]
    assert len(moved.lines) == len(cell.lines)

    # compare line by line
    changed = [(before, after) for before, after in zip(cell.lines, moved.lines) if before != after]
    loads = [line for line in cell.lines if re.match(r"XMLM[AB]_\d+ ", line)]
    print(f"gilbert: {len(changed)} lines moved, {len(loads)} load fingers")
    assert [before for before, _ in changed] == loads
    for before, after in changed:
        words = before.split()
        assert words[2] == "GL"
        assert after.split() == words[:2] + ["GLB"] + words[3:]

    # keep the amplifier and CG on GL
    kept = {words[0]: words for words in (line.split() for line in moved.lines)}
    assert kept["XMFM0_0"][1] == "GL" and kept["XMMM0_0"][1] == "GL"
    assert all(words[1] == "GL" for name, words in kept.items() if name.startswith("XCGC_"))
    assert not any("GLB" in words for name, words in kept.items() if not name.startswith("XMLM"))


def test_block_defines_each_cell_once():
    text = vga_netlist()
    for name in CELLS:
        print(f"dblin_vga: .subckt {name}")
        assert len(re.findall(rf"^\.subckt {name} ", text, re.M)) == 1
        assert len(re.findall(rf"^\.ends {name}$", text, re.M)) == 1


def test_top_ports(block):
    print("dblin_vga:", " ".join(block["dblin_vga"][0]))
    assert block["dblin_vga"][0] == TOP_PORTS


def test_top_instances_match_their_cells(block):
    _, lines = block["dblin_vga"]
    assert lines
    for line in lines:
        words = line.split()
        print(f"dblin_vga: {words[0]} of {words[-1]} on {len(words) - 2} nets")
        assert words[0].startswith("X")
        assert words[-1] in block and words[-1] != "dblin_vga"
        assert len(words) - 2 == len(block[words[-1]][0])


def test_cells_in_cascade(block):
    _, lines = block["dblin_vga"]
    first, second = (connections(block, line) for line in lines if line.split()[0] in ("XCELL1", "XCELL2"))
    print(f"cell 1: {first['INP']} {first['INN']} to {first['OUTP']} {first['OUTN']}, "
          f"cell 2: {second['INP']} {second['INN']} to {second['OUTP']} {second['OUTN']}")
    assert (first["INP"], first["INN"]) == ("INP", "INN")
    assert (second["INP"], second["INN"]) == (first["OUTP"], first["OUTN"])
    assert (second["OUTP"], second["OUTN"]) == ("OUTP", "OUTN")
    assert not {first["OUTP"], first["OUTN"]} & set(TOP_PORTS)


def test_block_has_no_ideal_element():
    found = ideal_lines(vga_netlist())
    print(f"dblin_vga: {len(found)} ideal elements")
    assert found == []


@pytest.mark.parametrize("letter", IDEAL)
def test_ideal_element_is_caught(letter):
    line = f"{letter}1 a b 1"
    text = "\n".join(["* ideal", ".subckt ideal a b", "XM0 a b a b sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1",
                      line, ".ends ideal", ""])
    print(f"caught: {line}")
    assert ideal_lines(text) == [line]
    assert ideal_lines(text.lower()) == [line.lower()]
    assert ideal_lines(text.replace(line + "\n", "")) == []


def test_first_cell_has_fewer_tail_fingers(block):
    counts = {}
    for name in ("gilbert_1", "gilbert_2"):
        counts[name] = sum(1 for line in block[name][1] if re.match(r"XMTM[AB]_\d+ ", line))
        print(f"{name}: {counts[name]} tail fingers")
    assert counts["gilbert_1"] < counts["gilbert_2"]
    assert FIRST_CELL.tail.fingers < GilbertSizing().tail.fingers


def test_input_range_is_low_then_high():
    print(f"input common-mode range: {INPUT_RANGE[0]} to {INPUT_RANGE[1]}")
    assert len(INPUT_RANGE) == 2
    assert all(isinstance(level, Voltage) for level in INPUT_RANGE)
    assert INPUT_RANGE[0] < INPUT_RANGE[1]


def test_build_writes_the_block(tmp_path):
    assert build.main(["--out", str(tmp_path), "dblin_vga"]) == 0
    written = tmp_path / "spice" / "dblin_vga.spice"
    print(f"build: {written}")
    assert written.read_text() == vga_netlist()


def test_build_refuses_unknown_cell(tmp_path, capsys):
    print("build: gilbert_3 refused")
    assert build.main(["--out", str(tmp_path), "gilbert_3"]) == 2
    assert "unknown cell" in capsys.readouterr().err
