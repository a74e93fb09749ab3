"""Mismatch of the regulated rail"""

import argparse
import dataclasses
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segdblin import measure
from segdblin.benches.generator import BEST_BIAS, CONTROL_WINDOW, converter, load, references
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import RailSizing, rail_subcircuit
from segdblin.devices import Mosfet
from segdblin.layout.mirror import Mirror
from segdblin.layout.pair import DiffPair
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, run_deck
from segdblin.study import neg_corners
from segdblin.units import um

SEEDS = range(1, 41)
CORE_SHIFTS = (-0.02, -0.01, 0.0, 0.01, 0.02)
SUPPLY = 3.3
TEMPERATURE = 27
RESULT = re.compile(r"^rail\.result (\S+) (\S+) (\S+)\s*$", re.M)


@dataclasses.dataclass(frozen=True)
class Attempt:
    name: str
    change: str
    sizing: RailSizing


# list the sizing attempts, oldest first, with the design last; m1 and m2 ran on the earlier rail with CC from
# GP to VREG (doc/rail.rst), which the library no longer draws
ATTEMPTS = (
    Attempt("m3", "replica and pair of m2 in the folded-cascode rail, 3 uA tail, NMOS mirror of 4 x 1/2 um a side",
            dataclasses.replace(RailSizing(), reference=Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(4), 2), (1, 2, 1, 1)),
                                load=DiffPair(Mosfet("nfet_g5v0d10v5", um(1), um(2), 4)))),
    Attempt("m4", "6 uA tail, NMOS mirror of 4 x 2/4 um a side", RailSizing()),
)


def deck(attempt: Attempt, seed: int | None) -> str:
    """One operating point at tt, with the kit's mismatch section and a fixed seed unless seed is None."""
    section = "tt" if seed is None else "tt_mm"
    seeding = "" if seed is None else f" seed={seed}"
    return "\n".join([
        f"Regulated rail mismatch, attempt {attempt.name}, seed {seed}",
        f".lib {library_path()} {section}",
        f".option rshunt=1e12{seeding}",
        neg_subcircuit().text(),
        rail_subcircuit(attempt.sizing).text(),
        converter(),
        f"VDD vdd 0 {SUPPLY:g}",
        *references(BEST_BIAS[("tt", TEMPERATURE)]),
        "XRAIL vdd 0 core iref vreg rail",
        *load("vreg"),
        ".control",
        ONE_THREAD,
        f"option temp={TEMPERATURE}",
        "op",
        'echo "rail.result $&v(vreg) $&v(xrail.rep) $&i(vdd)"',
        "echo rail.end",
        ".endc",
        ".end",
    ]) + "\n"


def read_result(log: str) -> tuple[float, float, float]:
    found = RESULT.findall(log)
    if len(found) != 1:
        raise OutputError(f"result line printed {len(found)} times, expected once")
    try:
        return tuple(float(value) for value in found[0])
    except ValueError:
        raise OutputError(f"cannot read result {' '.join(found[0])!r}") from None


def run_attempt(attempt: Attempt, root: pathlib.Path) -> dict[str, float]:
    def one(seed):
        folder = root / attempt.name / ("nominal" if seed is None else f"seed{seed}")
        return read_result(run_deck(folder, "rail.sp", deck(attempt, seed), "rail.end"))

    nominal = one(None)
    with ThreadPoolExecutor(max_workers=2) as pool:
        samples = list(pool.map(one, SEEDS))
    return spread(nominal, samples)


def spread(nominal, samples) -> dict[str, float]:
    """Mean and sigma of V_reg and of the amplifier's offset, in mV, and the worst V_reg shift."""
    if len(samples) < 2:
        raise OutputError(f"{len(samples)} samples, at least 2 are needed")
    values = np.asarray(samples, dtype=float)
    if values.ndim != 2 or values.shape[1] != 3 or not np.all(np.isfinite(values)):
        raise OutputError("samples must be finite (V_reg, V_rep, I_dd) rows")
    vreg, rep, supply = values.T
    offset = vreg - rep
    shift = vreg - nominal[0]
    return {
        "vreg_nominal_v": float(nominal[0]),
        "supply_ua": float(-nominal[2] * 1e6),
        "vreg_sigma_mv": float(vreg.std(ddof=1) * 1e3),
        "vreg_worst_mv": float(shift[np.argmax(np.abs(shift))] * 1e3),
        "offset_mean_mv": float(offset.mean() * 1e3),
        "offset_sigma_mv": float(offset.std(ddof=1) * 1e3),
    }


def core_cost(root: pathlib.Path, shifts=CORE_SHIFTS) -> list[tuple[float, float, float]]:
    """V_cpn error at the tt, 27 C best V_bias and the best V_bias itself, with the rail moved by each shift.

    The probe's ideal follower carries the shift through its core voltage.
    """
    bias = BEST_BIAS[("tt", TEMPERATURE)]
    design = neg_corners.ATTEMPTS[-1]
    results = []
    for shift in shifts:
        sizing = dataclasses.replace(design, core=design.core + shift, name=f"shift{shift * 1e3:+.0f}mV")
        tables, _ = neg_corners.run_corner(sizing, "tt", root / "cost" / sizing.name, (TEMPERATURE,))
        table = tables[TEMPERATURE]
        control, levels = sizing.control_points(), sizing.bias_points()
        cpn = (table["v(vcn)"] - table["v(vcp)"]).reshape(levels.size, control.size)
        index = int(np.argmin(np.abs(levels - bias)))
        best = neg_corners.evaluate(table, sizing, "tt", TEMPERATURE)
        results.append((shift, measure.error_db(control, cpn[index]), best.bias))
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.rail_mismatch")
    parser.add_argument("--out", default="build/study/rail_mismatch", type=pathlib.Path)
    parser.add_argument("--cost", action="store_true",
                        help="also run the probe with the rail moved, to price a shift of V_reg in dB")
    arguments = parser.parse_args(argv)
    print(f"{len(SEEDS)} seeds at tt, {TEMPERATURE} C, {SUPPLY:g} V, V_ctrl {CONTROL_WINDOW[0]:g} V", flush=True)
    for attempt in ATTEMPTS:
        try:
            figures = run_attempt(attempt, arguments.out)
        except (RunError, OutputError) as error:
            print(f"rail_mismatch: {error}", file=sys.stderr)
            return 1
        print(f"attempt {attempt.name}: {attempt.change}", flush=True)
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}", flush=True)
    if arguments.cost:
        try:
            results = core_cost(arguments.out)
        except (RunError, OutputError) as error:
            print(f"rail_mismatch: {error}", file=sys.stderr)
            return 1
        print(f"V_cpn error at tt, {TEMPERATURE} C and V_bias {BEST_BIAS[('tt', TEMPERATURE)]:g} V with V_reg moved")
        for shift, error, best in results:
            print(f"  shift {shift * 1e3:+.0f} mV: error {error:.3f} dB, best V_bias {best:.2f} V", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
