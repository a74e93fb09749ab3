"""Supply rejection attempts of the regulated rail"""

import argparse
import dataclasses
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from segdblin.benches import rail as railbench
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import RailSizing, rail_subcircuit
from segdblin.devices import Mosfet
from segdblin.layout.mirror import Mirror
from segdblin.layout.pair import DiffPair
from segdblin.ngspice import OutputError, RunError, library_path
from segdblin.study import rail_loop
from segdblin.units import um

POINTS = (
    railbench.Run("sf", -40, 3.0), railbench.Run("tt", 125, 3.0), railbench.Run("ss", 125, 3.6),
    railbench.Run("ff", -40, 3.6), railbench.Run("fs", 125, 3.0), railbench.Run("sf", 125, 3.6),
)


@dataclasses.dataclass(frozen=True)
class WithoutGate(RailSizing):
    """The rail without CG and CN, as the first two attempts had it."""

    def parts(self):
        return [part for part in super().parts() if part.prefix not in ("CG", "CN")]


@dataclasses.dataclass(frozen=True)
class WithoutCascodeDecoupling(RailSizing):
    """The rail without CN, as the third attempt had it."""

    def parts(self):
        return [part for part in super().parts() if part.prefix != "CN"]


@dataclasses.dataclass(frozen=True)
class Attempt:
    name: str
    change: str
    sizing: RailSizing


# the tail and the NMOS mirror of the attempts before the mismatch study's m4
EARLIER = {"reference": Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(4), 2), (1, 2, 1, 1)),
           "load": DiffPair(Mosfet("nfet_g5v0d10v5", um(1), um(2), 4))}

ATTEMPTS = (
    Attempt("r2", "folded cascode, CC from VREG into the NMOS cascode's source, fold nodes at 9 uA, no CG",
            WithoutGate(**{**EARLIER, "source": Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(4), 2), (1, 4, 6, 6, 1)),
                           "load": DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(4), 4))})),
    Attempt("r3", "fold nodes at 12 uA and a smaller NMOS mirror, so the cascode's source is faster, no CG",
            WithoutGate(**EARLIER)),
    Attempt("r4", "CG of 20 x 20 um from the pass gate to VDD", WithoutCascodeDecoupling(**EARLIER)),
    Attempt("r5", "CN of two 20 x 20 um units from VCN to VSS", RailSizing(**EARLIER)),
    Attempt("r6", "a 6 uA tail and an NMOS mirror of 4 x 2/4 um a side, from the mismatch study", RailSizing()),
)


def run_point(attempt: Attempt, run: railbench.Run, root: pathlib.Path) -> railbench.Figures:
    models = [f".lib {library_path()} {run.corner}", ".option rshunt=1e12", neg_subcircuit().text(),
              rail_subcircuit(attempt.sizing).text()]
    folder = root / attempt.name / f"{run.corner}_{run.temperature}_{run.supply:.1f}"
    return railbench.run_bench(run, folder, models, ("step", "ac"))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.rail_rejection")
    parser.add_argument("--out", default="build/study/rail_rejection", type=pathlib.Path)
    parser.add_argument("--jobs", default=2, type=int)
    arguments = parser.parse_args(argv)
    jobs = [(attempt, run) for attempt in ATTEMPTS for run in POINTS]
    corners = [(attempt, corner) for attempt in ATTEMPTS for corner in rail_loop.CORNERS]
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda job: run_point(*job, arguments.out), jobs))
            loops = list(pool.map(lambda job: rail_loop.run_corner(job[1], arguments.out / job[0].name / "loop",
                                                                   job[0].sizing), corners))
    except (RunError, OutputError, ValueError) as error:
        print(f"rail_rejection: {error}", file=sys.stderr)
        return 1

    print(f"{'attempt':>7} {'corner':>6} {'temp':>5} {'vdd':>4} {'overshoot':>9} {'excursion':>9} {'rejection':>9}")
    print(f"{'':>7} {'':>6} {'C':>5} {'V':>4} {'%':>9} {'mV':>9} {'dB':>9}")
    for (attempt, run), result in zip(jobs, results):
        print(f"{attempt.name:>7} {run.corner:>6} {run.temperature:>5} {run.supply:4.1f} {result.overshoot_pct:9.2f} "
              f"{result.excursion_mv:9.2f} {result.rejection_db:9.2f}")
    for attempt in ATTEMPTS:
        found = [result for (tried, _), result in zip(jobs, results) if tried is attempt]
        margin = rail_loop.least_margin([loop for (tried, _), found_loops in zip(corners, loops) if tried is attempt
                                         for loop in found_loops])
        print(f"{attempt.name}: {attempt.change}; worst overshoot {max(r.overshoot_pct for r in found):.1f} %, "
              f"excursion {max(r.excursion_mv for r in found):.2f} mV, rejection {max(r.rejection_db for r in found):.1f} dB, "
              f"least margin at the pair's gate {margin.margin_deg:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
