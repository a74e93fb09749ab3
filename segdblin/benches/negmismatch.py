"""Generator mismatch bench"""

import argparse
import dataclasses
import os
import pathlib
import sys

import numpy as np

from .. import measure
from ..blocks.neg import NegSizing
from ..blocks.neg_converter import PORTS
from ..blocks.rail import FOLLOWER_CORE, REFERENCE_CURRENT
from ..layout.mosfet import finger_lines
from ..ngspice import ONE_THREAD, OutputError, RunError, library_path, parse_table, run_deck
from .generator import BEST_BIAS, CONTROL_WINDOW, drawn_generator, drawn_load

CELL = "neg_converter"
CORNER = "tt"
TEMPERATURE = 27
SUPPLY = 3.3
CONTROL_STEP_V = 0.01
SWEPT = ["v(vcn)", "v(vcp)", "v(vx)", "v(vy)"]

# Two Gilbert cells in cascade make the gain follow V_cpn squared, so the gain law's error is twice V_cpn's in dB
CELLS_IN_CASCADE = 2


def control_levels() -> np.ndarray:
    low, high = CONTROL_WINDOW
    count = round((high - low) / CONTROL_STEP_V) + 1
    return np.round(low + CONTROL_STEP_V * np.arange(count), 6)


def wrapped(neg: str, converter: str) -> str:
    """The NEG and a converter as one subcircuit with the drawn cell's ports, for sizings that are not drawn."""
    return "\n".join([
        neg,
        converter,
        f".subckt {CELL} {' '.join(PORTS)}",
        "XNEG VREG VSS VCTRL VBIAS VX VY neg",
        "XCONVERTER VREG VSS VX VY VCN VCP converter",
        f".ends {CELL}",
    ])


def follower_rail() -> list[str]:
    """The corner probe's rail: a replica of M3 on the core voltage, followed by an ideal source.

    Under signoff's HSPICE-compatible mode a dc sweep on the library's rail took about 70 s a run, against the 15 s
    that a sweep may take, and a servo on replicas from the same rail would trim out the rail's offset.
    """
    replica = finger_lines(NegSizing().load, "MR", "core", "core", "rep", "rep")
    return [f"VCORE core 0 {FOLLOWER_CORE.value:g}", f"IREF vdd rep {REFERENCE_CURRENT.value:g}", *replica,
            "EREG vreg 0 rep 0 1"]


def deck(models: list[str], bias: float, title: str) -> str:
    """The generator on the corner probe's rail follower, with V_bias from an ideal source, swept over the window."""
    levels = control_levels()
    return "\n".join([
        f"Generator mismatch bench, {title}",
        *models,
        f"VDD vdd 0 {SUPPLY:g}",
        *follower_rail(),
        f"VBIAS vbias 0 {bias:g}",
        f"VCTRL vctrl 0 {levels[0]:g}",
        *drawn_load("vreg"),
        "",
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp={TEMPERATURE}",
        f"dc VCTRL {levels[0]:g} {levels[-1]:g} {CONTROL_STEP_V:g}",
        f"wrdata sweep.txt {' '.join(SWEPT)}",
        "echo negmismatch.end",
        ".endc",
        ".end",
    ]) + "\n"


def own_models(seed: int | None, generator: str) -> list[str]:
    """The kit's tt section, or its mismatch section with a fixed seed, and the generator's netlist."""
    section = CORNER if seed is None else f"{CORNER}_mm"
    seeding = "" if seed is None else f" seed={seed}"
    return [f".lib {library_path()} {section}", f".option rshunt=1e12{seeding}", generator]


@dataclasses.dataclass(frozen=True)
class Figures:
    gain_error_db: float
    error_db: float
    span_db: float
    cpn_low_mv: float
    cpn_high_mv: float
    yx_gain_error_db: float


def figures(table: dict[str, np.ndarray]) -> Figures:
    """dB error of V_cpn and of the gain law it gives two cells, V_cpn at both window ends, and the gain law's error
    that V_yx alone would give, which shows the NEG's and the rail's share apart from the converter's."""
    levels = control_levels()
    swept = table["v-sweep"]
    if swept.shape != levels.shape or not np.allclose(swept, levels, rtol=0, atol=1e-6):
        raise OutputError(f"V_ctrl is not the window from {levels[0]:g} to {levels[-1]:g} V "
                          f"in {CONTROL_STEP_V * 1e3:g} mV steps")
    cpn = table["v(vcn)"] - table["v(vcp)"]
    yx = table["v(vy)"] - table["v(vx)"]
    try:
        error = measure.error_db(levels, cpn)
        span = measure.span_db(levels, cpn)
    except ValueError as problem:
        raise OutputError(f"V_cpn: {problem}") from None
    try:
        yx_error = measure.error_db(levels, yx)
    except ValueError as problem:
        raise OutputError(f"V_yx: {problem}") from None
    return Figures(gain_error_db=CELLS_IN_CASCADE * error, error_db=error, span_db=span,
                   cpn_low_mv=float(cpn[0] * 1e3), cpn_high_mv=float(cpn[-1] * 1e3),
                   yx_gain_error_db=CELLS_IN_CASCADE * yx_error)


def run_bench(folder: pathlib.Path, models: list[str], bias: float, title: str) -> Figures:
    folder = pathlib.Path(folder)
    (folder / "sweep.txt").unlink(missing_ok=True)
    run_deck(folder, "negmismatch.sp", deck(models, bias, title), "negmismatch.end")
    return figures(parse_table(folder / "sweep.txt", None, SWEPT))


def print_figures(result: Figures):
    for field in dataclasses.fields(result):
        print(f"{field.name} = {getattr(result, field.name):.6g}", flush=True)


def signoff_bench() -> int:
    names = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"negmismatch bench: {', '.join(missing)} not set; --signoff runs under signoff", file=sys.stderr)
        return 1
    process, temperature = os.environ["SIGNOFF_PROCESS"], int(float(os.environ["SIGNOFF_TEMP"]))
    if (process, temperature) not in BEST_BIAS:
        print(f"negmismatch bench: no V_bias for {process} at {temperature} C", file=sys.stderr)
        return 1
    models = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    seed = os.environ.get("SIGNOFF_SEED", "none")
    try:
        result = run_bench(pathlib.Path(os.environ["SIGNOFF_DIR"]), models, BEST_BIAS[(process, temperature)],
                           f"{process}, {temperature} C, seed {seed}")
    except (RunError, OutputError) as error:
        print(f"negmismatch bench: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.benches.negmismatch")
    parser.add_argument("--signoff", action="store_true", help="run under signoff, on the netlists it gives")
    parser.add_argument("--seed", type=int, help="run the kit's mismatch section with this seed")
    parser.add_argument("--out", default="build/bench/negmismatch", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    if arguments.signoff:
        return signoff_bench()

    # run on the library's own netlists
    try:
        result = run_bench(arguments.out, own_models(arguments.seed, drawn_generator()),
                           BEST_BIAS[(CORNER, TEMPERATURE)], f"{CORNER}, {TEMPERATURE} C, seed {arguments.seed}")
    except (RunError, OutputError) as error:
        print(f"negmismatch bench: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
