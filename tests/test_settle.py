"""Tests of the supply and step figures"""

import numpy as np
import pytest

from segdblin import settle


def flat_with(points, where, offset):
    """Return a record at 1.0 with offset added at sample where."""
    value = np.ones(points)
    value[where] += offset
    return value


# settle_time


def test_first_order_settle():
    tau, start = 1e-6, 2e-6
    time = np.linspace(0, 20e-6, 200001)
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))

    result = settle.settle_time(time, value, start, final=1.0)
    print(f"settle of a first-order step: {result * 1e6:.5f} us")
    assert result == pytest.approx(tau * np.log(100), rel=1e-6)


def test_settle_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 1.0, 1.0])

    result = settle.settle_time(time, value, 0.0, tolerance=0.1)
    print("settle between samples:", result)
    assert result == pytest.approx(1.8)


def test_settle_ignores_samples_before_start():
    time = np.arange(6.0)
    value = np.array([5.0, 5.0, 1.0, 1.0, 1.0, 1.0])

    print("settle after a disturbance before start")
    assert settle.settle_time(time, value, 2.0) == 0.0
    assert settle.settle_time(time, value, 1.5) == 0.0
    assert settle.settle_time(time, value, 1.0) == pytest.approx(3.99 / 4)


@pytest.mark.parametrize("scale, settled", [(0.99, True), (1.01, False)])
def test_settle_band_limit(scale, settled):
    time = np.arange(5.0)
    value = flat_with(5, 2, scale * 0.01)

    result = settle.settle_time(time, value, 0.0)
    print(f"settle with a sample at {scale} of the band: {result}")
    assert (result == 0.0) is settled


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_from_either_side(sign):
    time = np.arange(5.0)
    value = flat_with(5, 2, sign * 0.03)

    result = settle.settle_time(time, value, 0.0)
    print(f"settle from the {'upper' if sign > 0 else 'lower'} side: {result}")
    assert result == pytest.approx(2.0 + 0.02 / 0.03)


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.02, 0.05)])
def test_settle_takes_last_excursion(first, second):
    time = np.arange(6.0)
    value = np.ones(6)
    value[1], value[3] = 1 + first, 1 + second

    result = settle.settle_time(time, value, 0.0)
    print(f"settle after excursions {first} then {second}: {result}")
    assert result == pytest.approx(3.0 + (abs(second) - 0.01) / abs(second))


@pytest.mark.parametrize(
    "time, value, start, keywords, message",
    [
        ([], [], 0.0, {}, "at least 2"),
        ([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, {}, "unequal lengths"),
        ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, {}, "non-finite"),
        ([0.0, np.inf, 2.0], [1.0, 1.0, 1.0], 0.0, {}, "non-finite"),
        ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], 0.0, {}, "not strictly increasing"),
        ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, {}, "not strictly increasing"),
        ([[0.0, 1.0]], [[1.0, 1.0]], 0.0, {}, "one-dimensional"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], -0.1, {}, "outside"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2.1, {}, "outside"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], np.nan, {}, "not finite"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, {}, "fewer than 2"),
        ([0.0, 1.0, 2.0], [1.0, 0.0, 0.0], 0.0, {}, "no width"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, {"final": 0.0}, "no width"),
        ([0.0, 1.0, 2.0], [0.0, 0.5, 0.9], 0.0, {"final": 1.0}, "never settles"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, {"tolerance": 0.0}, "not positive"),
    ],
)
def test_settle_refusals(time, value, start, keywords, message):
    print("settle refuses:", message)
    with pytest.raises(ValueError, match=message):
        settle.settle_time(time, value, start, **keywords)


# overshoot_pct


@pytest.mark.parametrize("sign", [1, -1])
def test_damped_sine_overshoot(sign):
    # space the extremes of exp(-a t) sin(w t) by pi / w, so each is exp(-a pi / w) of the one before
    omega = 2 * np.pi * 1e6
    alpha = np.log(5) * omega / np.pi
    time = np.linspace(-1e-6, 4e-6, 500001)
    value = 1.2 + sign * np.where(time < 0, 0.0, np.exp(-alpha * time) * np.sin(omega * time))

    result = settle.overshoot_pct(time, value, 0.0, final=1.2)
    print(f"overshoot of a damped sine, first peak sign {sign}: {result:.4f} %")
    assert result == pytest.approx(20.0, rel=1e-4)


def test_overshoot_without_ringing_is_zero():
    time = np.arange(5.0)
    value = np.array([0.0, 0.6, 0.9, 0.99, 1.0])

    print("overshoot of a step with no ringing")
    assert settle.overshoot_pct(time, value, 0.0) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize(
    "deviation, expected",
    [
        ([0.0, 1.0, -0.1, 0.05, -0.3, 0.0], 30.0),
        ([0.0, 1.0, -0.3, 0.05, -0.1, 0.0], 30.0),
        ([0.0, 0.5, 1.0, -0.2, 0.0], 20.0),
        ([0.0, 1.0, 0.5, -0.2, 0.0], 20.0),
        ([0.0, 0.5, -0.1, 1.0, 0.0], 20.0),
    ],
)
def test_overshoot_picks_first_peak_and_largest_excursion(deviation, expected, sign):
    value = 2.0 + sign * np.array(deviation)

    result = settle.overshoot_pct(np.arange(value.size), value, 0.0)
    print(f"overshoot of {sign} * {deviation}: {result} %")
    assert result == pytest.approx(expected)


@pytest.mark.parametrize("excursion, passes", [(0.1999, True), (0.2001, False)])
def test_overshoot_limit_of_20_pct(excursion, passes):
    value = 1.0 + np.array([0.0, 0.4, -0.4 * excursion, 0.0])

    result = settle.overshoot_pct(np.arange(4.0), value, 0.0)
    print(f"overshoot at {excursion} of the first peak: {result:.3f} %")
    assert (result <= 20) is passes


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.099, 0.101, 0.5])
def test_overshoot_takes_no_offset_before_the_peak(offset, sign):
    # the level before the step sits on the other side of final, and is no peak however large
    value = 2.0 + sign * np.array([-offset, 1.0, -0.05, 0.0])

    result = settle.overshoot_pct(np.arange(4.0), value, 0.0)
    print(f"overshoot after an offset of {sign * -offset}: {result:.2f} %")
    assert result == pytest.approx(5.0)


def test_lone_peak_after_a_level_change_is_no_overshoot():
    # V_reg after a supply step: 0.65 mV of line change, a 5.6 mV peak and a decay without a swing back
    time = np.linspace(0, 10e-6, 10001)
    value = 2.5528 + 0.65e-3 + np.where(time < 10e-9, -0.65e-3, 5.6e-3 * np.exp(-(time - 10e-9) / 100e-9))

    result = settle.overshoot_pct(time, value, 0.0)
    print(f"overshoot of a lone peak after a level change: {result} %")
    assert result == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_after_a_dip_from_the_other_side(sign):
    # the record starts above final, dips well below it, and swings back up by a fifth of the dip
    value = 1.0 + sign * np.array([0.3, -1.0, 0.2, 0.0])

    result = settle.overshoot_pct(np.arange(4.0), value, 0.0)
    print(f"overshoot after a dip, sign {sign}: {result:.2f} %")
    assert result == pytest.approx(20.0)


def test_flat_topped_peak_is_one_peak():
    value = np.array([0.0, 1.0, 1.0, -0.25, 0.0])

    result = settle.overshoot_pct(np.arange(5.0), value, 0.0)
    print(f"overshoot after a flat-topped peak: {result:.2f} %")
    assert result == pytest.approx(25.0)


def test_overshoot_uses_samples_from_start():
    value = np.array([3.0, -2.0, 1.0, 1.5, 0.9, 1.0])

    print("overshoot from start, past an earlier swing")
    assert settle.overshoot_pct(np.arange(6.0), value, 2.0) == pytest.approx(20.0)


@pytest.mark.parametrize(
    "time, value, start, final, message",
    [
        ([], [], 0.0, None, "at least 2"),
        ([0.0, 1.0], [1.0, 1.0, 1.0], 0.0, None, "unequal lengths"),
        ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, None, "non-finite"),
        ([0.0, 0.0, 2.0], [0.0, 1.2, 1.0], 0.0, None, "not strictly increasing"),
        ([0.0, 1.0, 2.0], [0.0, 1.2, 1.0], 3.0, None, "outside"),
        ([0.0, 1.0, 2.0], [0.0, 1.2, 1.0], 2.0, None, "fewer than 2"),
        ([0.0, 1.0, 2.0], [0.0, 1.2, 1.0], 0.0, np.nan, "not finite"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, None, "no first peak"),
        ([0.0, 1.0, 2.0], [0.5, 0.5, 0.5], 0.0, 0.5, "no first peak"),
    ],
)
def test_overshoot_refusals(time, value, start, final, message):
    print("overshoot refuses:", message)
    with pytest.raises(ValueError, match=message):
        settle.overshoot_pct(time, value, start, final=final)


# peak_excursion


def test_excursion_of_a_decaying_peak():
    time = np.linspace(0, 10e-6, 10001)
    value = 2.5 + 6e-3 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * 1e6 * time)

    result = settle.peak_excursion(time, value, 0.0, final=2.5)
    print(f"excursion of a decaying peak: {result * 1e3:.4f} mV")
    assert result == pytest.approx(6e-3)


@pytest.mark.parametrize("order", [(4e-3, -7e-3), (7e-3, -4e-3), (-7e-3, 4e-3), (-4e-3, 7e-3)])
def test_excursion_takes_the_larger_side(order):
    value = 1.0 + np.array([0.0, order[0], order[1], 0.0])

    result = settle.peak_excursion(np.arange(4.0), value, 0.0)
    print(f"excursion of {order}: {result * 1e3:.3f} mV")
    assert result == pytest.approx(7e-3)


@pytest.mark.parametrize("peak, passes", [(19.99e-3, True), (20.01e-3, False)])
def test_excursion_limit_of_20_mv(peak, passes):
    value = 2.4 + np.array([0.0, peak, -0.5 * peak, 0.0])

    result = settle.peak_excursion(np.arange(4.0), value, 0.0)
    print(f"excursion of a {peak * 1e3:.2f} mV peak: {result * 1e3:.3f} mV")
    assert (result <= 20e-3) is passes


def test_excursion_counts_the_level_change_and_skips_before_start():
    value = np.array([9.0, 1.0, 1.003, 1.001, 1.001])

    result = settle.peak_excursion(np.arange(5.0), value, 1.0)
    print(f"excursion from start: {result * 1e3:.3f} mV")
    assert result == pytest.approx(2e-3)


@pytest.mark.parametrize(
    "time, value, start, final, message",
    [
        ([], [], 0.0, None, "at least 2"),
        ([0.0, 1.0], [1.0, 1.0, 1.0], 0.0, None, "unequal lengths"),
        ([0.0, 1.0, 2.0], [1.0, np.inf, 1.0], 0.0, None, "non-finite"),
        ([0.0, 2.0, 1.0], [0.0, 1.2, 1.0], 0.0, None, "not strictly increasing"),
        ([0.0, 1.0, 2.0], [0.0, 1.2, 1.0], -1.0, None, "outside"),
        ([0.0, 1.0, 2.0], [0.0, 1.2, 1.0], 0.0, np.nan, "not finite"),
    ],
)
def test_excursion_refusals(time, value, start, final, message):
    print("excursion refuses:", message)
    with pytest.raises(ValueError, match=message):
        settle.peak_excursion(time, value, start, final=final)


# rejection_db


def test_rejection_of_a_first_order_high_pass():
    # 0.1 / (1 + f0 / jf) rises to -20 dB; at f0 it is 3 dB lower
    frequency = np.logspace(3, 8, 501)
    magnitude = 0.1 / np.abs(1 + 1e6 / (1j * frequency))

    result = settle.rejection_db(frequency, magnitude, 1e3, 1e6)
    print(f"largest of a high pass up to its corner: {result:.4f} dB")
    assert result == pytest.approx(-20 - 10 * np.log10(2), abs=1e-3)


def test_rejection_interpolates_the_band_ends():
    frequency = np.array([1e2, 1e4, 1e6])
    magnitude = np.array([1e-3, 1e-2, 1.0])

    result = settle.rejection_db(frequency, magnitude, 1e3, 1e5)
    print(f"largest between two points: {result:.4f} dB")
    assert result == pytest.approx(-20.0)


@pytest.mark.parametrize("order", [(0.05, 0.2), (0.2, 0.05)])
def test_rejection_takes_the_largest_in_the_band(order):
    frequency = np.array([1e2, 1e3, 1e5, 1e7, 1e8])
    magnitude = np.array([5.0, order[0], 0.01, order[1], 5.0])

    result = settle.rejection_db(frequency, magnitude, 1e3, 1e7)
    print(f"largest of {order} inside a band with 5.0 outside it: {result:.3f} dB")
    assert result == pytest.approx(20 * np.log10(0.2))


@pytest.mark.parametrize("peak, passes", [(0.0999, True), (0.1001, False)])
def test_rejection_limit_of_minus_20_db(peak, passes):
    frequency = np.array([1e3, 1e5, 1e7])
    magnitude = np.array([0.01, peak, 0.01])

    result = settle.rejection_db(frequency, magnitude, 1e3, 1e7)
    print(f"rejection with a peak of {peak}: {result:.4f} dB")
    assert (result <= -20) is passes


@pytest.mark.parametrize(
    "frequency, magnitude, low, high, message",
    [
        ([], [], 1e3, 1e7, "at least 2"),
        ([1e3, 1e7], [0.1], 1e3, 1e7, "unequal lengths"),
        ([1e3, 1e5, 1e7], [0.1, np.nan, 0.1], 1e3, 1e7, "non-finite"),
        ([1e3, 1e7, 1e5], [0.1, 0.1, 0.1], 1e3, 1e7, "not strictly increasing"),
        ([0.0, 1e5, 1e7], [0.1, 0.1, 0.1], 1e3, 1e7, "at or below zero"),
        ([1e3, 1e5, 1e7], [0.1, 0.0, 0.1], 1e3, 1e7, "no dB value"),
        ([1e3, 1e5, 1e6], [0.1, 0.1, 0.1], 1e3, 1e7, "outside"),
        ([1e2, 1e5, 1e8], [0.1, 0.1, 0.1], 1e7, 1e3, "not below"),
    ],
)
def test_rejection_refusals(frequency, magnitude, low, high, message):
    print("rejection refuses:", message)
    with pytest.raises(ValueError, match=message):
        settle.rejection_db(frequency, magnitude, low, high)


# dropout_supply


def regulator(supply, headroom=0.2, level=1.8):
    return np.minimum(supply - headroom, level)


def test_known_dropout():
    supply = np.linspace(1.5, 3.6, 43)

    result = settle.dropout_supply(supply, regulator(supply), 3.3, 0.01)
    print(f"dropout of a 0.2 V headroom regulator: {result:.4f} V")
    assert result == pytest.approx(1.99)


def test_dropout_with_reference_between_points():
    supply = np.array([1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 2.0])

    result = settle.dropout_supply(supply, value, 3.5, 0.2)
    print(f"dropout against 1.9 V at 3.5 V: {result:.4f} V")
    assert result == pytest.approx(1.0 + 1.7 / 1.8)


@pytest.mark.parametrize("sign", [1, -1])
def test_dropout_from_either_side(sign):
    supply = np.arange(5.0)
    value = 1.0 + sign * np.array([0.5, 0.1, 0.0, 0.0, 0.0])

    result = settle.dropout_supply(supply, value, 4.0, 0.05)
    print(f"dropout with the output {'high' if sign > 0 else 'low'} at low supply: {result}")
    assert result == pytest.approx(1.5)


@pytest.mark.parametrize("fails", [[0, 2], [0, 1], [0, 3]])
def test_dropout_takes_last_failing_point(fails):
    supply = np.arange(6.0)
    value = np.zeros(6)
    value[fails] = [-1.0, 1.0]

    result = settle.dropout_supply(supply, value, 5.0, 0.5)
    print(f"dropout with failures at {fails}: {result}")
    assert result == pytest.approx(fails[1] + 0.5)


@pytest.mark.parametrize("scale, decided", [(1.01, True), (0.99, False)])
def test_dropout_at_lowest_point_limit(scale, decided):
    supply = np.arange(4.0)
    value = np.array([1.0 - scale * 0.01, 1.0, 1.0, 1.0])

    print(f"dropout with the lowest point at {scale} of tolerance")
    if decided:
        assert settle.dropout_supply(supply, value, 3.0, 0.01) == pytest.approx(0.01 / 1.01, rel=1e-6)
    else:
        with pytest.raises(ValueError, match="below the sweep"):
            settle.dropout_supply(supply, value, 3.0, 0.01)


@pytest.mark.parametrize("scale, expected", [(1.01, 2.0 + 0.01 / 1.01), (0.99, 0.99)])
def test_dropout_middle_point_limit(scale, expected):
    supply = np.arange(5.0)
    value = np.array([0.0, 1.0, 1.0 + scale * 0.01, 1.0, 1.0])

    result = settle.dropout_supply(supply, value, 4.0, 0.01)
    print(f"dropout with a middle point at {scale} of tolerance: {result}")
    assert result == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize(
    "supply, value, reference, tolerance, message",
    [
        ([], [], 3.3, 0.01, "at least 2"),
        ([1.0, 2.0, 3.0], [0.5, 1.8], 3.0, 0.01, "unequal lengths"),
        ([1.0, 2.0, 3.0], [0.5, np.nan, 1.8], 3.0, 0.01, "non-finite"),
        ([1.0, 3.0, 2.0], [0.5, 1.8, 1.8], 3.0, 0.01, "not strictly increasing"),
        ([3.0, 2.0, 1.0], [1.8, 1.8, 0.5], 3.0, 0.01, "not strictly increasing"),
        ([1.0, 2.0, 3.0], [0.5, 1.8, 1.8], 3.3, 0.01, "outside"),
        ([1.0, 2.0, 3.0], [0.5, 1.8, 1.8], 0.9, 0.01, "outside"),
        ([1.0, 2.0, 3.0], [0.5, 1.8, 1.8], 3.0, 0.0, "not positive"),
        ([1.0, 2.0, 3.0], [0.5, 1.8, 1.8], 3.0, -0.01, "not positive"),
        ([1.0, 2.0, 3.0], [0.5, 1.8, 1.8], 3.0, np.nan, "not finite"),
        ([1.0, 2.0, 3.0], [1.8, 1.8, 1.8], 3.0, 0.01, "below the sweep"),
        ([1.0, 2.0, 3.0], [0.5, 1.8, 1.8], 1.0, 0.01, "below the sweep"),
    ],
)
def test_dropout_refusals(supply, value, reference, tolerance, message):
    print("dropout refuses:", message)
    with pytest.raises(ValueError, match=message):
        settle.dropout_supply(supply, value, reference, tolerance)


# line_change


@pytest.mark.parametrize("slope", [0.002, -0.002])
def test_line_change_of_a_straight_line(slope):
    supply = np.linspace(3.0, 3.6, 7)
    value = 1.8 + slope * (supply - 3.0)

    result = settle.line_change(supply, value, 3.05, 3.55)
    print(f"line change at {slope} V/V: {result * 1e3:.4f} mV")
    assert result == pytest.approx(0.001)


@pytest.mark.parametrize("bump", [0.01, -0.01])
def test_line_change_with_extreme_inside(bump):
    supply = np.linspace(3.0, 3.6, 7)
    value = 1.8 + 0.002 * (supply - 3.0)
    value[3] += bump

    result = settle.line_change(supply, value, 3.0, 3.6)
    print(f"line change with a {bump} V bump at 3.3 V: {result * 1e3:.4f} mV")
    assert result == pytest.approx(0.0106)


def test_line_change_ignores_points_outside_window():
    supply = np.arange(6.0)
    value = np.array([9.0, 1.0, 1.5, 1.2, 1.0, -9.0])

    print("line change inside the window only")
    assert settle.line_change(supply, value, 1.0, 4.0) == pytest.approx(0.5)


@pytest.mark.parametrize("low, high, enough", [(0.9, 2.1, True), (1.0, 2.0, True), (1.1, 2.1, False)])
def test_line_change_point_count_limit(low, high, enough):
    supply = np.arange(4.0)
    value = np.array([1.0, 2.0, 4.0, 8.0])

    print(f"line change from {low} to {high}")
    if enough:
        expected = np.interp(high, supply, value) - np.interp(low, supply, value)
        assert settle.line_change(supply, value, low, high) == pytest.approx(expected)
    else:
        with pytest.raises(ValueError, match="fewer than 2"):
            settle.line_change(supply, value, low, high)


@pytest.mark.parametrize(
    "supply, value, low, high, message",
    [
        ([], [], 3.0, 3.6, "at least 2"),
        ([3.0, 3.3, 3.6], [1.8, 1.8], 3.0, 3.6, "unequal lengths"),
        ([3.0, 3.3, 3.6], [1.8, np.inf, 1.8], 3.0, 3.6, "non-finite"),
        ([3.0, 3.3, 3.3], [1.8, 1.8, 1.8], 3.0, 3.3, "not strictly increasing"),
        ([3.0, 3.3, 3.6], [1.8, 1.8, 1.8], 3.6, 3.0, "not below"),
        ([3.0, 3.3, 3.6], [1.8, 1.8, 1.8], 3.3, 3.3, "not below"),
        ([3.0, 3.3, 3.6], [1.8, 1.8, 1.8], 2.9, 3.6, "outside"),
        ([3.0, 3.3, 3.6], [1.8, 1.8, 1.8], 3.0, 3.7, "outside"),
        ([3.0, 3.3, 3.6], [1.8, 1.8, 1.8], np.nan, 3.6, "not finite"),
    ],
)
def test_line_change_refusals(supply, value, low, high, message):
    print("line change refuses:", message)
    with pytest.raises(ValueError, match=message):
        settle.line_change(supply, value, low, high)
