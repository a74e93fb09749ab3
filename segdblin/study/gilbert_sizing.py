"""Sizing attempts of the Gilbert cells"""

import argparse
import dataclasses
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from segdblin.benches import gain
from segdblin.blocks.dblin_vga import FIRST_CELL, VgaSizing, vga_netlist
from segdblin.blocks.gilbert import GilbertSizing
from segdblin.devices import Mosfet
from segdblin.layout.pair import Quad
from segdblin.layout.stack import TriodeStack
from segdblin.ngspice import OutputError, RunError
from segdblin.units import um

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3, 3.6)
ERROR_MAX_DB = 1.0
ADDED_MAX_DB = 0.1


def quad(width: float) -> Quad:
    return Quad(Mosfet("nfet_g5v0d10v5", um(width), um(0.5), 10))


def attempts() -> dict[str, tuple[str, VgaSizing]]:
    """Each attempt's change and sizes; g4 is the design."""
    first_g1 = dataclasses.replace(FIRST_CELL, quad=quad(2), resistor=GilbertSizing().resistor)
    second_g1 = dataclasses.replace(GilbertSizing(), quad=quad(2))
    g1 = VgaSizing(first=first_g1, second=second_g1)
    return {
        "g1": ("inputs 10 fingers of 2/0.5 um, both stacks 2 of 16/2 um", g1),
        "g2": ("inputs 10 fingers of 1/0.5 um",
               dataclasses.replace(g1, first=dataclasses.replace(first_g1, quad=quad(1)),
                                   second=dataclasses.replace(second_g1, quad=quad(1)))),
        "g3": ("inputs 10 fingers of 0.6/0.5 um",
               dataclasses.replace(g1, first=dataclasses.replace(first_g1, quad=quad(0.6)),
                                   second=dataclasses.replace(second_g1, quad=quad(0.6)))),
        "g4": ("g3 with cell 1's stack 2 of 5/2 um", VgaSizing()),
    }


def run_point(folder: pathlib.Path, netlist: pathlib.Path, point) -> dict[str, float]:
    corner, temperature, supply = point
    here = folder / f"{corner}_{temperature}_{supply:g}"
    return gain.figures(gain.run(here, netlist, corner, temperature, supply))


def summary(name: str, change: str, results: dict) -> str:
    """One line of the attempt's worst figures, and where they occur."""
    def worst(figure, pick):
        point, value = pick(((point, figures[figure]) for point, figures in results.items()), key=lambda item: item[1])
        return f"{value:.3f} ({' '.join(str(part) for part in point)})"
    missed = sum(1 for figures in results.values() if figures["error_db"] > ERROR_MAX_DB)
    added = max(max(figures["cell1_added_db"], figures["cell2_added_db"]) for figures in results.values())
    return (f"{name}: {change}\n"
            f"  error {worst('error_db', max)} dB, over {ERROR_MAX_DB:g} dB at {missed} of {len(results)} points\n"
            f"  span {worst('span_db', min)} dB, bandwidth {worst('bw_mhz', min)} MHz, margin {worst('margin_mv', min)} mV\n"
            f"  gain at V_ctrl,lo {worst('gain_lo_db', min)} to {worst('gain_lo_db', max)} dB\n"
            f"  largest added error of a cell {added:.3f} dB (budget {ADDED_MAX_DB:g} dB)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m segdblin.study.gilbert_sizing")
    parser.add_argument("--out", default="build/study/gilbert_sizing", type=pathlib.Path)
    parser.add_argument("--jobs", default=4, type=int, help="runs at a time, one core each")
    parser.add_argument("--only", nargs="*", help="only these attempts")
    arguments = parser.parse_args(argv)
    points = [(corner, temperature, supply) for corner in CORNERS for temperature in TEMPERATURES
              for supply in SUPPLIES]
    for name, (change, sizing) in attempts().items():
        if arguments.only and name not in arguments.only:
            continue
        folder = arguments.out / name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "dblin_vga.spice"
        netlist.write_text(vga_netlist(sizing))
        print(f"gilbert sizing: {name}, {len(points)} points in {folder}", flush=True)
        try:
            with ThreadPoolExecutor(arguments.jobs) as pool:
                found = list(pool.map(lambda point: run_point(folder, netlist, point), points))
        except (RunError, OutputError) as error:
            print(f"gilbert sizing: {name}: {error}", file=sys.stderr)
            return 1
        print(summary(name, change, dict(zip(points, found))), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
