import math

import numpy as np
import pytest

from segdblin.handcalc import HandCalcError, agree, constant_gm_current, square_law_fit


@pytest.mark.parametrize("simulated", [1.0099, 0.9901])
def test_just_inside_the_tolerance_passes_on_both_sides(simulated):
    print(agree("ratio", simulated, 1.0, 0.01))


@pytest.mark.parametrize("simulated", [1.0101, 0.9899])
def test_just_past_the_tolerance_is_refused_on_both_sides(simulated):
    with pytest.raises(HandCalcError, match="tolerance 1 %"):
        agree("ratio", simulated, 1.0, 0.01)


@pytest.mark.parametrize("simulated, hand", [(2.0, 1.0), (1.0, 2.0), (-1.0, 1.0)])
def test_a_factor_of_2_or_a_wrong_sign_is_refused(simulated, hand):
    with pytest.raises(HandCalcError):
        agree("ratio", simulated, hand, 0.4)


@pytest.mark.parametrize("simulated, hand, tolerance", [
    (float("nan"), 1.0, 0.01), (1.0, float("inf"), 0.01), (1.0, 0.0, 0.01),
    (1.0, 1.0, 0.0), (1.0, 1.0, 1.0), (True, 1.0, 0.01), ("1", 1.0, 0.01),
])
def test_undecidable_comparisons_fail(simulated, hand, tolerance):
    with pytest.raises(HandCalcError):
        agree("ratio", simulated, hand, tolerance)


def test_constant_gm_current_by_hand():
    # K 100 uA/V2, R 10 kOhm, m 4: 2 (1/2)^2 / (1e-4 1e8) = 50 uA, where g_m = sqrt(2 K I) = 100 uS gives g_m R = 1
    current = constant_gm_current(100e-6, 10e3, 4)
    print(f"K 100 uA/V2, R 10 kOhm, m 4: {current * 1e6:.4f} uA")
    assert current == pytest.approx(50e-6, rel=1e-12)
    assert math.sqrt(2 * 100e-6 * current) * 10e3 == pytest.approx(2 * (1 - 1 / math.sqrt(4)), rel=1e-12)


@pytest.mark.parametrize("ratio, current", [(2, 2 * (1 - 1 / math.sqrt(2)) ** 2 * 1e-4), (9, 8 / 9 * 1e-4)])
def test_constant_gm_current_follows_the_ratio(ratio, current):
    found = constant_gm_current(100e-6, 10e3, ratio)
    print(f"m {ratio}: {found * 1e6:.4f} uA")
    assert found == pytest.approx(current, rel=1e-12)


def test_constant_gm_current_falls_with_the_square_of_r():
    assert constant_gm_current(100e-6, 5e3, 4) == pytest.approx(4 * constant_gm_current(100e-6, 10e3, 4), rel=1e-12)


@pytest.mark.parametrize("k, resistance, ratio", [
    (0.0, 10e3, 4), (-1e-4, 10e3, 4), (math.nan, 10e3, 4), (1e-4, 0.0, 4), (1e-4, math.inf, 4),
    (1e-4, 10e3, 1), (1e-4, 10e3, 0.5), (1e-4, 10e3, True), ("1e-4", 10e3, 4),
])
def test_constant_gm_current_refuses_what_has_no_current(k, resistance, ratio):
    print("refused:", k, resistance, ratio)
    with pytest.raises(HandCalcError):
        constant_gm_current(k, resistance, ratio)


VOLTAGE = np.arange(0.3, 1.5, 0.001)


def square_law(k, threshold, voltage=VOLTAGE):
    return k / 2 * np.clip(voltage - threshold, 0, None) ** 2 + 1e-12


@pytest.mark.parametrize("around", [1e-6, 20e-6])
def test_square_law_fit_gives_back_k_and_threshold(around):
    k, threshold = square_law_fit(VOLTAGE, square_law(250e-6, 0.7), around)
    print(f"around {around * 1e6:g} uA: K {k * 1e6:.4f} uA/V2, V_th {threshold:.5f} V")
    assert k == pytest.approx(250e-6, rel=1e-4)
    assert threshold == pytest.approx(0.7, abs=1e-4)


def test_square_law_fit_takes_only_the_points_near_the_current():
    # a device whose K doubles above 10 uA is fitted with the K below it at 1 uA and above it at 40 uA
    current = np.where(VOLTAGE < 0.7 + math.sqrt(2 * 10e-6 / 250e-6), square_law(250e-6, 0.7),
                       square_law(500e-6, 0.7 + math.sqrt(2 * 10e-6 / 250e-6) - math.sqrt(2 * 10e-6 / 500e-6)))
    low = square_law_fit(VOLTAGE, current, 1e-6)[0]
    high = square_law_fit(VOLTAGE, current, 40e-6)[0]
    print(f"K {low * 1e6:.2f} uA/V2 at 1 uA, {high * 1e6:.2f} uA/V2 at 40 uA")
    assert low == pytest.approx(250e-6, rel=1e-4) and high == pytest.approx(500e-6, rel=1e-4)


@pytest.mark.parametrize("voltage, current, around, message", [
    (VOLTAGE, square_law(250e-6, 0.7), 1.0, "does not reach"),
    (VOLTAGE, square_law(250e-6, 0.7), 1e-13, "does not reach"),
    (VOLTAGE[::100], square_law(250e-6, 0.7, VOLTAGE[::100]), 1e-6, "at least 5"),
    (VOLTAGE[::-1], square_law(250e-6, 0.7, VOLTAGE[::-1]), 1e-6, "does not rise"),
    (VOLTAGE, np.where(VOLTAGE > 1.0, math.nan, square_law(250e-6, 0.7)), 1e-6, "non-finite"),
    (VOLTAGE[:-1], square_law(250e-6, 0.7), 1e-6, "gate voltages against"),
    (VOLTAGE, square_law(250e-6, 0.7), 0.0, "not a positive"),
])
def test_square_law_fit_refuses_what_it_cannot_fit(voltage, current, around, message):
    print("refused:", message)
    with pytest.raises(HandCalcError, match=message):
        square_law_fit(voltage, current, around)
