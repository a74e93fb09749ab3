"""Common-mode loop bench"""

import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

from .. import loopgain
from ..blocks.dblin_vga import CELL_NAMES, INPUT_RANGE, vga_netlist
from ..blocks.gilbert import LOAD_PREFIX
from ..ngspice import ONE_THREAD, OutputError, RunError, library_path, run_deck
from . import command
from .generator import CONTROL_WINDOW

SUPPLY_REFERENCE = 3.3
LOAD_F = 0.5e-12
ANALYSES = ("ac",)
CELLS = ("1", "2")
# both window ends, and V_ctrl at 0 V and at VDD, where tail B is off and where both tails are nearly equal
ENDS = {"lo": CONTROL_WINDOW[0], "hi": CONTROL_WINDOW[1], "zero": 0.0, "top": None}
START_HZ = 10.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 10

# the cells' subcircuits, and the nets of their loads' gates once the loop is opened
OPEN_SUFFIX = "_open"
OPEN_PORTS = ("GL", "GLB")


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    temperature: int
    supply: float


@dataclasses.dataclass(frozen=True)
class Figures:
    """The least phase margin and DC loop gain over both cells and every V_ctrl, the highest crossing, and each loop's margin."""

    phase_margin_deg: float
    dc_gain_db: float
    crossing_mhz: float
    cell1_lo_deg: float
    cell1_hi_deg: float
    cell2_lo_deg: float
    cell2_hi_deg: float
    cell1_zero_deg: float
    cell1_top_deg: float
    cell2_zero_deg: float
    cell2_top_deg: float


def subcircuit_block(text: str, name: str) -> list[str]:
    """The lines of one subcircuit, from .subckt to .ends, exactly once in text."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"^\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise OutputError(f"subcircuit {name}: defined {len(starts)} times, expected once")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"^\.ends\b", lines[index], re.I):
            return lines[starts[0]:index + 1]
    raise OutputError(f"subcircuit {name}: no .ends")


def opened_cell(text: str, name: str) -> str:
    """A copy of a Gilbert cell named with OPEN_SUFFIX whose loads' gates are on GLB, with GL and GLB as ports.

    Only the load pair's fingers move, so the amplifier's output and the gate capacitor stay on GL.
    """
    block = subcircuit_block(text, name)
    header = block[0].split()
    if any(port.upper() in OPEN_PORTS for port in header[2:]):
        raise OutputError(f"subcircuit {name}: already has a port {' or '.join(OPEN_PORTS)}")
    lines = [" ".join([".subckt", name + OPEN_SUFFIX, *header[2:], *OPEN_PORTS])]
    moved = 0
    for line in block[1:]:
        words = line.split()
        if words and words[0].upper().startswith("X" + LOAD_PREFIX) and len(words) > 2 and words[2].upper() == "GL":
            words[2] = "GLB"
            moved += 1
            line = " ".join(words)
        lines.append(line)
    if moved == 0:
        raise OutputError(f"subcircuit {name}: no load finger {'X' + LOAD_PREFIX}... with its gate on GL")
    lines[-1] = f".ends {name + OPEN_SUFFIX}"
    return "\n".join(lines) + "\n"


def netlist_text(models: list[str]) -> str:
    """The text of the models' literal lines and of each file that they include, one level deep."""
    pieces = []
    for line in models:
        match = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.I)
        if match and "\n" not in line.strip():
            path = pathlib.Path(match.group(1).strip("\"'"))
            if not path.is_file():
                raise RunError(f"{path}: no such netlist")
            pieces.append(path.read_text())
        else:
            pieces.append(line)
    return "\n".join(pieces)


def deck(run: Run, models: list[str], opened: str) -> str:
    """Both cells' loops opened at the loads' gates, a voltage and a current injection at each, at every V_ctrl of ENDS."""
    first, second = (CELL_NAMES["first"] + OPEN_SUFFIX, CELL_NAMES["second"] + OPEN_SUFFIX)
    common = (INPUT_RANGE[0].value + INPUT_RANGE[1].value) / 2
    lines = [
        f"Common-mode loop bench, {run.corner}, {run.temperature} C, {run.supply:.2f} V",
        *models,
        opened,
        f"VDD vdd 0 {run.supply:g}",
        f"VCTRL vctrl 0 {ENDS['lo']:g}",
        f"VCM cm 0 {common:g}",
        "VINP inp cm 0",
        "VINN inn cm 0",
        "XBIAS vdd 0 vbias vcore iref bias",
        "XRAIL vdd 0 vcore iref vreg rail",
        "XGENERATOR vreg 0 vctrl vbias vx vy vcn vcp neg_converter",
        f"XCELL1 vdd 0 vreg vbias vcn vcp inp inn midp midn gl1 glb1 {first}",
        f"XCELL2 vdd 0 vreg vbias vcn vcp midp midn outp outn gl2 glb2 {second}",
        f"CLOADP outp 0 {LOAD_F:g}",
        f"CLOADN outn 0 {LOAD_F:g}",
    ]
    for cell in CELLS:
        lines += [f"VINJ{cell} glb{cell} gl{cell} dc 0 ac 0", f"IINJ{cell} 0 glb{cell} dc 0 ac 0"]
    lines += ["", ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames", f"option temp={run.temperature}"]
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    for end, level in ENDS.items():
        level = run.supply if level is None else level
        lines += ["", f"* V_ctrl at {end}, {level:g} V", f"alter VCTRL dc = {level:g}"]
        for cell in CELLS:
            lines += [
                f"alter @vinj{cell}[acmag] = 1", sweep,
                f"wrdata voltage_{end}_{cell}.txt v(gl{cell}) v(glb{cell})", "destroy all",
                f"alter @vinj{cell}[acmag] = 0",
                f"alter @iinj{cell}[acmag] = 1", sweep,
                f"wrdata current_{end}_{cell}.txt i(vinj{cell})", "destroy all",
                f"alter @iinj{cell}[acmag] = 0",
            ]
    lines += ["", "echo cmloop.end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_complex(path: pathlib.Path, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequencies and complex vectors from a wrdata table of an AC run, each vector as its real and imaginary columns."""
    if not path.is_file():
        raise OutputError(f"{path}: no such output")
    lines = path.read_text().splitlines()
    if not lines:
        raise OutputError(f"{path}: empty output")
    expected = ["frequency", *[name for name in names for _ in range(2)]]
    if lines[0].split() != expected:
        raise OutputError(f"{path}:1: unexpected header {lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise OutputError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise OutputError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise OutputError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 3:
        raise OutputError(f"{path}: {len(rows)} rows, at least 3 are needed")
    table = np.array(rows)
    vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return table[:, 0], vectors


def loop_margins(folder: pathlib.Path, end: str, cell: str) -> loopgain.Margins:
    """One loop's margins from its voltage and current injection runs."""
    frequency, voltages = read_complex(folder / f"voltage_{end}_{cell}.txt", [f"v(gl{cell})", f"v(glb{cell})"])
    current_frequency, currents = read_complex(folder / f"current_{end}_{cell}.txt", [f"i(vinj{cell})"])
    if frequency.shape != current_frequency.shape or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise OutputError(f"cell {cell} at V_ctrl,{end}: the two injection runs have other frequencies")

    # Middlebrook's ratios: a is the amplifier's side (GL), b the loads' gates (GLB), 1 A injected into b
    into_amplifier = currents[f"i(vinj{cell})"]
    try:
        loop = loopgain.combined(-voltages[f"v(gl{cell})"] / voltages[f"v(glb{cell})"],
                                 into_amplifier / (1 - into_amplifier))
        return loopgain.margins(frequency, loop)
    except (ValueError, ZeroDivisionError, FloatingPointError) as error:
        raise OutputError(f"cell {cell} at V_ctrl,{end}: {error}") from None


def figures(folder: pathlib.Path) -> Figures:
    found = {(end, cell): loop_margins(folder, end, cell) for end in ENDS for cell in CELLS}
    every = list(found.values())
    return Figures(
        phase_margin_deg=min(each.phase_margin_deg for each in every),
        dc_gain_db=min(each.dc_db for each in every),
        crossing_mhz=max(each.crossing_hz for each in every) / 1e6,
        cell1_lo_deg=found[("lo", "1")].phase_margin_deg,
        cell1_hi_deg=found[("hi", "1")].phase_margin_deg,
        cell2_lo_deg=found[("lo", "2")].phase_margin_deg,
        cell2_hi_deg=found[("hi", "2")].phase_margin_deg,
        cell1_zero_deg=found[("zero", "1")].phase_margin_deg,
        cell1_top_deg=found[("top", "1")].phase_margin_deg,
        cell2_zero_deg=found[("zero", "2")].phase_margin_deg,
        cell2_top_deg=found[("top", "2")].phase_margin_deg,
    )


def run_bench(run: Run, folder: pathlib.Path, models: list[str], analyses=ANALYSES) -> Figures:
    folder = pathlib.Path(folder)
    for end in ENDS:
        for cell in CELLS:
            for kind in ("voltage", "current"):
                (folder / f"{kind}_{end}_{cell}.txt").unlink(missing_ok=True)
    text = netlist_text(models)
    opened = "".join(opened_cell(text, CELL_NAMES[key]) for key in ("first", "second"))
    run_deck(folder, "cmloop.sp", deck(run, models, opened), "cmloop.end")
    return figures(folder)


def own_models(run: Run) -> list[str]:
    return [f".lib {library_path()} {run.corner}", ".option rshunt=1e12", vga_netlist()]


BENCH = command.Bench("cmloop", ANALYSES, "ac only", SUPPLY_REFERENCE, Run, run_bench, own_models)


def main(argv=None) -> int:
    return command.main(BENCH, argv)


if __name__ == "__main__":
    sys.exit(main())
