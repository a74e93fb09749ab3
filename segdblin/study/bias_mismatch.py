"""Mismatch of the bias's V_bias against the band"""

import argparse
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segdblin.benches.generator import CONTROL_WINDOW, converter, load
from segdblin.blocks.bias import BiasSizing, bias_subcircuit
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import rail_subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, run_deck
from segdblin.study import bias_landing

SEEDS = range(1, 41)
SUPPLY = 3.3
TEMPERATURE = 27
RESULT = re.compile(r"^bias\.result (\S+) (\S+) (\S+)\s*$", re.M)


def deck(seed: int, sizing: BiasSizing = BiasSizing()) -> str:
    """One operating point at tt with the kit's mismatch section and a fixed seed."""
    return "\n".join([
        f"Bias mismatch, seed {seed}",
        f".lib {library_path()} tt_mm",
        f".option rshunt=1e12 seed={seed}",
        bias_subcircuit(sizing).text(),
        rail_subcircuit().text(),
        neg_subcircuit().text(),
        converter(),
        f"VDD vdd 0 {SUPPLY:g}",
        "XBIAS vdd 0 vbias core iref bias",
        "XRAIL vdd 0 core iref vreg rail",
        f"VCTRL vctrl 0 {CONTROL_WINDOW[0]:g}",
        *load("vreg"),
        ".control",
        ONE_THREAD,
        f"option temp={TEMPERATURE}",
        "op",
        'echo "bias.result $&v(vbias) $&v(core) $&v(vreg)"',
        "echo bias.end",
        ".endc",
        ".end",
    ]) + "\n"


def read_result(log: str) -> tuple[float, float, float]:
    found = RESULT.findall(log)
    if len(found) != 1:
        raise OutputError(f"result line printed {len(found)} times, expected once")
    try:
        values = tuple(float(value) for value in found[0])
    except ValueError:
        raise OutputError(f"cannot read result {' '.join(found[0])!r}") from None
    if not all(np.isfinite(values)):
        raise OutputError(f"non-finite result {' '.join(found[0])!r}")
    return values


def spread(samples, band) -> dict[str, float]:
    """Sigma and range of V_bias, VCORE and V_reg in mV, beside the width of the band that V_bias must land in."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != 3:
        raise OutputError("at least 2 samples of (V_bias, VCORE, V_reg) are needed")
    if not np.all(np.isfinite(values)):
        raise OutputError("a sample holds a non-finite value")
    if not band or not np.all(np.isfinite(band)) or band[1] <= band[0]:
        raise OutputError(f"band {band!r} has no width to judge the spread against")
    bias, core, vreg = values.T * 1e3
    return {
        "vbias_mean_v": float(bias.mean() / 1e3),
        "vbias_sigma_mv": float(bias.std(ddof=1)),
        "vbias_range_mv": float(np.ptp(bias)),
        "core_sigma_mv": float(core.std(ddof=1)),
        "vreg_sigma_mv": float(vreg.std(ddof=1)),
        "band_low_v": float(band[0]),
        "band_high_v": float(band[1]),
        "band_width_mv": float((band[1] - band[0]) * 1e3),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.bias_mismatch")
    parser.add_argument("--out", default="build/study/bias_mismatch", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    print(f"{len(SEEDS)} seeds at tt, {TEMPERATURE} C, {SUPPLY:g} V, V_ctrl {CONTROL_WINDOW[0]:g} V", flush=True)

    def one(seed):
        folder = arguments.out / f"seed{seed}"
        return read_result(run_deck(folder, "bias.sp", deck(seed), "bias.end"))

    try:
        # take the band around the nominal bias from the landing study's deck at this point
        nominal = bias_landing.run_corner("tt", arguments.out / "band", temperatures=(TEMPERATURE,),
                                          supplies=(SUPPLY,))[0]
        with ThreadPoolExecutor(max_workers=2) as pool:
            samples = list(pool.map(one, SEEDS))
        figures = spread(samples, nominal.band)
    except (RunError, OutputError) as error:
        print(f"bias_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"nominal V_bias {nominal.bias_v:.4f} V, band {nominal.band[0]:.3f} to {nominal.band[1]:.3f} V", flush=True)
    for name, value in figures.items():
        print(f"  {name} = {value:.4g}", flush=True)
    wider = figures["vbias_range_mv"] > figures["band_width_mv"]
    print(f"bias_mismatch: the spread of V_bias over {len(SEEDS)} seeds is "
          f"{'wider' if wider else 'narrower'} than the band")
    return 2 if wider else 0


if __name__ == "__main__":
    sys.exit(main())
