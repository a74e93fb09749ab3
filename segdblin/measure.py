"""dB-linear figures."""

import numpy as np


def checked(control, value):
    """Return control and value as float arrays, or refuse what has no dB curve."""
    control = np.asarray(control, dtype=float)
    value = np.asarray(value, dtype=float)

    # refuse what has no dB-linear fit
    if control.ndim != 1 or value.ndim != 1:
        raise ValueError("control and value must be one-dimensional")
    if control.size != value.size:
        raise ValueError(f"unequal lengths: {control.size} control points, {value.size} values")
    if control.size < 3:
        raise ValueError(f"{control.size} points, at least 3 are needed for a fit")
    if not np.all(np.isfinite(control)):
        raise ValueError("control axis holds a non-finite value")
    if not np.all(np.isfinite(value)):
        raise ValueError("value holds a non-finite value")
    if np.any(value <= 0):
        raise ValueError(f"value at or below zero ({value.min():g}) has no dB")
    step = np.diff(control)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError("control axis is not strictly monotonic")
    return control, value


def _checked(control, value):
    control, value = checked(control, value)
    return control, 20 * np.log10(value)


def line_db(control, value):
    """Return slope (dB/V) and intercept (dB) of the least-squares line."""
    control, level = _checked(control, value)
    slope, intercept = np.polyfit(control, level, 1)
    return float(slope), float(intercept)


def deviation_db(control, value):
    """Return the deviation of each point from the least-squares line in dB."""
    control, level = _checked(control, value)
    slope, intercept = np.polyfit(control, level, 1)
    return level - (slope * control + intercept)


def error_db(control, value):
    """Return the largest absolute deviation from the least-squares line in dB."""
    return float(np.max(np.abs(deviation_db(control, value))))


def worst_control(control, value):
    """Return the control value where the deviation is largest."""
    deviation = deviation_db(control, value)
    return float(np.asarray(control, dtype=float)[np.argmax(np.abs(deviation))])


def slope_db_per_v(control, value):
    return line_db(control, value)[0]


def span_db(control, value):
    """Return dB at the lowest control value minus dB at the highest."""
    control, level = _checked(control, value)
    low, high = np.argmin(control), np.argmax(control)
    return float(level[low] - level[high])
