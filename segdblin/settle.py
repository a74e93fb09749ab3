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

    The record is a response that starts at the disturbance's edge, so its first sample is no peak.
    The first peak is the first turning point of the distance from final that reaches PEAK_SHARE of
    the largest distance. A level that differs before and after the disturbance, as V_reg does by its
    line change after a supply step, would otherwise stand as a first peak and read as a huge overshoot.
    """
    time, value = _checked(time, value, "time")
    _, _, value = _from_start(time, value, start)
    final = value[-1] if final is None else _number(final, "final")

    # find the first turning point that reaches a share of the largest distance
    deviation = value - final
    largest = np.abs(deviation).max()
    if largest == 0:
        raise ValueError("value never leaves the final value, so there is no first peak")
    rise = np.diff(deviation)
    turning = np.flatnonzero(rise[:-1] * rise[1:] <= 0) + 1
    if value.size > 1 and rise[-1] != 0:
        turning = np.append(turning, value.size - 1)
    peaks = [index for index in turning if abs(deviation[index]) >= PEAK_SHARE * largest and rise[index - 1] != 0]
    if not peaks:
        return 0.0
    first = peaks[0]

    # take the largest swing past final on the other side after it
    side = np.sign(deviation[first])
    beyond = (-side * deviation[first:]).max()
    return float(100 * beyond / abs(deviation[first])) if beyond > 0 else 0.0


def peak_excursion(time, value, start, final=None):
    """Return the largest distance of value from final at or after start."""
    time, value = _checked(time, value, "time")
    _, _, value = _from_start(time, value, start)
    final = value[-1] if final is None else _number(final, "final")
    return float(np.abs(value - final).max())


def rejection_db(frequency, magnitude, low, high):
    """Return the largest 20 log10 magnitude from low to high, the ends interpolated on a log axis."""
    frequency, magnitude = _checked(frequency, magnitude, "frequency")
    if np.any(frequency <= 0):
        raise ValueError("frequency axis holds a value at or below zero")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude holds a value at or below zero, which has no dB value")
    low = _inside(frequency, low, "low")
    high = _inside(frequency, high, "high")
    if low >= high:
        raise ValueError(f"low {low:g} is not below high {high:g}")

    # add the interpolated ends to the points between them
    axis, level = np.log10(frequency), 20 * np.log10(magnitude)
    ends = np.interp(np.log10([low, high]), axis, level)
    between = (frequency >= low) & (frequency <= high)
    return float(np.concatenate([ends, level[between]]).max())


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
