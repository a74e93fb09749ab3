"""Tests of the rail's mismatch figures."""

import pytest

from segdblin.study import rail_mismatch
from segdblin.ngspice import OutputError

NOMINAL = (2.38, 2.38, -20e-6)


def test_spread_against_a_hand_figure():
    # V_reg of 2.37 and 2.39 V: sigma 14.14 mV; offsets of 1 and 3 mV: mean 2, sigma 1.414 mV
    samples = [(2.37, 2.369, -20e-6), (2.39, 2.387, -20e-6)]
    figures = rail_mismatch.spread(NOMINAL, samples)
    print(figures)
    assert figures["vreg_sigma_mv"] == pytest.approx(14.142, abs=1e-3)
    assert figures["offset_mean_mv"] == pytest.approx(2.0, abs=1e-9)
    assert figures["offset_sigma_mv"] == pytest.approx(1.4142, abs=1e-4)
    assert figures["supply_ua"] == pytest.approx(20.0)


@pytest.mark.parametrize("order", [(2.37, 2.395), (2.395, 2.37)])
def test_worst_shift_in_either_order(order):
    samples = [(level, level, -20e-6) for level in order]
    worst = rail_mismatch.spread(NOMINAL, samples)["vreg_worst_mv"]
    print(f"samples {order}: worst shift {worst:.2f} mV")
    assert worst == pytest.approx(15.0)


@pytest.mark.parametrize("samples, message", [
    ([(2.38, 2.38, -20e-6)], "at least 2"),
    ([(2.38, 2.38), (2.38, 2.38)], "rows"),
    ([(2.38, float("nan"), -20e-6), (2.38, 2.38, -20e-6)], "finite"),
])
def test_garbled_samples_fail(samples, message):
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        rail_mismatch.spread(NOMINAL, samples)


@pytest.mark.parametrize("log, message", [
    ("", "0 times"),
    ("rail.result 2.38 2.38 -2e-05\nrail.result 2.38 2.38 -2e-05\n", "2 times"),
    ("rail.result 2.38 oops -2e-05\n", "cannot read"),
])
def test_garbled_log_fails(log, message):
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        rail_mismatch.read_result(log)


def test_design_is_the_last_attempt():
    assert rail_mismatch.ATTEMPTS[-1].sizing == rail_mismatch.RailSizing()
    decks = [rail_mismatch.deck(rail_mismatch.ATTEMPTS[-1], seed) for seed in (None, 7)]
    assert " tt\n" in decks[0] and "seed=" not in decks[0]
    assert " tt_mm\n" in decks[1] and "seed=7" in decks[1]
