"""Loop gain of the regulated rail"""

import argparse
import dataclasses
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segdblin.benches.generator import BEST_BIAS, CONTROL_WINDOW, converter, load, references
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import RailSizing, rail_subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, parse_table, run_deck
from segdblin.study.neg_corners import CORNERS

TEMPERATURES = (-40, 125)
SUPPLIES = (3.0, 3.6)
FREQUENCIES = (1e-3, 1e9, 50)
CONTROLS = ("zero", "lo", "hi", "top")
MARGIN_MIN_DEG = 45.0


@dataclasses.dataclass(frozen=True)
class Loop:
    corner: str
    temperature: int
    supply: float
    control: float
    gain_db: float
    crossover_hz: float
    margin_deg: float


def control_level(name: str, supply: float) -> float:
    """V_ctrl at 0 V, at both window ends and at VDD."""
    return {"zero": 0.0, "lo": CONTROL_WINDOW[0], "hi": CONTROL_WINDOW[1], "top": supply}[name]


def deck(corner: str, sizing: RailSizing = RailSizing()) -> str:
    """Open the loop at the pair's feedback gate: 1 TH closes it for DC, 1 TF feeds the AC source in."""
    start, stop, points = FREQUENCIES
    lines = [
        f"Regulated rail loop gain, {corner}",
        f".lib {library_path()} {corner}",
        ".option rshunt=1e12",
        neg_subcircuit().text(),
        rail_subcircuit(sizing, name="rail_open", feedback="FB").text(),
        converter(),
        f"VDD vdd 0 {SUPPLIES[0]:g}",
        *references(1.2),
        "XRAIL vdd 0 core iref vreg fb rail_open",
        "LOPEN vreg fb 1T",
        "COPEN fb drive 1T",
        "VDRIVE drive 0 dc 0 ac 1",
        *load("vreg"),
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for temperature in TEMPERATURES:
        lines += [f"option temp={temperature}", f"alter VBIAS {BEST_BIAS[(corner, temperature)]:g}"]
        for supply in SUPPLIES:
            for control in CONTROLS:
                name = f"t{temperature}_v{supply:.1f}_{control}.txt"
                lines += [
                    f"alter VDD {supply:g}",
                    f"alter VCTRL {control_level(control, supply):g}",
                    f"ac dec {points} {start:g} {stop:g}",
                    "let loop = -v(vreg) / v(fb)",
                    f"wrdata {name} mag(loop) cph(loop)",
                ]
    lines += ["echo loop.end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def margin(frequency, magnitude, phase):
    """DC gain in dB, the 0 dB crossover and the phase margin in degrees of one loop gain."""
    gain = 20 * np.log10(magnitude)
    if gain[0] <= 0:
        raise OutputError(f"loop gain {gain[0]:.1f} dB at {frequency[0]:g} Hz, so it never crosses 0 dB")
    below = np.flatnonzero(gain <= 0)
    if below.size == 0:
        raise OutputError(f"loop gain still {gain[-1]:.1f} dB at {frequency[-1]:g} Hz, so no crossover was found")
    index = below[0]
    fraction = gain[index - 1] / (gain[index - 1] - gain[index])
    crossover = np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1]))
    degrees = np.degrees(phase[index - 1] + fraction * (phase[index] - phase[index - 1]))

    # refer the phase to its DC value, which a negative loop gain puts at 0
    if abs(np.degrees(phase[0])) > 1:
        raise OutputError(f"loop phase {np.degrees(phase[0]):.1f} deg at {frequency[0]:g} Hz, not 0: the loop is positive")
    return float(gain[0]), float(crossover), float(180 + degrees)


def run_corner(corner: str, root: pathlib.Path, sizing: RailSizing = RailSizing()) -> list[Loop]:
    folder = root / corner
    run_deck(folder, "loop.sp", deck(corner, sizing), "loop.end")
    loops = []
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            for control in CONTROLS:
                name = f"t{temperature}_v{supply:.1f}_{control}.txt"
                table = parse_table(folder / name, None, ["mag(loop)", "cph(loop)"], scale="frequency")
                gain, crossover, phase = margin(table["frequency"], table["mag(loop)"], table["cph(loop)"])
                loops.append(Loop(corner, temperature, supply, control_level(control, supply), gain, crossover,
                                  phase))
    return loops


def least_margin(loops: list[Loop]) -> Loop:
    if not loops:
        raise OutputError("no loops to judge")
    return min(loops, key=lambda loop: loop.margin_deg)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.rail_loop")
    parser.add_argument("--out", default="build/study/rail_loop", type=pathlib.Path)
    arguments = parser.parse_args(argv)

    # run two corners at a time
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            loops = [loop for found in pool.map(lambda corner: run_corner(corner, arguments.out), CORNERS)
                     for loop in found]
    except (RunError, OutputError) as error:
        print(f"rail_loop: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':>6} {'temp':>5} {'vdd':>4} {'vctrl':>5} {'gain':>6} {'crossover':>9} {'margin':>6}")
    print(f"{'':>6} {'C':>5} {'V':>4} {'V':>5} {'dB':>6} {'MHz':>9} {'deg':>6}")
    for loop in loops:
        print(f"{loop.corner:>6} {loop.temperature:>5} {loop.supply:4.1f} {loop.control:5.2f} {loop.gain_db:6.1f} "
              f"{loop.crossover_hz / 1e6:9.3f} {loop.margin_deg:6.1f}")
    worst = least_margin(loops)
    print(f"least phase margin {worst.margin_deg:.1f} deg at {worst.corner}, {worst.temperature} C, "
          f"{worst.supply:.1f} V, V_ctrl {worst.control:.2f} V")
    return 0 if worst.margin_deg >= MARGIN_MIN_DEG else 2


if __name__ == "__main__":
    sys.exit(main())
