"""Tests of the common-mode loop bench"""

import math
import pathlib
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from segdblin import loopgain
from segdblin.benches import cmloop
from segdblin.blocks.dblin_vga import CELL_NAMES, vga_netlist
from segdblin.ngspice import ONE_THREAD, OutputError, run_deck

CASES = pathlib.Path(__file__).parent / "cases/cmloop"
VOLTAGES = ["v(gl1)", "v(glb1)"]

# build the small loop from a VCCS into R1 || C1, a unity buffer behind R_DRIVE, and R_GATE || C_GATE
GM = 1.5e-3
R1, C1 = 200e3, 80e-12
R_DRIVE = 20e3
R_GATE, C_GATE = 10e3, 30e-12

CELL = """\
.subckt cell VDD VSS OUTP OUTN
XMLDUM_0 VDD VDD VDD VDD pfet
XMLMA_0 OUTP GL VDD VDD pfet
XMLMB_0 OUTN GL VDD VDD pfet
XMMM0_0 GL EA VDD VDD pfet
XCGC_0 GL VDD cap
.ends cell
"""


def loop_deck() -> str:
    """The small loop broken at its buffer's output, with the injections and runs of cmloop.deck for cell 1 at lo."""
    sweep = f"ac dec {cmloop.POINTS_PER_DECADE} {cmloop.START_HZ:g} {cmloop.STOP_HZ:g}"
    lines = [
        "VCCS loop opened between its driver and its load",
        f"GAMP x 0 glb1 0 {GM:g}",
        f"RAMP x 0 {R1:g}",
        f"CAMP x 0 {C1:g}",
        "EBUFFER y 0 x 0 1",
        f"RDRIVE y gl1 {R_DRIVE:g}",
        f"RGATE glb1 0 {R_GATE:g}",
        f"CGATE glb1 0 {C_GATE:g}",
        "VINJ1 glb1 gl1 dc 0 ac 0",
        "IINJ1 0 glb1 dc 0 ac 0",
        "",
        ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames",
        "alter @vinj1[acmag] = 1", sweep,
        "wrdata voltage_lo_1.txt v(gl1) v(glb1)", "destroy all",
        "alter @vinj1[acmag] = 0",
        "alter @iinj1[acmag] = 1", sweep,
        "wrdata current_lo_1.txt i(vinj1)", "destroy all",
        "alter @iinj1[acmag] = 0",
        "echo cmloop.end", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def hand_loop(frequency):
    """The driver's gain A, Za and Zb of the small loop, and its loop gain T = A Zb / (Za + Zb)."""
    s = 2j * np.pi * frequency
    gain = GM * R1 / (1 + s * R1 * C1)
    load = R_GATE / (1 + s * R_GATE * C_GATE)
    return gain, R_DRIVE, load, gain * load / (R_DRIVE + load)


def hand_margins():
    dc = GM * R1 * R_GATE / (R_DRIVE + R_GATE)
    first_hz = 1 / (2 * math.pi * R1 * C1)
    second_hz = (R_DRIVE + R_GATE) / (2 * math.pi * C_GATE * R_DRIVE * R_GATE)
    crossing = brentq(lambda f: dc / (math.hypot(1, f / first_hz) * math.hypot(1, f / second_hz)) - 1, first_hz, 1e9)
    margin = 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))
    return 20 * math.log10(dc), crossing, margin


@pytest.fixture(scope="module")
def loop_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small_loop")
    print(f"running the small loop in {folder}")
    run_deck(folder, "loop.sp", loop_deck(), "cmloop.end")
    return folder


def test_small_loop_ratios_against_the_hand_forms(loop_folder):
    frequency, voltages = cmloop.read_complex(loop_folder / "voltage_lo_1.txt", VOLTAGES)
    _, currents = cmloop.read_complex(loop_folder / "current_lo_1.txt", ["i(vinj1)"])
    gain, driver, load, _ = hand_loop(frequency)
    into_amplifier = currents["i(vinj1)"]

    # check each injection against the two-impedance forms
    voltage = -voltages["v(gl1)"] / voltages["v(glb1)"]
    current = into_amplifier / (1 - into_amplifier)
    print(f"{frequency.size} points: Tv {abs(voltage[0]):.2f} and Ti {abs(current[0]):.2f} at {frequency[0]:g} Hz")
    assert np.allclose(voltage, gain + driver / load, rtol=1e-5)
    assert np.allclose(current, (1 + gain) * load / driver, rtol=1e-5)


def test_small_loop_margins_against_the_closed_form(loop_folder):
    frequency, voltages = cmloop.read_complex(loop_folder / "voltage_lo_1.txt", VOLTAGES)
    _, currents = cmloop.read_complex(loop_folder / "current_lo_1.txt", ["i(vinj1)"])
    into_amplifier = currents["i(vinj1)"]
    loop = loopgain.combined(-voltages["v(gl1)"] / voltages["v(glb1)"], into_amplifier / (1 - into_amplifier))
    found = loopgain.margins(frequency, loop)

    dc_db, crossing, margin = hand_margins()
    print(f"small loop: {found.dc_db:.2f} dB, crossing {found.crossing_hz / 1e3:.2f} kHz (hand {crossing / 1e3:.2f}), "
          f"margin {found.phase_margin_deg:.2f} deg (hand {margin:.2f})")
    assert found.dc_db == pytest.approx(dc_db, abs=0.01)
    assert found.crossing_hz == pytest.approx(crossing, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.5)


def test_loop_margins_on_the_small_loop(loop_folder):
    dc_db, crossing, margin = hand_margins()
    print(f"loop_margins on the small loop, hand {crossing / 1e3:.2f} kHz and {margin:.2f} deg")
    found = cmloop.loop_margins(loop_folder, "lo", "1")
    print(f"loop_margins: crossing {found.crossing_hz / 1e3:.2f} kHz, margin {found.phase_margin_deg:.2f} deg")
    assert found.dc_db == pytest.approx(dc_db, abs=0.01)
    assert found.crossing_hz == pytest.approx(crossing, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("key", ["first", "second"])
def test_opened_cell_moves_only_the_load_gates(key):
    name = CELL_NAMES[key]
    original = cmloop.subcircuit_block(vga_netlist(), name)
    opened = cmloop.opened_cell(vga_netlist(), name).splitlines()
    print(f"{name}: {len(original)} lines opened")

    # compare line by line
    header = original[0].split()
    assert opened[0].split() == [".subckt", name + "_open", *header[2:], "GL", "GLB"]
    assert opened[-1] == f".ends {name}_open"
    assert len(opened) == len(original)
    moved = 0
    for before, after in zip(original[1:-1], opened[1:-1]):
        words = before.split()
        if words[0].startswith("XML") and words[2] == "GL":
            assert after.split() == [words[0], words[1], "GLB", *words[3:]]
            moved += 1
        else:
            assert after == before
    print(f"{name}: {moved} load fingers moved to GLB")
    assert moved >= 2
    assert not any(re.search(r"\bGLB\b", line) for line in original)


@pytest.mark.parametrize("key", ["first", "second"])
def test_opened_cell_keeps_the_dummies(key):
    name = CELL_NAMES[key]
    dummies = [line for line in cmloop.subcircuit_block(vga_netlist(), name) if line.startswith("XMLDUM_")]
    opened = cmloop.opened_cell(vga_netlist(), name).splitlines()
    print(f"{name}: {len(dummies)} load dummies")
    assert dummies
    assert [line for line in opened if line.startswith("XMLDUM_")] == dummies


def test_opened_cell_takes_only_its_own_subcircuit():
    text = CELL.replace(".subckt cell ", ".subckt cell_10 ").replace(".ends cell", ".ends cell_10") + CELL
    opened = cmloop.opened_cell(text, "cell")
    print("cell beside cell_10:", opened.splitlines()[0])
    assert opened.splitlines()[0] == ".subckt cell_open VDD VSS OUTP OUTN GL GLB"
    assert opened.count("GLB") == 3
    assert "XMMM0_0 GL EA VDD VDD pfet" in opened and "XCGC_0 GL VDD cap" in opened


@pytest.mark.parametrize("text, message", [
    (CELL.replace("cell", "other"), "defined 0 times"),
    (CELL + CELL, "defined 2 times"),
    (CELL.replace(".ends cell\n", ""), "no .ends"),
    (CELL.replace("OUTP GL VDD", "OUTP VB VDD").replace("OUTN GL VDD", "OUTN VB VDD"), "no load finger"),
    (CELL.replace("VSS OUTP OUTN", "VSS OUTP OUTN GL"), "already has a port"),
    (CELL.replace("VSS OUTP OUTN", "VSS OUTP OUTN glb"), "already has a port"),
])
def test_opened_cell_refuses(text, message):
    print("opened_cell refuses:", message)
    with pytest.raises(OutputError, match=message):
        cmloop.opened_cell(text, "cell")


def test_read_complex_reads_a_good_table():
    frequency, vectors = cmloop.read_complex(CASES / "good.txt", VOLTAGES)
    print(f"good table: {frequency.size} rows")
    assert frequency == pytest.approx([10, 100, 1e3, 1e4])
    assert vectors["v(gl1)"][2] == pytest.approx(-0.5 + 0.25j)
    assert vectors["v(glb1)"] - vectors["v(gl1)"] == pytest.approx(np.ones(4))


@pytest.mark.parametrize("name, message", [
    ("header.txt", "unexpected header"),
    ("short.txt", r":4: 4 fields, expected 5"),
    ("garbled.txt", r":3: cannot read"),
    ("nan.txt", r":4: non-finite value"),
    ("few.txt", "2 rows, at least 3 are needed"),
    ("missing.txt", "no such output"),
])
def test_read_complex_refuses(name, message):
    print(f"{name}: refused with '{message}'")
    with pytest.raises(OutputError, match=message):
        cmloop.read_complex(CASES / name, VOLTAGES)


def test_slow_bench_run_at_tt_125_c_3_0_v(tmp_path, capsys):
    # run the whole bench once, the slow test at 11 to 15 s
    status = cmloop.main(["--corner", "tt", "--temp", "125", "--vdd", "3.0", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    print(f"cmloop at tt, 125 C, 3.0 V, status {status}:\n{printed}", end="")
    assert status == 0
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}

    # compare the least margin with every loop's own
    loops = [figures[f"cell{cell}_{end}_deg"] for cell in cmloop.CELLS for end in cmloop.ENDS]
    assert len(loops) == 8
    assert figures["phase_margin_deg"] == min(loops)
    assert 45 < figures["phase_margin_deg"] < 90
