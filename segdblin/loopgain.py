"""Loop gain from a double injection"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Margins:
    """Loop gain at the lowest frequency, the highest unity-gain crossing and the least phase margin there."""

    dc_db: float
    crossing_hz: float
    phase_margin_deg: float


def combined(voltage_ratio, current_ratio) -> np.ndarray:
    """The loop gain T from Middlebrook's voltage and current injection ratios at one break point.

    voltage_ratio is -v_a / v_b with a series source between the driving side a and the driven side b,
    and current_ratio is i_a / i_b with a current injected into the node, i_a flowing into a and i_b into b.
    For a driver of gain -A from b and output impedance Za into a load Zb, these are A + Za / Zb and
    (1 + A) Zb / Za, and T is A Zb / (Za + Zb).
    """
    voltage = np.asarray(voltage_ratio, dtype=complex)
    current = np.asarray(current_ratio, dtype=complex)
    if voltage.shape != current.shape:
        raise ValueError(f"unequal lengths: {voltage.size} voltage ratios, {current.size} current ratios")
    denominator = voltage + current + 2
    if np.any(np.abs(denominator) == 0):
        raise ValueError("the two ratios sum to -2, which leaves T undefined")
    return (voltage * current - 1) / denominator


def margins(frequency, loop) -> Margins:
    """DC gain, unity-gain frequency and phase margin of a negative-feedback loop gain T.

    T must exceed 1 at the lowest frequency with a phase within 90 degrees of zero, fall through 1 at least once,
    and end below 1 at the highest frequency, so that no crossing lies beyond the sweep. Where it crosses more
    than once, the highest crossing is given with the least margin of all crossings.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)

    # refuse what has no margin
    if frequency.ndim != 1 or loop.shape != frequency.shape:
        raise ValueError(f"unequal lengths: {frequency.size} frequencies, {loop.size} values")
    if frequency.size < 3:
        raise ValueError(f"{frequency.size} frequencies, at least 3 are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("a frequency or a loop gain is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies are not positive and rising")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise ValueError("the loop gain is zero at some frequency")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if level[0] <= 0:
        raise ValueError(f"loop gain {level[0]:.3g} dB at {frequency[0]:g} Hz, so the loop has no gain to cross")
    if abs(phase[0]) >= 90:
        raise ValueError(f"phase {phase[0]:.1f} degrees at {frequency[0]:g} Hz, so the feedback is not negative")


    # every downward crossing of 0 dB, interpolated in log frequency
    crossings = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    if level[-1] > 0:
        raise ValueError(f"loop gain {level[-1]:.3g} dB at {frequency[-1]:g} Hz, so a crossing may lie beyond the sweep")
    found = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        at = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((10 ** log_f, 180 + at))
    return Margins(float(level[0]), float(max(f for f, _ in found)), float(min(m for _, m in found)))
