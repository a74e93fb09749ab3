"""Tests of the bias mismatch figures"""

import math

import pytest

from segdblin.ngspice import OutputError
from segdblin.study import bias_mismatch

BAND = (1.29, 1.34)


def test_spread_against_a_hand_figure():
    # V_bias of 1.30, 1.31 and 1.33 V: mean 1.3133 V, deviations of -40/3, -10/3 and 50/3 mV,
    # sigma sqrt(4200 / 18) = 15.275 mV and range 30 mV; VCORE of 1.206, 1.208 and 1.206 V: sigma sqrt(4 / 3) mV;
    # V_reg of 2.45, 2.45 and 2.46 V: sigma sqrt(100 / 3) mV
    samples = [(1.30, 1.206, 2.45), (1.31, 1.208, 2.45), (1.33, 1.206, 2.46)]
    figures = bias_mismatch.spread(samples, BAND)
    print(figures)
    assert figures["vbias_mean_v"] == pytest.approx(3.94 / 3, abs=1e-12)
    assert figures["vbias_sigma_mv"] == pytest.approx(math.sqrt(4200 / 18), abs=1e-6)
    assert figures["vbias_range_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["core_sigma_mv"] == pytest.approx(math.sqrt(4 / 3), abs=1e-6)
    assert figures["vreg_sigma_mv"] == pytest.approx(math.sqrt(100 / 3), abs=1e-6)
    assert figures["band_width_mv"] == pytest.approx(50.0, abs=1e-6)
    assert (figures["band_low_v"], figures["band_high_v"]) == BAND


@pytest.mark.parametrize("order", [(1.30, 1.32), (1.32, 1.30)])
def test_range_in_either_order(order):
    figures = bias_mismatch.spread([(level, 1.206, 2.45) for level in order], BAND)
    print(f"samples {order}: range {figures['vbias_range_mv']:.3f} mV, sigma {figures['vbias_sigma_mv']:.3f} mV")
    assert figures["vbias_range_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["vbias_sigma_mv"] == pytest.approx(math.sqrt(200), abs=1e-6)


@pytest.mark.parametrize("samples, message", [
    ([], "at least 2"),
    ([(1.30, 1.206, 2.45)], "at least 2"),
    ([(1.30, 1.206), (1.31, 1.206)], "at least 2"),
    ([(1.30, 1.206, 2.45, 0.0), (1.31, 1.206, 2.45, 0.0)], "at least 2"),
    ([1.30, 1.31, 1.32], "at least 2"),
    ([[(1.30, 1.206, 2.45)], [(1.31, 1.206, 2.45)]], "at least 2"),
    ([(1.30, float("nan"), 2.45), (1.31, 1.206, 2.45)], "non-finite"),
    ([(1.30, 1.206, 2.45), (float("inf"), 1.206, 2.45)], "non-finite"),
])
def test_garbled_samples_fail(samples, message):
    print("refused:", samples)
    with pytest.raises(OutputError, match=message):
        bias_mismatch.spread(samples, BAND)


@pytest.mark.parametrize("band", [(), (1.34, 1.29), (1.31, 1.31), (1.29, float("nan")), (float("nan"), 1.34)])
def test_band_without_width_fails(band):
    print("refused: band", band)
    with pytest.raises(OutputError, match="no width"):
        bias_mismatch.spread([(1.30, 1.206, 2.45), (1.31, 1.206, 2.45)], band)


def test_result_line_reads_back():
    values = bias_mismatch.read_result("ngspice banner\nbias.result 1.301e+00 1.206e+00 2.451e+00\nbias.end\n")
    print(values)
    assert values == pytest.approx((1.301, 1.206, 2.451))


@pytest.mark.parametrize("log, message", [
    ("", "0 times"),
    ("bias.result 1.301 1.206 2.451\nbias.result 1.301 1.206 2.451\n", "2 times"),
    ("bias.result 1.301 1.2O6 2.451\n", "cannot read"),
    ("bias.result 1.301 nan 2.451\n", "non-finite"),
    ("bias.result 1.301 1.206\n", "0 times"),
])
def test_garbled_log_fails(log, message):
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        bias_mismatch.read_result(log)


def test_deck_runs_the_mismatch_section_with_its_seed():
    text = bias_mismatch.deck(7)
    print(text.splitlines()[0])
    assert " tt_mm\n" in text and "seed=7" in text
    assert 'echo "bias.result $&v(vbias) $&v(core) $&v(vreg)"' in text
