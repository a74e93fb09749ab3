"""Simulated figures against hand calculations"""

from __future__ import annotations

import math


class HandCalcError(ValueError):
    """A figure that is further from its hand calculation than allowed, or that cannot be compared."""


def agree(name: str, simulated: float, hand: float, tolerance: float) -> str:
    """One line saying how far a simulated figure is from its hand figure, refused past tolerance.

    tolerance is the largest relative difference allowed, taken against the hand figure.
    """
    for label, value in (("simulated", simulated), ("hand", hand), ("tolerance", tolerance)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise HandCalcError(f"{name}: {label} figure {value!r} is not a finite number")
    if hand == 0:
        raise HandCalcError(f"{name}: a hand figure of 0 has no relative difference")
    if not 0 < tolerance < 1:
        raise HandCalcError(f"{name}: tolerance {tolerance} is not between 0 and 1, so it can't catch a factor of 2")
    difference = (simulated - hand) / hand
    line = (f"{name}: simulated {simulated:.6g} against hand {hand:.6g}, "
            f"{100 * difference:+.2f} % (tolerance {100 * tolerance:g} %)")
    if abs(difference) > tolerance:
        raise HandCalcError(line)
    return line
