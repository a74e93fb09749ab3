"""Regulated rail bench"""

import dataclasses
import math
import pathlib
import re
import sys

from .. import settle
from ..blocks.neg import neg_subcircuit
from ..blocks.rail import rail_subcircuit
from ..ngspice import ONE_THREAD, OutputError, RunError, library_path, parse_table, run_deck
from . import command
from .command import print_figures
from .generator import BEST_BIAS, CONTROL_WINDOW, converter, load, references

SUPPLY_LOW = 3.0
SUPPLY_HIGH = 3.6
SUPPLY_REFERENCE = 3.3
# The supply sweep is a slow fall, because under signoff's HSPICE-compatible mode a dc sweep of this
# circuit takes about 100 Newton iterations a point and runs about fifteen times longer
FALL = (3.6, 2.4, 1.2e-3)
FALL_STEP_S = 2e-6
DROPOUT_TOLERANCE_V = 0.010
RAMP_S = 100e-6
RECORD_S = 30e-6
SETTLE_TOLERANCE = 0.01
STEP_V = 0.1
EDGE_S = 10e-9
STEP_AT_S = 1e-6
STEP_HOLD_S = 3e-6
RAMP_STEP_S = 200e-9
STEP_STEP_S = 5e-9
REJECTION_BAND = (1e3, 10e6)
FREQUENCIES = (1e3, 100e6, 20)
ANALYSES = ("op", "sweep", "ramp", "step", "ac")

# V_ctrl at 0 V, both window ends and VDD
CONTROLS = ("zero", "lo", "hi", "top")

POINT = ("v(vreg)", "i(vdd)", "i(vload)")
POINT_LINE = re.compile(r"^rail\.point (\w+) (\S+) (\S+) (\S+)\s*$", re.M)


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    temperature: int
    supply: float

    @property
    def bias(self) -> float:
        key = (self.corner, self.temperature)
        if key not in BEST_BIAS:
            raise RunError(f"no V_bias for {self.corner} at {self.temperature} C in the probe's table")
        return BEST_BIAS[key]

    def control(self, name: str) -> float:
        levels = {"zero": 0.0, "lo": CONTROL_WINDOW[0], "hi": CONTROL_WINDOW[1], "top": self.supply}
        return levels[name]

    @property
    def step(self) -> float:
        """The supply step, toward the middle of the range so that both levels lie within it."""
        return STEP_V if self.supply + STEP_V <= SUPPLY_HIGH + 1e-9 else -STEP_V


def step_points(run: Run) -> list[tuple[float, float]]:
    high = run.supply + run.step
    first, second = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    return [(0, run.supply), (first, run.supply), (first + EDGE_S, high), (second, high),
            (second + EDGE_S, run.supply), (second + STEP_HOLD_S, run.supply)]


def pwl(points) -> str:
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck(run: Run, models: list[str], analyses=ANALYSES) -> str:
    """One deck: the operating point at every V_ctrl, and the supply sweep, the ramp, the steps and the AC run as asked."""
    start, stop, duration = FALL
    ramp = [(0, 0), (RAMP_S, run.supply)]
    low, high, points = FREQUENCIES
    lines = [
        f"Regulated rail bench, {run.corner}, {run.temperature} C, {run.supply:.2f} V",
        *models,
        converter(),
        f"VDD vdd 0 dc {run.supply:g} ac 1 pwl({pwl(ramp)})",
        *references(run.bias),
        "XRAIL vdd 0 core iref vreg rail",
        "VLOAD vreg load 0",
        *load("load"),
        "",
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp={run.temperature}",
    ]
    for control in CONTROLS:
        lines += [
            "",
            f"* V_ctrl {run.control(control):g} V",
            f"alter VCTRL {run.control(control):g}",
            f"alter @VDD[pwl] = [ {pwl([(0, start), (duration, stop)])} ]",
            "op",
            f'echo "rail.point {control} $&v(vreg) $&i(vdd) $&i(vload)"',
        ]
        if "sweep" in analyses:
            lines += [f"tran 1u {duration:g} 0 {FALL_STEP_S:g}", f"wrdata sweep_{control}.txt v(vreg) v(vdd)"]
        if "ac" in analyses:
            lines += [f"ac dec {points} {low:g} {high:g}", f"wrdata ac_{control}.txt mag(v(vreg))"]
        if "ramp" in analyses:
            lines += [
                f"alter @VDD[pwl] = [ {pwl(ramp)} ]",
                f"tran 20n {RAMP_S + RECORD_S:g} 0 {RAMP_STEP_S:g}",
                f"wrdata ramp_{control}.txt v(vreg) v(vdd)",
            ]
        if "step" in analyses:
            lines += [
                f"alter @VDD[pwl] = [ {pwl(step_points(run))} ]",
                f"tran 1n {STEP_AT_S + 2 * STEP_HOLD_S:g} 0 {STEP_STEP_S:g}",
                f"wrdata step_{control}.txt v(vreg) v(vdd)",
            ]
    lines += ["", "echo rail.end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def own_models(run: Run) -> list[str]:
    return [f".lib {library_path()} {run.corner}", ".option rshunt=1e12",
            neg_subcircuit().text(), rail_subcircuit().text()]


@dataclasses.dataclass(frozen=True)
class Figures:
    """The rail's figures; those of an analysis that was not run are None."""

    vreg_v: float
    quiescent_ua: float
    dropout_v: float | None = None
    dropout_margin_mv: float | None = None
    line_mv: float | None = None
    startup_us: float | None = None
    overshoot_pct: float | None = None
    excursion_mv: float | None = None
    rejection_db: float | None = None


def read_points(log: str) -> dict[str, dict[str, float]]:
    """The operating point at each window end, from the lines that the deck echoes."""
    points = {}
    for match in POINT_LINE.finditer(log):
        control = match.group(1)
        if control in points:
            raise OutputError(f"operating point at V_ctrl,{control} printed twice")
        try:
            values = [float(word) for word in match.groups()[1:]]
        except ValueError:
            raise OutputError(f"cannot read {match.group(0).strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise OutputError(f"non-finite value in {match.group(0).strip()!r}")
        points[control] = dict(zip(POINT, values))
    unknown = [control for control in points if control not in CONTROLS]
    if unknown:
        raise OutputError(f"operating point at an unknown V_ctrl {unknown[0]!r}")
    missing = [control for control in CONTROLS if control not in points]
    if missing:
        raise OutputError(f"no operating point at V_ctrl {', '.join(missing)}")
    return points


def figures(folder: pathlib.Path, log: str, analyses=ANALYSES) -> Figures:
    """The rail's figures from the log and the tables that one deck wrote, each the worst over V_ctrl."""
    points = read_points(log)
    vreg = {control: points[control]["v(vreg)"] for control in CONTROLS}

    # count the reference current, not the NEG and converter
    quiescent = [-points[control]["i(vdd)"] - points[control]["i(vload)"] for control in CONTROLS]
    result = Figures(vreg_v=max(vreg.values()), quiescent_ua=max(quiescent) * 1e6)

    if "sweep" in analyses:
        dropout, line = [], []
        for control in CONTROLS:
            # turn the falling supply into a rising axis
            fall = parse_table(folder / f"sweep_{control}.txt", None, ["v(vreg)", "v(vdd)"], scale="time")
            supply, level = fall["v(vdd)"][::-1], fall["v(vreg)"][::-1]
            dropout.append(settle.dropout_supply(supply, level, SUPPLY_REFERENCE, DROPOUT_TOLERANCE_V))
            line.append(settle.line_change(supply, level, SUPPLY_LOW, SUPPLY_HIGH))
        result = dataclasses.replace(result, dropout_v=max(dropout), dropout_margin_mv=(SUPPLY_LOW - max(dropout)) * 1e3,
                                     line_mv=max(line) * 1e3)

    # settle after the ramp to the operating point at the same V_ctrl
    if "ramp" in analyses:
        startup = []
        for control in CONTROLS:
            ramp = parse_table(folder / f"ramp_{control}.txt", None, ["v(vreg)", "v(vdd)"], scale="time")
            startup.append(settle.settle_time(ramp["time"], ramp["v(vreg)"], RAMP_S, SETTLE_TOLERANCE,
                                              final=vreg[control]))
        result = dataclasses.replace(result, startup_us=max(startup) * 1e6)

    # judge each edge against the level it settles to before the next
    if "step" in analyses:
        overshoot, excursion = [], []
        edges = [STEP_AT_S, STEP_AT_S + STEP_HOLD_S, math.inf]
        for control in CONTROLS:
            step = parse_table(folder / f"step_{control}.txt", None, ["v(vreg)", "v(vdd)"], scale="time")
            for begin, end in zip(edges, edges[1:]):
                inside = (step["time"] >= begin) & (step["time"] < end)
                time, level = step["time"][inside], step["v(vreg)"][inside]
                overshoot.append(settle.overshoot_pct(time, level, time[0]))
                excursion.append(settle.peak_excursion(time, level, time[0]))
        result = dataclasses.replace(result, overshoot_pct=max(overshoot), excursion_mv=max(excursion) * 1e3)

    # V_reg over VDD from 1 kHz to 10 MHz
    if "ac" in analyses:
        rejection = []
        for control in CONTROLS:
            table = parse_table(folder / f"ac_{control}.txt", None, ["mag(v(vreg))"], scale="frequency")
            rejection.append(settle.rejection_db(table["frequency"], table["mag(v(vreg))"], *REJECTION_BAND))
        result = dataclasses.replace(result, rejection_db=max(rejection))
    return result


def run_bench(run: Run, folder: pathlib.Path, models: list[str], analyses=ANALYSES) -> Figures:
    for control in CONTROLS:
        for analysis in ("sweep", "ramp", "step", "ac"):
            (folder / f"{analysis}_{control}.txt").unlink(missing_ok=True)
    log = run_deck(folder, "rail.sp", deck(run, models, analyses), "rail.end")
    return figures(folder, log, analyses)


def analyses_of(text: str) -> tuple[str, ...]:
    return command.analyses_of(text, ANALYSES)


BENCH = command.Bench("rail", ANALYSES, "comma-separated, of op, sweep, ramp, step and ac; the operating point always runs", SUPPLY_REFERENCE, Run, run_bench, own_models)


def main(argv=None) -> int:
    return command.main(BENCH, argv)


if __name__ == "__main__":
    sys.exit(main())
