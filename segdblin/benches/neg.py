"""NEG schematic bench"""

from __future__ import annotations

import argparse
import pathlib
import sys

from ..ngspice import OutputError, RunError, read_figures, run_kept

BENCH = pathlib.Path(__file__).resolve().parents[2] / "benches/neg.sp"
INCLUDE = ".include build/spice/neg.spice"
FIGURES = ("span_db", "error_db", "slope_db_per_v")


def run(folder: pathlib.Path, netlist: pathlib.Path) -> str:
    """Run benches/neg.sp from folder on the given netlist of neg, and return its log."""
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise RunError(f"{netlist}: no such netlist")
    return run_kept(BENCH, folder, {INCLUDE: f".include {netlist}"}, FIGURES[-1])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.benches.neg")
    parser.add_argument("--netlist", default="build/spice/neg.spice", type=pathlib.Path)
    parser.add_argument("--out", default="build/bench/neg", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    print(f"neg bench: {BENCH.name} on {arguments.netlist} in {arguments.out}", flush=True)
    try:
        figures = read_figures(run(arguments.out, arguments.netlist), list(FIGURES))
    except (RunError, OutputError) as error:
        print(f"neg bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
