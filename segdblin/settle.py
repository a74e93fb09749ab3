"""Supply and step figures"""

import numpy as np

PEAK_SHARE = 0.1


def _checked(axis, value, name, least=2):
    """Return axis and value as float arrays, or refuse a garbled record."""
    axis = np.asarray(axis, dtype=float)
    value = np.asarray(value, dtype=float)

    # refuse what is not a record
    if axis.ndim != 1 or value.ndim != 1:
        raise ValueError(f"{name} and value must be one-dimensional")
    if axis.size != value.size:
        raise ValueError(f"unequal lengths: {axis.size} {name} points, {value.size} values")
    if axis.size < least:
        raise ValueError(f"{axis.size} points, at least {least} are needed")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} axis holds a non-finite value")
    if not np.all(np.isfinite(value)):
        raise ValueError("value holds a non-finite value")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"{name} axis is not strictly increasing")
    return axis, value


def _number(number, name):
    number = float(number)
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _inside(axis, point, name):
    point = _number(point, name)
    if not axis[0] <= point <= axis[-1]:
        raise ValueError(f"{name} {point:g} is outside the axis {axis[0]:g} to {axis[-1]:g}")
    return point


def _from_start(time, value, start):
    """Return the samples at or after start."""
    start = _inside(time, start, "start")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"fewer than 2 samples at or after start {start:g}")
    return start, time[after], value[after]


def _edge_crossing(axis, deviation, last_out, band):
    """Return where the deviation enters the band between last_out and the next point."""
    edge = band if deviation[last_out] > 0 else -band
    fraction = (deviation[last_out] - edge) / (deviation[last_out] - deviation[last_out + 1])
    return axis[last_out] + fraction * (axis[last_out + 1] - axis[last_out])


def settle_time(time, value, start, tolerance=0.01, final=None):
    """Return the seconds after start until value stays within tolerance * |final| of final."""
    time, value = _checked(time, value, "time")
    start, time, value = _from_start(time, value, start)
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError(f"tolerance {tolerance:g} is not positive")
    final = value[-1] if final is None else _number(final, "final")
    if final == 0:
        raise ValueError("final value of zero leaves a relative band no width")

    # find the last sample outside the band
    band = tolerance * abs(final)
    deviation = value - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise ValueError("value is outside the band at the last sample, so it never settles")
    if not outside.any():
        return 0.0
    last_out = int(np.flatnonzero(outside)[-1])

    return float(_edge_crossing(time, deviation, last_out, band) - start)


def overshoot_pct(time, value, start, final=None):
    """Return the overshoot past final opposite the first peak, in % of the first peak.

    The first peak is the first swing that reaches PEAK_SHARE of the largest distance from final.
    A smaller swing before it, such as the offset between the levels before and after a step, is
    not a peak, and would otherwise stand as a tiny first peak and read as a huge overshoot.
    """
    time, value = _checked(time, value, "time")
    _, _, value = _from_start(time, value, start)
    final = value[-1] if final is None else _number(final, "final")

    # take the side of the first sample that moved by a share of the largest swing
    deviation = value - final
    largest = np.abs(deviation).max()
    if largest == 0:
        raise ValueError("value never leaves the final value, so there is no first peak")
    moved = np.flatnonzero(np.abs(deviation) >= PEAK_SHARE * largest)
    deviation = deviation[moved[0]:]
    side = np.sign(deviation[0])

    # take the first peak before the first sign change
    away = side * deviation
    crossed = np.flatnonzero(away < 0)
    if crossed.size == 0:
        return 0.0
    first_peak = away[: crossed[0]].max()

    return float(100 * (-away).max() / first_peak)


def dropout_supply(supply, value, reference, tolerance):
    """Return the lowest supply from which value stays within tolerance of its value at reference."""
    supply, value = _checked(supply, value, "supply")
    reference = _inside(supply, reference, "reference")
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError(f"tolerance {tolerance:g} is not positive")

    # close the swept points below reference with the reference itself
    below = supply < reference
    target = np.interp(reference, supply, value)
    axis = np.append(supply[below], reference)
    deviation = np.append(value[below], target) - target

    # find the last failing point
    outside = np.abs(deviation) > tolerance
    if not outside[0]:
        raise ValueError(
            f"value at the lowest supply {axis[0]:g} is already within tolerance, "
            "so the dropout lies below the sweep"
        )
    last_out = int(np.flatnonzero(outside)[-1])

    return float(_edge_crossing(axis, deviation, last_out, tolerance))


def line_change(supply, value, low, high):
    """Return the largest minus the smallest value over supplies from low to high."""
    supply, value = _checked(supply, value, "supply")
    low = _inside(supply, low, "low")
    high = _inside(supply, high, "high")
    if low >= high:
        raise ValueError(f"low {low:g} is not below high {high:g}")
    between = (supply >= low) & (supply <= high)
    if np.count_nonzero(between) < 2:
        raise ValueError(f"fewer than 2 swept points from {low:g} to {high:g}")

    # add the interpolated ends to the swept points
    ends = np.interp([low, high], supply, value)
    window = np.concatenate([ends, value[between]])

    return float(window.max() - window.min())
