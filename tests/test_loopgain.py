"""Tests of the loop-gain figures"""

import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from segdblin import loopgain

# sweep like the common-mode bench, 10 points a decade from 10 Hz to 1 GHz
FREQUENCY = np.logspace(1, 9, 81)


def poles(gain, *pole_hz, frequency=FREQUENCY):
    response = np.full(frequency.shape, gain, dtype=complex)
    for pole in pole_hz:
        response /= 1 + 1j * frequency / pole
    return response


def hand_margin(crossing_hz, *pole_hz):
    return 180 - sum(math.degrees(math.atan(crossing_hz / pole)) for pole in pole_hz)


def from_level_and_phase(level_db, phase_deg):
    return 10 ** (np.asarray(level_db) / 20) * np.exp(1j * np.radians(phase_deg))


def test_two_poles_against_the_closed_form():
    gain, first_hz, second_hz = 1000.0, 1e3, 2e6

    # solve |T| = 1 as a quadratic in f^2
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = hand_margin(crossing, first_hz, second_hz)

    found = loopgain.margins(FREQUENCY, poles(gain, first_hz, second_hz))
    print(f"two poles: crossing {found.crossing_hz / 1e3:.2f} kHz (hand {crossing / 1e3:.2f}), "
          f"margin {found.phase_margin_deg:.3f} deg (hand {margin:.3f})")
    assert found.crossing_hz == pytest.approx(crossing, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert found.dc_db == pytest.approx(20 * math.log10(abs(poles(gain, first_hz, second_hz)[0])), abs=1e-9)


def test_three_poles_against_the_closed_form():
    gain, pole_hz = 1000.0, (1e3, 2e6, 10e6)

    # solve |T| = 1 by bisection
    crossing = brentq(lambda f: gain / math.prod(math.hypot(1, f / pole) for pole in pole_hz) - 1, 1e3, 1e9)
    margin = hand_margin(crossing, *pole_hz)

    found = loopgain.margins(FREQUENCY, poles(gain, *pole_hz))
    print(f"three poles: crossing {found.crossing_hz / 1e3:.2f} kHz (hand {crossing / 1e3:.2f}), "
          f"margin {found.phase_margin_deg:.3f} deg (hand {margin:.3f})")
    assert found.crossing_hz == pytest.approx(crossing, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("margin", [44.5, 45.5])
def test_margin_either_side_of_45_deg(margin):
    # place the second pole for the margin at 1.2 MHz, between two sweep points, and the gain for 0 dB there
    first_hz, crossing = 1e3, 1.2e6
    second_hz = crossing / math.tan(math.radians(180 - margin - math.degrees(math.atan(crossing / first_hz))))
    gain = math.hypot(1, crossing / first_hz) * math.hypot(1, crossing / second_hz)

    found = loopgain.margins(FREQUENCY, poles(gain, first_hz, second_hz))
    print(f"second pole {second_hz / 1e6:.4f} MHz: margin {found.phase_margin_deg:.3f} deg, hand {margin}")
    assert found.crossing_hz == pytest.approx(crossing, rel=0.01)
    assert (found.phase_margin_deg > 45) is (margin > 45)


@pytest.mark.parametrize("lower_margin, upper_margin", [(40.0, 60.0), (60.0, 40.0)])
def test_least_margin_and_highest_crossing_in_either_order(lower_margin, upper_margin):
    # bend level and phase only at sweep points, so interpolation across each crossing is exact
    x = np.log10(FREQUENCY)
    level = np.interp(x, [1, 3.5, 4.5, 9], [-10 + 2.5 * 10 / 0.45, -10, 10, 10 - 4.5 * 10 / 1.55])
    lower, upper = lower_margin - 180, upper_margin - 180
    middle = -10 + (lower + 10) * 3.5 / 2.05
    bend = middle + (upper - middle) * 2 / 1.55
    phase = np.interp(x, [1, 4.5, 6.5, 9], [-10, middle, bend, bend - 90])

    found = loopgain.margins(FREQUENCY, from_level_and_phase(level, phase))
    print(f"crossings at 1.12 kHz with {lower_margin} deg and 1.12 MHz with {upper_margin} deg: "
          f"{found.crossing_hz / 1e6:.4f} MHz, {found.phase_margin_deg:.3f} deg")
    assert found.crossing_hz == pytest.approx(10 ** 6.05, rel=1e-9)
    assert found.phase_margin_deg == pytest.approx(40.0, abs=1e-9)
    assert found.dc_db == pytest.approx(level[0], abs=1e-9)


def test_a_loop_back_above_0_db_at_the_top_is_refused():
    x = np.log10(FREQUENCY)
    level = np.interp(x, [1, 3.05, 3.55, 9], [41, 0, -10, 10])
    phase = np.interp(x, [1, 9], [-10, -150])
    print("loop gain back at +10 dB at 1 GHz")
    with pytest.raises(ValueError, match="0 dB"):
        loopgain.margins(FREQUENCY, from_level_and_phase(level, phase))


def test_combined_tends_to_tv_for_a_large_ti():
    voltage = poles(1000.0, 1e3, 2e6)
    loop = loopgain.combined(voltage, np.full(voltage.shape, 1e12))
    print(f"Ti = 1e12: worst relative change of Tv {np.max(np.abs(loop / voltage - 1)):.2e}")
    assert np.allclose(loop, voltage, rtol=1e-6, atol=0)
    assert loopgain.combined(50.0, 1e12) == pytest.approx(50.0, rel=1e-9)


def two_impedances(frequency):
    """Driver a with gain -T0/(1 + s/p) from b behind Za = Ra || Ca, and load Zb = Rb || Cb at b."""
    s = 2j * np.pi * frequency
    gain = 200.0 / (1 + 1j * frequency / 1e4)
    driver = 10e3 / (1 + s * 10e3 * 2e-12)
    load = 10e3 / (1 + s * 10e3 * 30e-12)
    return gain, driver, load


def test_combined_on_a_driver_with_output_impedance():
    gain, driver, load = two_impedances(FREQUENCY)

    # solve v_a, v_b and i (from b into a) for 1 V in series, v_b - v_a = 1, then for 1 A into b
    matrix = np.zeros(FREQUENCY.shape + (3, 3), dtype=complex)
    matrix[:, 0, 0], matrix[:, 0, 1] = -1, 1
    matrix[:, 1, 0], matrix[:, 1, 1], matrix[:, 1, 2] = 1, gain, -driver
    matrix[:, 2, 1], matrix[:, 2, 2] = 1 / load, 1
    sources = np.zeros(FREQUENCY.shape + (3, 2), dtype=complex)
    sources[:, 0, 0], sources[:, 2, 1] = 1, 1
    solved = np.linalg.solve(matrix, sources)

    # form Middlebrook's ratios from the node values
    v_a, v_b = solved[:, 0, 0], solved[:, 1, 0]
    voltage = -v_a / v_b
    into_driver = solved[:, 2, 1]
    into_load = 1 - into_driver
    assert np.allclose(into_load, solved[:, 1, 1] / load)
    current = into_driver / into_load

    # check the hand forms, then the combination
    assert np.allclose(voltage, gain + driver / load)
    assert np.allclose(current, (1 + gain) * load / driver)
    direct = gain * load / (driver + load)
    loop = loopgain.combined(voltage, current)
    print(f"two impedances: worst relative error of T {np.max(np.abs(loop / direct - 1)):.2e}")
    assert np.allclose(loop, direct, rtol=1e-9, atol=0)

    # compare with voltage injection alone at the crossing
    found = loopgain.margins(FREQUENCY, loop)
    at = np.argmin(np.abs(FREQUENCY - found.crossing_hz))
    print(f"margin {found.phase_margin_deg:.2f} deg at {found.crossing_hz / 1e3:.1f} kHz, "
          f"|Tv / T| there {abs(voltage[at] / loop[at]):.3f}")
    # the two loop gains agree to rounding only, so the margins are held to the same 1e-9 as T itself
    expected = loopgain.margins(FREQUENCY, direct)
    assert dataclasses.astuple(found) == pytest.approx(dataclasses.astuple(expected), rel=1e-9, abs=0)
    assert abs(voltage[at] / loop[at] - 1) > 0.2


@pytest.mark.parametrize("voltage, current, message", [
    (np.ones(4), np.ones(5), "unequal lengths"),
    (np.array([1.0, -1.0]), np.array([3.0, -1.0]), "sum to -2"),
])
def test_combined_refuses(voltage, current, message):
    print("combined refuses:", message)
    with pytest.raises(ValueError, match=message):
        loopgain.combined(voltage, current)


def refused_case(case):
    frequency = FREQUENCY.copy()
    loop = poles(1000.0, 1e3, 2e6)
    if case == "lengths":
        loop = loop[:-1]
    elif case == "two points":
        frequency, loop = frequency[:2], loop[:2]
    elif case == "nan loop":
        loop[40] = np.nan
    elif case == "infinite frequency":
        frequency[-1] = np.inf
    elif case == "repeated frequency":
        frequency[40] = frequency[39]
    elif case == "falling frequency":
        frequency, loop = frequency[::-1], loop[::-1]
    elif case == "negative frequency":
        frequency[0] = -frequency[0]
    elif case == "zero gain":
        loop[50] = 0
    elif case == "below 0 dB":
        loop = loop / 2000
    elif case == "at 0 dB":
        loop = loop / abs(loop[0])
        loop[0] = 1.0
    elif case == "positive feedback":
        loop = -loop
    elif case == "phase at 90 deg":
        loop = 1j * loop
        loop[0] = 1000j
    elif case == "phase at -95 deg":
        loop = loop * np.exp(-1j * np.radians(95))
    elif case == "never crosses":
        loop = loop * 1e8
    return frequency, loop


@pytest.mark.parametrize("case, message", [
    ("lengths", "unequal lengths"),
    ("two points", "at least 3 are needed"),
    ("nan loop", "not finite"),
    ("infinite frequency", "not finite"),
    ("repeated frequency", "not positive and rising"),
    ("falling frequency", "not positive and rising"),
    ("negative frequency", "not positive and rising"),
    ("zero gain", "zero at some frequency"),
    ("below 0 dB", "no gain to cross"),
    ("at 0 dB", "no gain to cross"),
    ("positive feedback", "not negative"),
    ("phase at 90 deg", "not negative"),
    ("phase at -95 deg", "not negative"),
    ("never crosses", "stays above 0 dB"),
])
def test_margins_refuses(case, message):
    frequency, loop = refused_case(case)
    print(f"{case}: refused with '{message}'")
    with pytest.raises(ValueError, match=message):
        loopgain.margins(frequency, loop)
