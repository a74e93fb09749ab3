"""Tests of the bias landing figures"""

import math

import numpy as np
import pytest

from segdblin.ngspice import OutputError
from segdblin.study import bias_landing, neg_corners
from segdblin.study.bias_landing import Landing

CONTROL = bias_landing.SIZING.control_points()
OFFSETS = bias_landing.SIZING.bias_points()


def exponential(control, bump_db=0.0):
    """V_yx falling 20 dB over the window, with a bump of bump_db in the middle of it."""
    position = (control - control[0]) / (control[-1] - control[0])
    return 10 ** ((-20 * position + bump_db * np.sin(np.pi * position)) / 20)


# symmetry figure
def test_exponential_curve_is_symmetric():
    figure = bias_landing.symmetry_db(CONTROL, exponential(CONTROL))
    print(f"exponential V_yx over {CONTROL[0]:.2f} to {CONTROL[-1]:.2f} V: {figure:+.2e} dB")
    assert bias_landing.CENTRE == pytest.approx((CONTROL[0] + CONTROL[-1]) / 2)
    assert figure == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump_db", [1.0, -1.0])
def test_moved_midpoint_gives_twice_its_move_with_the_opposite_sign(bump_db):
    # the centre, 1.805 V, lies between the points at 1.80 and 1.81 V, where the bump is almost whole
    position = (np.array([1.80, 1.81]) - CONTROL[0]) / (CONTROL[-1] - CONTROL[0])
    moved = bump_db * np.sin(np.pi * position).mean()
    figure = bias_landing.symmetry_db(CONTROL, exponential(CONTROL, bump_db))
    print(f"midpoint moved {bump_db:+.1f} dB: {figure:+.4f} dB, by hand {-2 * moved:+.4f} dB")
    assert figure == pytest.approx(-2 * moved, abs=1e-9)
    assert math.copysign(1, figure) == -math.copysign(1, bump_db)


def test_rising_curve_gives_the_same_figure():
    # the figure is the second difference of the dB curve, so it holds when V_yx rises with V_ctrl
    falling = bias_landing.symmetry_db(CONTROL, exponential(CONTROL, 1.0))
    rising = bias_landing.symmetry_db(CONTROL, exponential(CONTROL, 1.0)[::-1])
    print(f"falling {falling:+.4f} dB, rising {rising:+.4f} dB")
    assert rising == pytest.approx(falling, abs=1e-9)


def test_lifted_low_end_counts_positive():
    # lift V_yx,lo by 2 dB with the middle and the high end kept
    yx = exponential(CONTROL)
    yx[0] *= 10 ** (2 / 20)
    figure = bias_landing.symmetry_db(CONTROL, yx)
    print(f"V_yx,lo lifted by 2 dB: {figure:+.4f} dB")
    assert figure == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_centre_between_two_points_is_interpolated_in_db(reverse):
    # 0 and 40 dB either side of the centre give 20 dB there; linear interpolation would give 34.07 dB
    control = np.array([1.0, 1.8, 1.9, 2.6])
    yx = np.array([1000.0, 1.0, 100.0, 1000.0])
    if reverse:
        control, yx = control[::-1], yx[::-1]
    figure = bias_landing.symmetry_db(control, yx, centre=1.85)
    print(f"control {'falling' if reverse else 'rising'}: {figure:.4f} dB, by hand 80 dB")
    assert figure == pytest.approx((60 - 20) - (20 - 60), abs=1e-9)


@pytest.mark.parametrize("centre", [1.38, 2.23, 1.0, 2.5])
def test_centre_outside_the_control_range_fails(centre):
    print(f"refused: centre {centre} V")
    with pytest.raises(OutputError, match="outside the control range"):
        bias_landing.symmetry_db(CONTROL, exponential(CONTROL), centre=centre)


@pytest.mark.parametrize("control, message", [
    ([1.4, 1.6, 1.5, 1.8, 2.0], "monotonic"),
    ([1.4, 1.6, 1.6, 1.8, 2.0], "monotonic"),
    ([1.4, 1.6, float("nan"), 1.8, 2.0], "non-finite"),
    ([1.4, 1.6, None, 1.8, 2.0], "non-finite"),
    ([1.4, 1.6, "1.7V", 1.8, 2.0], "could not convert"),
    ([1.4, 1.6, 1.7, 1.8], "unequal lengths"),
    ([[1.4, 1.6, 1.7, 1.8, 2.0]], "one-dimensional"),
])
def test_garbled_control_axis_fails(control, message):
    print("refused:", control)
    with pytest.raises(ValueError, match=message):
        bias_landing.symmetry_db(control, [1.0, 0.8, 0.6, 0.4, 0.2], centre=1.75)


@pytest.mark.parametrize("yx, message", [
    ([1.0, 0.8, 0.0, 0.4, 0.2], "at or below zero"),
    ([1.0, 0.8, 0.6, 0.4, -0.2], "at or below zero"),
    ([1.0, 0.8, float("inf"), 0.4, 0.2], "non-finite"),
])
def test_values_without_a_db_fail(yx, message):
    print("refused:", yx)
    with pytest.raises(ValueError, match=message):
        bias_landing.symmetry_db([1.4, 1.6, 1.7, 1.8, 2.0], yx, centre=1.75)


# distance outside the band
def landing(bias_v, band, corner="tt", temperature=27, supply=3.3, span_db=14.0, error_db=0.2):
    return Landing(corner, temperature, supply, bias_v, 1.206, 2.45, band, span_db, error_db, 0.0, 3.0)


@pytest.mark.parametrize("bias_v, outside", [
    (1.42, 0.0), (1.40, 0.0), (1.44, 0.0), (1.395, 5.0), (1.4501, 10.1), (1.0, 400.0),
])
def test_distance_outside_the_band(bias_v, outside):
    found = landing(bias_v, (1.40, 1.44)).outside_mv
    print(f"V_bias {bias_v} V against 1.40 to 1.44 V: {found:.3f} mV outside")
    assert found == pytest.approx(outside, abs=1e-9)


def test_no_band_is_infinitely_far():
    assert landing(1.42, ()).outside_mv == math.inf


# operating points echoed by the deck
def echo(temperature, supply, values=("1.301e+00", "1.206e+00", "2.451e+00", "3.2e-06")):
    return f"landing.point {temperature} {supply:.1f} {' '.join(values)}\n"


LOG = "".join(echo(temperature, supply) for temperature in bias_landing.TEMPERATURES
              for supply in bias_landing.SUPPLIES)


def test_echoed_points_read_back():
    points = bias_landing.read_delivered("ngspice banner\n" + LOG + "landing.end\n")
    print(f"{len(points)} points, 27 C 3.3 V: {points[(27, 3.3)]}")
    assert set(points) == {(temperature, supply) for temperature in bias_landing.TEMPERATURES
                           for supply in bias_landing.SUPPLIES}
    assert points[(-40, 3.0)] == pytest.approx([1.301, 1.206, 2.451, 3.2e-6])


@pytest.mark.parametrize("log, message", [
    ("", "no operating point"),
    (LOG.replace(echo(125, 3.6), ""), "no operating point at 125 C 3.6 V"),
    (LOG.replace(echo(27, 3.3), echo(27, 3.3).replace("2.451e+00", "2.45le+00")), "cannot read"),
    (LOG.replace(echo(27, 3.3), echo(27, 3.3).replace("3.2e-06", "nan")), "non-finite"),
    (LOG.replace(echo(27, 3.3), echo(27, 3.3).replace("1.301e+00", "inf")), "non-finite"),
    (LOG.replace(echo(27, 3.3), echo(27, 3.3).replace(" 3.2e-06", "")), "no operating point at 27 C 3.3 V"),
    (LOG + echo(27, 3.3, ("1.4", "1.206", "2.451", "3.2e-06")), "printed twice"),
    (LOG.replace("landing.point 27 3.3 ", "landing.point 27 3.3x "), "cannot read"),
])
def test_garbled_echo_fails(log, message):
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        bias_landing.read_delivered(log)


# band and figures at the delivered V_bias
PASSING = (-0.05, 0.03)
DELIVERED = (1.301, 1.206, 2.451, 3.2e-6)


def cpn_level(offset, position):
    """V_cpn in dB: a span of 14 dB at zero offset, straight inside PASSING and bowed by 2 dB outside it."""
    span = 14.0 + 10 * offset
    bow = 0.1 + abs(offset) if PASSING[0] - 1e-9 <= offset <= PASSING[1] + 1e-9 else 2.0
    return -span * position + bow * np.sin(np.pi * position)


def synthetic_table():
    """The columns that parse_table returns for the deck, on a made-up NEG and converter."""
    position = (CONTROL - CONTROL[0]) / (CONTROL[-1] - CONTROL[0])
    cpn = np.concatenate([0.2 * 10 ** (cpn_level(offset, position) / 20) for offset in OFFSETS])
    yx = np.concatenate([exponential(CONTROL, 0.5 + 10 * offset) for offset in OFFSETS])
    rows = OFFSETS.size * CONTROL.size
    table = {
        "v(vctrl)": np.tile(CONTROL, OFFSETS.size),
        "v(voff)": np.repeat(OFFSETS, CONTROL.size),
        "v(vx)": np.full(rows, 0.3),
        "v(vy)": 0.3 + 0.1 * yx,
        "v(vcn)": 0.5 + cpn,
        "v(vcp)": np.full(rows, 0.5),
        "v(vreg)": np.full(rows, 2.451),
        "i(vneg)": np.full(rows, 10e-6),
        "i(vconverter)": np.full(rows, 20e-6),
        neg_corners.M1_THRESHOLD: np.full(rows, 0.9),
        neg_corners.M6_THRESHOLD: np.full(rows, 0.35),
        neg_corners.M7_THRESHOLD: np.full(rows, 0.3),
    }
    assert tuple(table) == bias_landing.SAVED
    return table


def test_band_and_figures_at_the_delivered_bias():
    point = bias_landing.land(synthetic_table(), "tt", 27, 3.3, DELIVERED)
    print(point)
    print(bias_landing.format_landing(point))

    # check the band, moved onto the delivered V_bias
    assert point.band == pytest.approx((DELIVERED[0] + PASSING[0], DELIVERED[0] + PASSING[1]), abs=1e-9)
    assert point.outside_mv == 0.0

    # check the figures of the row at zero offset
    position = (CONTROL - CONTROL[0]) / (CONTROL[-1] - CONTROL[0])
    middle = (np.array([1.80, 1.81]) - CONTROL[0]) / (CONTROL[-1] - CONTROL[0])
    assert point.span_db == pytest.approx(14.0, abs=1e-9)
    assert point.error_db == pytest.approx(0.1 * np.sin(np.pi * position).mean(), abs=1e-9)
    assert point.symmetry_db == pytest.approx(-2 * 0.5 * np.sin(np.pi * middle).mean(), abs=1e-9)
    assert (point.bias_v, point.core_v, point.vreg_v) == DELIVERED[:3]
    assert point.bias_current_ua == pytest.approx(3.2)


def test_no_passing_offset_gives_no_band():
    table = synthetic_table()
    table["i(vneg)"] = np.full(table["i(vneg)"].size, 2 * neg_corners.NEG_MAX_A)
    point = bias_landing.land(table, "tt", 27, 3.3, DELIVERED)
    print(bias_landing.format_landing(point))
    assert point.band == () and point.outside_mv == math.inf


@pytest.mark.parametrize("column, shift, message", [
    ("v(voff)", 0.01, "offset sweep"),
    ("v(voff)", -0.01, "offset sweep"),
    ("v(vctrl)", 0.01, "control sweep"),
])
def test_wrong_sweep_grid_fails(column, shift, message):
    table = synthetic_table()
    table[column] = table[column] + shift
    print(f"refused: {column} moved by {shift:+g} V")
    with pytest.raises(OutputError, match=message):
        bias_landing.land(table, "tt", 27, 3.3, DELIVERED)


def test_offsets_in_the_wrong_order_fail():
    table = synthetic_table()
    table["v(voff)"] = np.tile(OFFSETS, CONTROL.size)
    table["v(vctrl)"] = np.repeat(CONTROL, OFFSETS.size)
    with pytest.raises(OutputError, match="sweep does not match"):
        bias_landing.land(table, "tt", 27, 3.3, DELIVERED)


# summary line
@pytest.mark.parametrize("reverse", [False, True])
def test_summary_names_the_worst_point_in_either_order(reverse):
    points = [
        landing(1.46, (1.40, 1.44), "ss", 125, 3.6, span_db=13.5, error_db=0.21),
        landing(1.39, (1.40, 1.44), "ff", -40, 3.0, span_db=12.5, error_db=0.12),
        landing(1.42, (1.40, 1.44), "tt", 27, 3.3, span_db=14.0, error_db=0.35),
    ]
    text = bias_landing.summary(points[::-1] if reverse else points)
    print(text)
    assert "inside the band at 1 of 3 points" in text
    assert "farthest outside 20 mV (ss, 125 C, 3.6 V)" in text
    assert "span and error met at 3" in text
    assert "least span 12.50 dB" in text and "worst error 0.350 dB" in text


def test_summary_counts_a_point_without_band_as_the_worst():
    text = bias_landing.summary([landing(1.46, (1.40, 1.44), "ss"), landing(1.42, (), "fs", -40, 3.0)])
    print(text)
    assert "inside the band at 0 of 2 points" in text
    assert "farthest outside inf mV (fs, -40 C, 3.0 V)" in text


def test_summary_of_no_points_fails():
    with pytest.raises(OutputError, match="no points"):
        bias_landing.summary([])
