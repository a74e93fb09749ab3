"""Converter sizing by mismatch"""

import argparse
import dataclasses
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segdblin.benches import negmismatch
from segdblin.benches.generator import BEST_BIAS
from segdblin.blocks.converter import ConverterSizing, converter_subcircuit
from segdblin.blocks.neg import neg_subcircuit
from segdblin.devices import Mosfet
from segdblin.ngspice import OutputError, RunError
from segdblin.study import neg_corners
from segdblin.units import um

SEEDS = range(1, 41)
PARALLEL_RUNS = 4
GAIN_ERROR_MAX_DB = 0.8
CPN_HIGH_MIN_MV = 100.0


def pfet(width, length, fingers):
    return Mosfet("pfet_g5v0d10v5", um(width), um(length), fingers)


def nfet(width, length, fingers):
    return Mosfet("nfet_g5v0d10v5", um(width), um(length), fingers)


@dataclasses.dataclass(frozen=True)
class Attempt:
    name: str
    change: str
    sizing: ConverterSizing


# list the attempts, oldest first; the last is the design
ATTEMPTS = (
    Attempt("c1", "the corner probe's converter, one finger each", ConverterSizing(
        pfet(0.7, 4, 1), pfet(0.7, 4, 1), nfet(1, 2, 1), nfet(1, 2, 1))),
    Attempt("c2", "four fingers each at the same W/L, M6 and M7 at four times the area", ConverterSizing(
        pfet(0.42, 9.6, 4), pfet(0.42, 9.6, 4), nfet(0.5, 4, 4), nfet(0.5, 4, 4))),
    Attempt("c3", "sqrt(K4,5/K6,7) doubled, M4 and M5 at four times the W/L", ConverterSizing(
        pfet(1.4, 8, 4), pfet(1.4, 8, 4), nfet(0.5, 4, 4), nfet(0.5, 4, 4))),
    Attempt("c4", "sqrt(K4,5/K6,7) raised by 1.41, M4 and M5 at twice the W/L", ConverterSizing(
        pfet(0.7, 8, 4), pfet(0.7, 8, 4), nfet(0.5, 4, 4), nfet(0.5, 4, 4))),
    Attempt("c5", "sixteen times the area of c1 at its W/L", ConverterSizing(
        pfet(0.7, 16, 4), pfet(0.7, 16, 4), nfet(1, 8, 4), nfet(1, 8, 4))),
    Attempt("c6", "M4 and M5 at the longest L of their bin, M6 and M7 at 36 times the area of c1", ConverterSizing(
        pfet(0.875, 20, 4), pfet(0.875, 20, 4), nfet(1.5, 12, 4), nfet(1.5, 12, 4))),
)


def area_um2(device: Mosfet) -> float:
    return device.w.microns * device.l.microns * device.fingers


def strength(device: Mosfet) -> float:
    """W/L of a device, its fingers in parallel."""
    return device.w.microns * device.fingers / device.l.microns


def generator(sizing: ConverterSizing) -> str:
    return negmismatch.wrapped(neg_subcircuit().text(), converter_subcircuit(sizing).text())


def run_seeds(attempt: Attempt, root: pathlib.Path, seeds=SEEDS):
    """The nominal run and one run a seed at tt, 27 C, each in its own folder."""
    bias = BEST_BIAS[(negmismatch.CORNER, negmismatch.TEMPERATURE)]
    text = generator(attempt.sizing)

    def one(seed):
        folder = root / attempt.name / ("nominal" if seed is None else f"seed{seed}")
        models = negmismatch.own_models(seed, text)
        return negmismatch.run_bench(folder, models, bias, f"attempt {attempt.name}, seed {seed}")

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(one, [None, *seeds]))
    return results[0], results[1:]


def spread(samples) -> dict[str, float]:
    """Sigma of V_cpn at V_ctrl,hi, and the mean and worst gain-law error over the samples."""
    if len(samples) < 2:
        raise OutputError(f"{len(samples)} samples, at least 2 are needed for a sigma")
    high = np.array([sample.cpn_high_mv for sample in samples])
    error = np.array([sample.gain_error_db for sample in samples])
    share = np.array([sample.yx_gain_error_db for sample in samples])
    if not (np.all(np.isfinite(high)) and np.all(np.isfinite(error)) and np.all(np.isfinite(share))):
        raise OutputError("a sample holds a non-finite figure")
    return {
        "cpn_high_sigma_mv": float(high.std(ddof=1)),
        "gain_error_mean_db": float(error.mean()),
        "gain_error_worst_db": float(error.max()),
        "over_limit": int(np.sum(error > GAIN_ERROR_MAX_DB)),
        "yx_gain_error_worst_db": float(share.max()),
    }


def corner_sizing(attempt: Attempt) -> neg_corners.Sizing:
    """The corner probe's design with this attempt's converter."""
    design = neg_corners.ATTEMPTS[-1]
    fet = neg_corners.Fet.of
    sizing = attempt.sizing
    return dataclasses.replace(design, name=attempt.name, change=attempt.change, m4=fet(sizing.source_x),
                               m5=fet(sizing.source_y), m6=fet(sizing.diode_n), m7=fet(sizing.diode_p))


def describe(attempt: Attempt) -> str:
    sizing = attempt.sizing
    ratio = (strength(sizing.source_x) / strength(sizing.diode_n)) ** 0.5
    return (f"attempt {attempt.name}: {attempt.change}\n"
            f"  M4, M5 {sizing.source_x.w.microns:g}/{sizing.source_x.l.microns:g} x{sizing.source_x.fingers} "
            f"({area_um2(sizing.source_x):.1f} um2), M6, M7 {sizing.diode_n.w.microns:g}/"
            f"{sizing.diode_n.l.microns:g} x{sizing.diode_n.fingers} ({area_um2(sizing.diode_n):.1f} um2), "
            f"sqrt of the W/L ratio {ratio:.3f}")


def study(attempt: Attempt, root: pathlib.Path) -> str:
    nominal, samples = run_seeds(attempt, root / "mismatch")
    figures = spread(samples)
    points = neg_corners.probe(corner_sizing(attempt), root / "corners")
    worst = neg_corners.worst_figures(points)
    tails = [point.tail_v * 1e3 for point in points]
    lines = [
        describe(attempt),
        f"  tt 27 C nominal: V_cpn {nominal.cpn_low_mv:.1f} to {nominal.cpn_high_mv:.1f} mV, "
        f"gain-law error {nominal.gain_error_db:.3f} dB",
        f"  {len(samples)} seeds: sigma of V_cpn at V_ctrl,hi {figures['cpn_high_sigma_mv']:.2f} mV, "
        f"gain-law error {figures['gain_error_mean_db']:.3f} dB mean, {figures['gain_error_worst_db']:.3f} dB worst, "
        f"{figures['over_limit']} over {GAIN_ERROR_MAX_DB:g} dB, {figures['yx_gain_error_worst_db']:.3f} dB worst from V_yx alone",
        f"  15 corner points at the best V_bias: V_cpn error at most {worst['error_db']:.3f} dB, span at least "
        f"{worst['span_db']:.2f} dB, {worst['missed_points']} missed, V_cpn at V_ctrl,hi at least "
        f"{worst['cpn_high_mv']:.1f} mV, tail B overdrive at V_ctrl,lo {min(tails):.0f} to {max(tails):.0f} mV",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.converter_mismatch")
    parser.add_argument("--attempt", action="append", help="run only this attempt (repeatable)")
    parser.add_argument("--out", default="build/study/converter_mismatch", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    known = {attempt.name: attempt for attempt in ATTEMPTS}
    names = arguments.attempt or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"converter_mismatch: unknown attempt {', '.join(unknown)}", file=sys.stderr)
        return 1

    print(f"{len(SEEDS)} seeds at tt, {negmismatch.TEMPERATURE} C, {negmismatch.SUPPLY:g} V on the corner probe's "
          f"rail follower, ideal V_bias", flush=True)
    texts = []
    for name in names:
        try:
            text = study(known[name], arguments.out)
        except (RunError, OutputError) as error:
            print(f"converter_mismatch: {error}", file=sys.stderr)
            return 1
        print(text, flush=True)
        texts.append(text)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "summary.txt").write_text("\n".join(texts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
