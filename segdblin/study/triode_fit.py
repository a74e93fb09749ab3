"""Triode fit of theta, alpha and V_TH"""

from __future__ import annotations

import argparse
import dataclasses
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

from segdblin.blocks.neg import NegSizing
from segdblin.devices import Mosfet
from segdblin.modelcard import ModelBin, ModelCardError, read_bin
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, parse_table, run_deck

# published values of the thesis, section 3.3.1
THESIS_THETA = 0.54
THESIS_ALPHA = 0.75

# M1 of the NEG is the device that runs in triode over region I
LENGTH = NegSizing().bias.l
WIDTH = NegSizing().bias.w
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# V_DS stays at or below 1/20 of the overdrive of every fitted point (finding R9)
DRAIN_VOLTS = (0.005, 0.010, 0.015, 0.020, 0.025)
GATE_LOW = 0.80
GATE_HIGH = 3.30
GATE_STEP = 0.05
OVERDRIVE_MIN = 0.5
TEMPERATURE = 27
CORNER = "tt"
END = "triode.end"

# With one V_TH for the device, K V_DS / i_D depends on V_GS alone through three unknowns, so the fit of V_TH
# asks for one value of V_GS more than that
THRESHOLD_FIT_GATES = 4
EVALUATIONS = 200


class FitError(ValueError):
    """A sweep that leaves no fit of theta and alpha, or of theta, alpha and V_TH."""


def gate_points() -> np.ndarray:
    count = int(round((GATE_HIGH - GATE_LOW) / GATE_STEP)) + 1
    return GATE_LOW + GATE_STEP * np.arange(count)


def threshold_vector(device: Mosfet) -> str:
    return f"@m.xm.m{device.kind.model}[vth]"


def columns(device: Mosfet) -> list[str]:
    return ["v(g)", "v(d)", "i(vds)", threshold_vector(device)]


def deck(device: Mosfet) -> str:
    """A dc sweep of V_DS inside V_GS, with the source and body on ground."""
    sign = 1 if device.polarity == "n" else -1
    drain = [sign * each for each in DRAIN_VOLTS]
    step = DRAIN_VOLTS[1] - DRAIN_VOLTS[0]
    lines = [
        f"Triode sweep of {device.device}, W {device.w.microns:g} um, L {device.l.microns:g} um, "
        f"{CORNER}, {TEMPERATURE} C",
        f".lib {library_path()} {CORNER}",
        ".option rshunt=1e12",
        f".temp {TEMPERATURE}",
        device.spice_line("M", "d", "g", "0", "0"),
        "VDS d 0 0",
        "VGS g 0 0",
        "",
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        f"save all {threshold_vector(device)}",
        f"dc VDS {drain[0]:g} {drain[-1]:g} {sign * step:g} VGS {sign * GATE_LOW:g} {sign * GATE_HIGH:g} "
        f"{sign * GATE_STEP:g}",
        f"wrdata sweep.txt {' '.join(columns(device))}",
        f'echo "{END}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Sweep:
    """Magnitudes of V_GS, V_DS, I_D and V_TH at every point of the sweep."""

    gate: np.ndarray
    drain: np.ndarray
    current: np.ndarray
    threshold: np.ndarray

    @property
    def overdrive(self) -> np.ndarray:
        return self.gate - self.threshold


def read_sweep(path: pathlib.Path, device: Mosfet) -> Sweep:
    """Read the table of one sweep and check it against the deck's grid and the device's polarity."""
    names = columns(device)
    gates = gate_points()
    table = parse_table(path, gates.size * len(DRAIN_VOLTS), names)
    sign = 1 if device.polarity == "n" else -1
    gate = sign * table["v(g)"]
    if not np.allclose(gate, np.repeat(gates, len(DRAIN_VOLTS)), atol=1e-6):
        raise OutputError(f"{path}: V_GS sweep does not match the deck")
    if not np.allclose(sign * table["v(d)"], np.tile(DRAIN_VOLTS, gates.size), atol=1e-6):
        raise OutputError(f"{path}: V_DS sweep does not match the deck")

    # the source VDS takes the drain current out of its positive node for an nfet, into it for a pfet
    current = -sign * table["i(vds)"]
    if np.any(current <= 0):
        raise OutputError(f"{path}: drain current of the wrong sign or zero")
    return Sweep(gate, sign * table["v(d)"], current, np.abs(table[names[3]]))


@dataclasses.dataclass(frozen=True)
class Fit:
    theta: float
    alpha: float
    k: float
    threshold_low: float
    threshold_high: float
    threshold_fitted: bool
    points: int
    gate_low: float
    gate_high: float
    overdrive_low: float
    overdrive_high: float
    drain_low: float
    drain_high: float
    worst_error: float
    worst_gate: float
    worst_drain: float
    evaluations: int | None


def kept_points(sweep: Sweep, k: float) -> np.ndarray:
    """The points whose overdrive by ngspice's threshold is at least OVERDRIVE_MIN, for both fits."""
    if not k > 0:
        raise FitError(f"K = {k} A/V2 is not positive")
    for name in ("gate", "drain", "current", "threshold"):
        if not np.all(np.isfinite(getattr(sweep, name))):
            raise FitError(f"the sweep's {name} holds a non-finite value")
    kept = sweep.overdrive >= OVERDRIVE_MIN
    if np.count_nonzero(kept) < 3:
        raise FitError(f"{np.count_nonzero(kept)} points with an overdrive of {OVERDRIVE_MIN} V or more, "
                       f"at least 3 are needed")
    return kept


def summarize(sweep: Sweep, kept: np.ndarray, k: float, theta: float, alpha: float, threshold: np.ndarray,
              fitted: bool, evaluations: int | None) -> Fit:
    """Build the Fit of one set of theta, alpha and V_TH on the kept points."""
    gate, drain, current = sweep.gate[kept], sweep.drain[kept], sweep.current[kept]
    overdrive = gate - threshold

    # find the point furthest from the fitted equation
    with np.errstate(divide="ignore", invalid="ignore"):
        error = alpha * k * overdrive * drain / (1 + theta * overdrive) / current - 1
    if not np.all(np.isfinite(error)):
        raise FitError(f"theta {theta:.4g}, alpha {alpha:.4g} give a non-finite current at a kept point")
    worst = int(np.argmax(np.abs(error)))
    return Fit(theta=theta, alpha=alpha, k=k, threshold_low=float(threshold.min()),
               threshold_high=float(threshold.max()), threshold_fitted=fitted, points=int(gate.size),
               gate_low=float(gate.min()), gate_high=float(gate.max()), overdrive_low=float(overdrive.min()),
               overdrive_high=float(overdrive.max()), drain_low=float(drain.min()), drain_high=float(drain.max()),
               worst_error=float(error[worst]), worst_gate=float(gate[worst]), worst_drain=float(drain[worst]),
               evaluations=evaluations)


def fit(sweep: Sweep, k: float) -> Fit:
    """Fit theta and alpha to the kept points, with K fixed and V_TH from ngspice at each point.

    Equation 3.17 rearranged, K (V_GS - V_TH) V_DS / i_D = 1/alpha + (theta/alpha)(V_GS - V_TH),
    is a straight line in the overdrive, so the fit is linear least squares.
    """
    kept = kept_points(sweep, k)
    overdrive = sweep.overdrive[kept]
    if np.unique(overdrive).size < 2:
        raise FitError("every kept point has the same overdrive")
    ratio = k * overdrive * sweep.drain[kept] / sweep.current[kept]
    slope, intercept = np.polyfit(overdrive, ratio, 1)
    if not intercept > 0:
        raise FitError(f"the fit gives 1/alpha = {intercept:.4g}, which is not positive")
    return summarize(sweep, kept, k, float(slope / intercept), float(1 / intercept), sweep.threshold[kept],
                     fitted=False, evaluations=None)


def fit_threshold(sweep: Sweep, k: float, evaluations: int = EVALUATIONS) -> Fit:
    """Fit theta, alpha and one constant V_TH to the same kept points as fit, with K fixed.

    The residual is that of fit, K (V_GS - V_TH) V_DS / i_D - 1/alpha - (theta/alpha)(V_GS - V_TH),
    with V_TH free, so the two fits differ only in their threshold. The search starts from the mean of
    ngspice's threshold over the kept points and from the straight line at that threshold.
    """
    kept = kept_points(sweep, k)
    gate = sweep.gate[kept]
    gates = np.unique(gate).size
    if gates < THRESHOLD_FIT_GATES:
        raise FitError(f"{gates} values of V_GS among the kept points, at least {THRESHOLD_FIT_GATES} are needed "
                       f"to fit V_TH")
    conductance = k * sweep.drain[kept] / sweep.current[kept]

    def residual(values):
        intercept, slope, threshold = values
        return (gate - threshold) * (conductance - slope) - intercept

    def jacobian(values):
        _, slope, threshold = values
        return np.column_stack([-np.ones(gate.size), threshold - gate, slope - conductance])

    # start from the straight line at the mean reported threshold
    start = float(np.mean(sweep.threshold[kept]))
    slope, intercept = np.polyfit(gate - start, (gate - start) * conductance, 1)
    solution = least_squares(residual, [intercept, slope, start], jac=jacobian, method="trf", max_nfev=evaluations)
    intercept, slope, threshold = (float(each) for each in solution.x)

    # refuse a search that stopped on its count, or a result outside equation 3.17
    if solution.status <= 0:
        raise FitError(f"the fit of theta, alpha and V_TH did not converge within {evaluations} evaluations "
                       f"({solution.message})")
    if not all(np.isfinite([intercept, slope, threshold])):
        raise FitError(f"the fit of theta, alpha and V_TH gives a non-finite value ({solution.x})")
    if not intercept > 0:
        raise FitError(f"the fit with V_TH gives 1/alpha = {intercept:.4g}, which is not positive")
    if not threshold < gate.min():
        raise FitError(f"the fitted V_TH {threshold:.4f} V is not below the lowest kept V_GS {gate.min():.2f} V")
    return summarize(sweep, kept, k, slope / intercept, 1 / intercept, np.full(gate.size, threshold),
                     fitted=True, evaluations=int(solution.nfev))


def card_k(card: ModelBin) -> float:
    """K = u0 eps_ox / t_ox x W_eff / L_eff, with u0 at its length and width terms."""
    return card.k_sized * card.w_eff / card.l_eff


@dataclasses.dataclass(frozen=True)
class Result:
    device: Mosfet
    card: ModelBin
    fit: Fit
    threshold_fit: Fit
    sweep: Sweep


def run(device: Mosfet, folder: pathlib.Path) -> Result:
    """Sweep one device in ngspice, read its bin of the model card, and fit with either threshold."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").unlink(missing_ok=True)
    run_deck(folder, "sweep.sp", deck(device), END)
    sweep = read_sweep(folder / "sweep.txt", device)
    card = read_bin(device.device, device.l, device.w)
    k = card_k(card)
    return Result(device, card, fit(sweep, k), fit_threshold(sweep, k), sweep)


def report_fit(fitted: Fit) -> list[str]:
    if fitted.threshold_fitted:
        threshold = f"V_TH {fitted.threshold_low:.3f} V, one value fitted with theta and alpha"
    else:
        threshold = (f"V_TH {fitted.threshold_low:.4f} to {fitted.threshold_high:.4f} V, "
                     f"from ngspice at each point")
    return [
        f"    theta {fitted.theta:.3f} 1/V   (thesis {THESIS_THETA})",
        f"    alpha {fitted.alpha:.3f}       (thesis {THESIS_ALPHA})",
        f"    {threshold}",
        f"    V_GS {fitted.gate_low:.2f} to {fitted.gate_high:.2f} V, overdrive {fitted.overdrive_low:.3f} to "
        f"{fitted.overdrive_high:.3f} V by this V_TH",
        f"    largest difference of the fitted equation from the sweep {100 * fitted.worst_error:+.2f} % "
        f"at V_GS {fitted.worst_gate:.2f} V, V_DS {fitted.worst_drain * 1e3:.0f} mV",
    ]


def report(result: Result) -> str:
    device, card, fitted = result.device, result.card, result.fit
    return "\n".join([
        f"{device.device}, W {device.w.microns:g} um, L {device.l.microns:g} um, {CORNER}, {TEMPERATURE} C",
        f"  K {fitted.k * 1e6:.1f} uA/V2, fixed before the fit from bin {card.number} of the model card: "
        f"u0 {card.sized('u0'):.5f} m2/Vs with its length and width terms, toxe {card.toxe * 1e9:.2f} nm, "
        f"epsrox {card.epsrox:g}, W_eff {card.w_eff * 1e6:.4f} um, L_eff {card.l_eff * 1e6:.4f} um",
        f"  V_DS {fitted.drain_low * 1e3:.0f} to {fitted.drain_high * 1e3:.0f} mV, {fitted.points} points with at "
        f"least {OVERDRIVE_MIN} V of overdrive by the threshold that ngspice reports (V_DS at most 1/20 of that "
        f"overdrive)",
        "  both fits use these same points",
        "  fit of theta and alpha, V_TH from ngspice at each point",
        *report_fit(fitted),
        f"  fit of theta, alpha and V_TH, one V_TH for the device ({result.threshold_fit.evaluations} evaluations)",
        *report_fit(result.threshold_fit),
    ]) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m segdblin.study.triode_fit")
    parser.add_argument("--out", default="build/study/triode", help="output folder")
    arguments = parser.parse_args(argv)
    if not library_path().is_file():
        print(f"triode_fit: model library {library_path()} not found", file=sys.stderr)
        return 1

    # sweep both devices, one ngspice each, two at a time
    devices = [Mosfet(name, WIDTH, LENGTH) for name in DEVICES]
    root = pathlib.Path(arguments.out)

    for device in devices:
        print(f"triode fit: sweeping {device.device} in {root / device.device}", flush=True)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda device: run(device, root / device.device), devices))
    except (RunError, OutputError, FitError, ModelCardError) as error:
        print(f"triode_fit: {error}", file=sys.stderr)
        return 1

    text = "Triode fit of equation 3.17, K fixed from the model card\n" + "\n".join(map(report, results))
    print(text, flush=True)
    (root / "summary.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
