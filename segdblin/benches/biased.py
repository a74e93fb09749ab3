"""Biased generator bench"""

import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

from .. import measure, settle
from ..blocks.bias import bias_subcircuit
from ..blocks.rail import rail_subcircuit
from ..ngspice import ONE_THREAD, OutputError, library_path, parse_table, run_deck
from . import command
from .command import print_figures
from .generator import CONTROL_WINDOW, drawn_generator, drawn_load

SUPPLY_REFERENCE = 3.3
CONTROL_STEP_V = 0.01
# The window is swept as a staircase in a transient, each level held for HOLD_S and read at its end, because under
# signoff's HSPICE-compatible mode a dc sweep of this circuit runs about four times longer
HOLD_S = 2e-6
EDGE_S = 10e-9
RAMP_S = 100e-6
RECORD_S = 30e-6
RAMP_STEP_S = 200e-9
SETTLE_TOLERANCE = 0.01
ANALYSES = ("sweep", "ramp")

# V_ctrl at 0 V and at the window's low end
CONTROLS = ("zero", "lo")
LEVELS = {"zero": 0.0, "lo": CONTROL_WINDOW[0]}

POINT = ("v(vbias)", "v(core)", "v(vreg)", "i(vbiassupply)")
POINT_LINE = re.compile(r"^biased\.point\s+(\S+)(.*)$", re.M)
SWEPT = ["v(vcn)", "v(vcp)", "v(vctrl)"]
RECORDED = ["v(vbias)", "v(core)", "v(vreg)", "v(vdd)"]
SETTLED = RECORDED[:3]


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    temperature: int
    supply: float


def controls_of(analyses) -> tuple[str, ...]:
    """The V_ctrl levels whose operating point the analyses need."""
    needed = {"lo"} | ({"zero"} if "ramp" in analyses else set())
    return tuple(control for control in CONTROLS if control in needed)


def sweep_levels() -> np.ndarray:
    low, high = CONTROL_WINDOW
    count = round((high - low) / CONTROL_STEP_V) + 1
    return np.round(low + CONTROL_STEP_V * np.arange(count), 6)


def pwl(points) -> str:
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def staircase(levels) -> list[tuple[float, float]]:
    """V_ctrl at each level from one edge to the next, so that every hold ends on a breakpoint."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * HOLD_S, levels[index - 1]), (index * HOLD_S + EDGE_S, levels[index])]
    return points + [(len(levels) * HOLD_S, levels[-1])]


def hold_ends(count: int) -> np.ndarray:
    return HOLD_S * np.arange(1, count + 1)


def deck(run: Run, models: list[str], analyses=ANALYSES) -> str:
    """One deck: the operating point at each V_ctrl that the analyses need, then the ramp there and the sweep."""
    low, high = CONTROL_WINDOW
    lines = [
        f"Biased generator bench, {run.corner}, {run.temperature} C, {run.supply:.2f} V",
        *models,
        f"VDD vdd 0 dc {run.supply:g} pwl({pwl([(0, 0), (RAMP_S, run.supply)])})",
        "VBIASSUPPLY vdd vdd_bias 0",
        "XBIAS vdd_bias 0 vbias core iref bias",
        "XRAIL vdd 0 core iref vreg rail",
        f"VCTRL vctrl 0 dc {low:g} pwl({pwl([(0, low), (1, low)])})",
        *drawn_load("vreg"),
        "",
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp={run.temperature}",
    ]
    for control in controls_of(analyses):
        lines += [
            "",
            f"* V_ctrl {LEVELS[control]:g} V",
            f"alter VCTRL {LEVELS[control]:g}",
            f"alter @VCTRL[pwl] = [ {pwl([(0, LEVELS[control]), (1, LEVELS[control])])} ]",
            "op",
            f'echo "biased.point {control} $&v(vbias) $&v(core) $&v(vreg) $&i(vbiassupply)"',
        ]
        if "ramp" in analyses:
            lines += [f"tran 20n {RAMP_S + RECORD_S:g} 0 {RAMP_STEP_S:g}",
                      f"wrdata ramp_{control}.txt {' '.join(RECORDED)}"]
    if "sweep" in analyses:
        levels = sweep_levels()
        lines += [
            "",
            "* control window",
            f"alter VCTRL {low:g}",
            f"alter @VCTRL[pwl] = [ {pwl(staircase(levels))} ]",
            f"alter @VDD[pwl] = [ {pwl([(0, run.supply), (1, run.supply)])} ]",
            f"tran 100n {levels.size * HOLD_S:g} 0 {HOLD_S / 4:g}",
            f"wrdata sweep.txt {' '.join(SWEPT)}",
        ]
    lines += ["", "echo biased.end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def own_models(run: Run) -> list[str]:
    return [f".lib {library_path()} {run.corner}", ".option rshunt=1e12",
            drawn_generator(), rail_subcircuit().text(), bias_subcircuit().text()]


@dataclasses.dataclass(frozen=True)
class Figures:
    """The figures of the analyses that were run; the others are None."""

    span_db: float | None = None
    error_db: float | None = None
    bias_ua: float | None = None
    vbias_v: float | None = None
    core_v: float | None = None
    startup_us: float | None = None


def read_points(log: str, controls) -> dict[str, dict[str, float]]:
    """The operating point at each V_ctrl in controls, from the lines that the deck echoes."""
    points = {}
    for match in POINT_LINE.finditer(log):
        control, words = match.group(1), match.group(2).split()
        line = match.group(0).strip()
        if control not in controls:
            raise OutputError(f"operating point at an unknown V_ctrl {control!r}")
        if control in points:
            raise OutputError(f"operating point at V_ctrl,{control} printed twice")
        if len(words) != len(POINT):
            raise OutputError(f"{len(words)} values in {line!r}, expected {len(POINT)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise OutputError(f"cannot read {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise OutputError(f"non-finite value in {line!r}")
        points[control] = dict(zip(POINT, values))
    missing = [control for control in controls if control not in points]
    if missing:
        raise OutputError(f"no operating point at V_ctrl {', '.join(missing)}")
    return points


def sweep_figures(folder: pathlib.Path) -> dict[str, float]:
    """Span and dB error of V_cpn over the window, read at the end of each level's hold."""
    levels = sweep_levels()
    table = parse_table(folder / "sweep.txt", None, SWEPT, scale="time")
    time = table["time"]
    ends = hold_ends(levels.size)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise OutputError(f"{folder / 'sweep.txt'}: time does not rise")
    if time[0] > 0 or time[-1] < ends[-1] * (1 - 1e-9):
        raise OutputError(f"{folder / 'sweep.txt'}: ends at {time[-1]:g} s, before the last hold ends at {ends[-1]:g} s")
    sampled = {name: np.interp(ends, time, table[name]) for name in SWEPT}
    if not np.allclose(sampled["v(vctrl)"], levels, rtol=0, atol=1e-6):
        raise OutputError(f"{folder / 'sweep.txt'}: V_ctrl is not the window from {levels[0]:g} to "
                          f"{levels[-1]:g} V in {CONTROL_STEP_V * 1e3:g} mV steps")
    cpn = sampled["v(vcn)"] - sampled["v(vcp)"]
    try:
        return {"span_db": measure.span_db(levels, cpn), "error_db": measure.error_db(levels, cpn)}
    except ValueError as error:
        raise OutputError(f"{folder / 'sweep.txt'}: V_cpn: {error}") from None


def startup_time(folder: pathlib.Path, points: dict[str, dict[str, float]]) -> float:
    """The worst settling time after the ramp, over V_ctrl and the three nodes, each to its operating point."""
    times = []
    for control in CONTROLS:
        ramp = parse_table(folder / f"ramp_{control}.txt", None, RECORDED, scale="time")
        for node in SETTLED:
            try:
                times.append(settle.settle_time(ramp["time"], ramp[node], RAMP_S, SETTLE_TOLERANCE,
                                                final=points[control][node]))
            except ValueError as error:
                raise OutputError(f"{node} at V_ctrl {LEVELS[control]:g} V after the ramp: {error}") from None
    return max(times)


def figures(folder: pathlib.Path, log: str, analyses=ANALYSES) -> Figures:
    """The bench's figures from the log and the tables that one deck wrote."""
    points = read_points(log, controls_of(analyses))
    result = Figures()
    if "sweep" in analyses:
        low = points["lo"]
        result = dataclasses.replace(result, **sweep_figures(folder), bias_ua=low["i(vbiassupply)"] * 1e6,
                                     vbias_v=low["v(vbias)"], core_v=low["v(core)"])
    if "ramp" in analyses:
        result = dataclasses.replace(result, startup_us=startup_time(folder, points) * 1e6)
    return result


def run_bench(run: Run, folder: pathlib.Path, models: list[str], analyses=ANALYSES) -> Figures:
    folder = pathlib.Path(folder)
    for name in ["sweep.txt", *(f"ramp_{control}.txt" for control in CONTROLS)]:
        (folder / name).unlink(missing_ok=True)
    log = run_deck(folder, "biased.sp", deck(run, models, analyses), "biased.end")
    return figures(folder, log, analyses)


def analyses_of(text: str) -> tuple[str, ...]:
    return command.analyses_of(text, ANALYSES)


BENCH = command.Bench("biased", ANALYSES, "comma-separated, of sweep and ramp", SUPPLY_REFERENCE, Run, run_bench, own_models)


def main(argv=None) -> int:
    return command.main(BENCH, argv)


if __name__ == "__main__":
    sys.exit(main())
