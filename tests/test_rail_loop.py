"""Tests of the rail's loop-gain figures."""

import numpy as np
import pytest

from segdblin.study import rail_loop
from segdblin.ngspice import OutputError


def two_poles(gain_db, first_hz, second_hz, sign=1):
    frequency = np.logspace(0, 9, 451)
    response = sign * 10 ** (gain_db / 20) / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return frequency, np.abs(response), np.unwrap(np.angle(response))


def test_two_pole_margin_against_the_hand_figure():
    # 60 dB with poles at 1 kHz and 1 MHz cross near 786 kHz, where the phase is -90 - atan(0.786)
    frequency, magnitude, phase = two_poles(60, 1e3, 1e6)
    gain, crossover, margin = rail_loop.margin(frequency, magnitude, phase)
    hand = 90 - np.degrees(np.arctan(crossover / 1e6))
    print(f"gain {gain:.2f} dB, crossover {crossover / 1e3:.1f} kHz, margin {margin:.2f} deg, hand {hand:.2f} deg")
    assert gain == pytest.approx(60, abs=0.01)
    assert crossover == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(hand, abs=0.2)


@pytest.mark.parametrize("second_hz, meets", [(1.02e6, True), (0.98e6, False)])
def test_margin_either_side_of_45_deg(second_hz, meets):
    # 60 dB from a pole at 1.414 kHz crosses 0 dB at 1 MHz, with 45 deg of margin if the second pole sits there
    frequency, magnitude, phase = two_poles(60, 1e3 * 2 ** 0.5, second_hz)
    margin = rail_loop.margin(frequency, magnitude, phase)[2]
    print(f"second pole {second_hz / 1e6} MHz: margin {margin:.2f} deg")
    assert (margin >= rail_loop.MARGIN_MIN_DEG) is meets


@pytest.mark.parametrize("case, message", [
    ("positive", "positive"),
    ("below", "never crosses"),
    ("above", "no crossover"),
])
def test_loops_that_cannot_be_judged_fail(case, message):
    frequency, magnitude, phase = two_poles(60, 1e3, 1e6, sign=-1 if case == "positive" else 1)
    if case == "below":
        magnitude = magnitude * 1e-4
    if case == "above":
        magnitude = magnitude * 1e9
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        rail_loop.margin(frequency, magnitude, phase)


@pytest.mark.parametrize("order", [(60.0, 70.0), (70.0, 60.0)])
def test_least_margin_in_either_order(order):
    loops = [rail_loop.Loop("tt", 27, 3.3, 1.38, 60, 1e6, margin) for margin in order]
    print(f"margins {order}: least {rail_loop.least_margin(loops).margin_deg}")
    assert rail_loop.least_margin(loops).margin_deg == 60.0
    with pytest.raises(OutputError, match="no loops"):
        rail_loop.least_margin([])
