"""dblin_vga gain bench"""

from __future__ import annotations

import argparse
import pathlib
import sys

from ..ngspice import OutputError, RunError, library_path, read_figures, run_kept

BENCH = pathlib.Path(__file__).resolve().parents[2] / "benches/gain.sp"
LIBRARY = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
INCLUDE = ".include build/spice/dblin_vga.spice"
PARAMETERS = ".param vdd=3.3 cload=0.5p"
FIGURES = ("span_db", "error_db", "bw_mhz", "cm_shift_mv", "idd_ma", "error_within_1p5db", "slope_db_per_v",
           "gain_lo_db", "gain_hi_db", "margin_mv", "cell1_added_db", "cell2_added_db")
LOAD = "0.5p"


def replacements(netlist: pathlib.Path, corner: str, temperature: float, supply: float,
                 load: str = LOAD) -> dict[str, str]:
    """The deck's library, netlist and parameter lines, swapped for those of one corner and netlist."""
    return {
        LIBRARY: f".lib {library_path()} {corner}",
        INCLUDE: f".include {netlist}",
        PARAMETERS: f".temp {temperature:g}\n.param vdd={supply:g} cload={load}",
    }


def run(folder: pathlib.Path, netlist: pathlib.Path, corner: str = "tt", temperature: float = 27,
        supply: float = 3.3, load: str = LOAD) -> str:
    """Run benches/gain.sp from folder on the given netlist of dblin_vga, and return its log."""
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise RunError(f"{netlist}: no such netlist")
    return run_kept(BENCH, folder, replacements(netlist, corner, temperature, supply, load), FIGURES[-1])


def figures(log: str) -> dict[str, float]:
    return read_figures(log, list(FIGURES))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.benches.gain")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default=27, type=float)
    parser.add_argument("--vdd", default=3.3, type=float)
    parser.add_argument("--netlist", default="build/spice/dblin_vga.spice", type=pathlib.Path)
    parser.add_argument("--out", default="build/bench/gain", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    print(f"gain bench: {BENCH.name} on {arguments.netlist} at {arguments.corner}, {arguments.temp:g} C, "
          f"{arguments.vdd:g} V in {arguments.out}", flush=True)
    try:
        result = figures(run(arguments.out, arguments.netlist, arguments.corner, arguments.temp, arguments.vdd))
    except (RunError, OutputError) as error:
        print(f"gain bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
