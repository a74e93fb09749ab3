"""Dual-Taylor x ranges"""

from __future__ import annotations

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np

from segdblin import build, measure
from segdblin.benches import neg
from segdblin.ngspice import OutputError, RunError, library_path, read_figures, read_printed

NEPER_DB = 20 / math.log(10)

# the coefficients A to F of G_1(x) and G_2(x), thesis Table III
TABLE_III = {
    "G1": (1.8, -1.15, -1.0, 0.64, -0.22, -0.37),
    "G2": (-1.95, -2.74, 1.0, 8.73, 10.2, 7.6),
}

# samples of the composite curve
TABLE_STEP = 0.0005
TABLE_REACH = 3.0

# ideal slopes searched, as fractions of a base slope
SLOPE_LOW = 0.5
SLOPE_HIGH = 1.5
SLOPE_COUNT = 1001



@dataclasses.dataclass(frozen=True)
class Limit:
    """An error limit against the ideal exponential, relative (5.5 % is 0.055) or in dB."""

    name: str
    value: float
    in_db: bool

    def error(self, log_ratio):
        """Error of a curve whose ratio to the ideal is exp(log_ratio), in the limit's own unit."""
        log_ratio = np.asarray(log_ratio, dtype=float)
        return NEPER_DB * log_ratio if self.in_db else np.expm1(log_ratio)

    def log_bounds(self) -> tuple[float, float]:
        """The least and greatest log ratio to the ideal that the limit allows."""
        if self.in_db:
            return -self.value / NEPER_DB, self.value / NEPER_DB
        return math.log1p(-self.value), math.log1p(self.value)


FIVE_AND_A_HALF_PERCENT = Limit("5.5 %", 0.055, False)
ONE_DB = Limit("1 dB", 1.0, True)
LIMITS = (FIVE_AND_A_HALF_PERCENT, ONE_DB)


@dataclasses.dataclass(frozen=True)
class Published:
    shift1: float
    lift1_db: float
    shift2: float
    lift2_db: float
    low: float
    high: float
    width: float


# shifts, lifts and x ranges of the thesis, section 4.2.2
PUBLISHED = {
    FIVE_AND_A_HALF_PERCENT.name: Published(0.42, 4.117, 0.44, 4.328, -1.15, 1.12, 2.27),
    ONE_DB.name: Published(0.72, 7.257, 0.67, 6.807, -1.85, 1.67, 3.53),
}


def piece(coefficients, x):
    """A + B x + C sqrt(D + E x + F x^2), NaN where the root is negative."""
    a, b, c, d, e, f = coefficients
    x = np.asarray(x, dtype=float)
    root = d + e * x + f * x * x
    with np.errstate(invalid="ignore"):
        return np.where(root >= 0, a + b * x + c * np.sqrt(np.where(root >= 0, root, 0)), np.nan)


def lifts_db(shift1: float, shift2: float) -> tuple[float, float]:
    """The vertical moves that bring G_1(x + shift1) and G_2(x - shift2) back to 0 dB at x = 0."""
    return (-20 * math.log10(float(piece(TABLE_III["G1"], shift1))),
            20 * math.log10(float(piece(TABLE_III["G2"], -shift2))))


def composite(x, shift1: float, shift2: float):
    """G_1s for x below 0 (region I) and G_2s from 0 up (region II), both 1 at x = 0."""
    x = np.asarray(x, dtype=float)
    concave = piece(TABLE_III["G1"], x + shift1) / piece(TABLE_III["G1"], shift1)
    convex = piece(TABLE_III["G2"], x - shift2) / piece(TABLE_III["G2"], -shift2)
    return np.where(x < 0, concave, convex)


def composite_curve(shift1: float, shift2: float) -> tuple[np.ndarray, np.ndarray, int]:
    """Samples of the composite over the stretch around x = 0 where it is defined and positive."""
    count = int(round(TABLE_REACH / TABLE_STEP))
    x = TABLE_STEP * np.arange(-count, count + 1)
    y = composite(x, shift1, shift2)
    usable = np.isfinite(y) & (y > 0)
    centre = count
    low, high = centre, centre
    while low > 0 and usable[low - 1]:
        low -= 1
    while high < x.size - 1 and usable[high + 1]:
        high += 1
    return x[low:high + 1], y[low:high + 1], centre - low


@dataclasses.dataclass(frozen=True)
class Range:
    """The stretch around a reference point where a curve stays within a limit of an ideal exponential.

    The ideal is y(reference) exp(-slope (x - reference)). low and high are in the curve's own x, and
    span is slope (high - low), the range of the ideal's exponent.
    """

    limit: Limit
    slope: float
    reference: float
    low: float
    high: float
    low_is_end: bool
    high_is_end: bool
    worst_error: float
    worst_x: float

    @property
    def span(self) -> float:
        return self.slope * (self.high - self.low)

    @property
    def span_db(self) -> float:
        return NEPER_DB * self.span


def _checked(x, y) -> tuple[np.ndarray, np.ndarray]:
    x, y = measure.checked(x, y)
    if not np.all(np.diff(x) > 0):
        raise ValueError("x is not strictly increasing")
    return x, y


def _edges(x, error, limit, inside, outside):
    """Where each row's error crosses the limit between its inside and outside samples, by linear interpolation."""
    fraction = (np.copysign(limit, error[1]) - error[0]) / (error[1] - error[0])
    return x[inside] + fraction * (x[outside] - x[inside])


def x_range(x, y, reference: int, slopes, limit: Limit) -> Range:
    """The widest range around sample reference over the ideal slopes given; the first one on a tie."""
    x, y = _checked(x, y)
    slopes = np.atleast_1d(np.asarray(slopes, dtype=float))
    if slopes.ndim != 1 or slopes.size == 0 or not np.all(np.isfinite(slopes)) or np.any(slopes <= 0):
        raise ValueError("slopes must be a list of positive numbers")
    if not 0 <= reference < x.size:
        raise ValueError(f"reference {reference} is not a sample of the {x.size} given")
    if not 0 < limit.value < (math.inf if limit.in_db else 1):
        raise ValueError(f"limit {limit.name}: {limit.value} is out of range")

    # log ratio of every sample to every ideal
    level = np.log(y)
    ratio = (level - level[reference]) + np.outer(slopes, x - x[reference])
    least, greatest = limit.log_bounds()
    inside = (ratio >= least) & (ratio <= greatest)
    rows = np.arange(slopes.size)

    # rows that reach the end of the samples get no crossing, so their division is not looked at
    def crossing(inner, outer):
        error = limit.error(np.stack([ratio[rows, inner], ratio[rows, outer]]))
        with np.errstate(divide="ignore", invalid="ignore"):
            return _edges(x, error, limit.value, inner, outer)

    # walk out from the reference to the first sample past the limit on each side
    right, left = inside[:, reference:], inside[:, reference::-1]
    high_end, low_end = right.all(axis=1), left.all(axis=1)
    high_out = np.where(high_end, x.size - 1, reference + np.argmin(right, axis=1))
    low_out = np.where(low_end, 0, reference - np.argmin(left, axis=1))
    high = np.where(high_end, x[-1], crossing(np.maximum(high_out - 1, 0), high_out))
    low = np.where(low_end, x[0], crossing(np.minimum(low_out + 1, x.size - 1), low_out))

    # keep the widest, and find its largest error inside
    best = int(np.argmax(slopes * (high - low)))
    first = 0 if low_end[best] else int(low_out[best]) + 1
    last = x.size - 1 if high_end[best] else int(high_out[best]) - 1
    error = limit.error(ratio[best, first:last + 1])
    worst = int(np.argmax(np.abs(error)))
    return Range(limit, float(slopes[best]), float(x[reference]), float(low[best]), float(high[best]),
                 bool(low_end[best]), bool(high_end[best]), float(error[worst]), float(x[first + worst]))


def widest(ranges: list[Range]) -> Range:
    """The range with the largest span; the first one on a tie."""
    if not ranges:
        raise ValueError("no ranges to choose from")
    return max(ranges, key=lambda each: each.span)


def slope_grid(base: float) -> np.ndarray:
    return base * np.linspace(SLOPE_LOW, SLOPE_HIGH, SLOPE_COUNT)


def composite_range(shift1: float, shift2: float, limit: Limit) -> Range:
    """The widest range of the composite about x = 0, over ideal slopes around 1."""
    x, y, centre = composite_curve(shift1, shift2)
    return x_range(x, y, centre, slope_grid(1.0), limit)


def curve_range(control, value, limit: Limit) -> Range:
    """The widest range of a falling curve over every sample as the reference and slopes around its fitted one."""
    control, value = _checked(control, value)
    base = -measure.slope_db_per_v(control, value) / NEPER_DB
    if not base > 0:
        raise ValueError(f"the curve does not fall (fitted slope {-base * NEPER_DB:.3g} dB/V)")
    slopes = slope_grid(base)
    return widest([x_range(control, value, reference, slopes, limit) for reference in range(control.size)])


def neg_curve(folder: pathlib.Path) -> tuple[np.ndarray, np.ndarray, dict[str, float]]:
    """V_yx against V_ctrl from the first table of benches/neg.sp, run on a freshly built neg, and its figures."""
    folder = folder.resolve()
    if build.main(["--out", str(folder), "neg"]) != 0:
        raise OutputError("the build of neg failed")
    output = neg.run(folder, folder / "spice/neg.spice")
    figures = read_figures(output, list(neg.FIGURES))
    table = read_printed(output, ["v(vx)", "v(vy)", "vyx"])
    return table["v-sweep"], table["vyx"], figures


def format_range(found: Range, volts: bool = False) -> str:
    ends = [side for side, reached in (("low", found.low_is_end), ("high", found.high_is_end)) if reached]
    notes = f", reaches the {' and '.join(ends)} end of the samples" if ends else ""
    if volts:
        ideal = f"ideal falling {found.slope * NEPER_DB:.2f} dB/V through {found.reference:.3f} V"
    else:
        ideal = f"ideal exp(-{found.slope:.4g} x)"
    return (f"{found.low:.3f} to {found.high:.3f}{' V' if volts else ''}, x range {found.span:.3f} "
            f"({found.span_db:.1f} dB), {ideal}, largest error inside {format_error(found)}{notes}")


def format_error(found: Range) -> str:
    if found.limit.in_db:
        return f"{found.worst_error:+.3f} dB at {found.worst_x:.3f}"
    return f"{100 * found.worst_error:+.2f} % at {found.worst_x:.3f}"


def thesis_report() -> str:
    lines = ["Table III composite, G_1s(x) = G_1(x + dX_1) / G_1(dX_1) below 0, "
             "G_2s(x) = G_2(x - dX_2) / G_2(-dX_2) from 0 up"]
    for limit in LIMITS:
        published = PUBLISHED[limit.name]
        lift1, lift2 = lifts_db(published.shift1, published.shift2)
        found = composite_range(published.shift1, published.shift2, limit)
        lines += [
            f"  {limit.name}: dX_1 {published.shift1}, dY_1 {lift1:.3f} dB (thesis {published.lift1_db}), "
            f"dX_2 {published.shift2}, dY_2 {lift2:.3f} dB (thesis {published.lift2_db})",
            f"    x {format_range(found)}",
            f"    thesis x {published.low} to {published.high}, x range {published.width}",
        ]
    return "\n".join(lines) + "\n"


def neg_report(control, vyx, figures) -> str:
    lines = [f"NEG of benches/neg.sp (tt, 27 C, rail 2.380 V, V_bias 1.24 V), V_yx from {control[0]:.3f} to "
             f"{control[-1]:.3f} V in {len(control)} points, every point tried as the reference"]
    for limit in LIMITS:
        found = curve_range(control, vyx, limit)
        lines += [f"  {limit.name}: V_ctrl {format_range(found, volts=True)}"]
    lines.append(f"  the bench's control window, 1.38 to 2.23 V, spans {figures['span_db']:.2f} dB of V_yx with "
                 f"{figures['error_db']:.3f} dB of error against its least-squares line")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m segdblin.study.dual_taylor")
    parser.add_argument("--out", default="build/study/dual_taylor", help="output folder")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.out)
    root.mkdir(parents=True, exist_ok=True)

    print("dual Taylor: ranges of the thesis's Table III", flush=True)
    text = thesis_report()
    print(text, flush=True)

    print(f"dual Taylor: running benches/neg.sp in {root}", flush=True)
    if not library_path().is_file():
        print(f"dual_taylor: model library {library_path()} not found", file=sys.stderr)
        return 1
    try:
        neg_text = neg_report(*neg_curve(root))
    except (RunError, OutputError, ValueError) as error:
        print(f"dual_taylor: {error}", file=sys.stderr)
        return 1
    print(neg_text, flush=True)
    (root / "summary.txt").write_text(text + "\n" + neg_text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
