import math
import os
import pathlib

import numpy as np
import pytest

from segdblin.study import dual_taylor
from segdblin.study.dual_taylor import FIVE_AND_A_HALF_PERCENT, LIMITS, ONE_DB, PUBLISHED, Limit, x_range
from segdblin.ngspice import OutputError, read_printed

X = np.linspace(-2, 2, 401)
CENTRE = 200


def test_lifts_against_a_hand_calculation():
    # G_1(0.42) = 1.8 - 1.15 x 0.42 - sqrt(0.64 - 0.22 x 0.42 - 0.37 x 0.42^2) = 1.317 - sqrt(0.482332)
    #           = 1.317 - 0.694501 = 0.622499, so dY_1 = -20 log10 0.622499 = 4.1172 dB
    # G_2(-0.44) = -1.95 + 2.74 x 0.44 + sqrt(8.73 - 10.2 x 0.44 + 7.6 x 0.44^2) = -0.7444 + sqrt(5.71336)
    #            = -0.7444 + 2.390264 = 1.645864, so dY_2 = 20 log10 1.645864 = 4.3279 dB
    lift1, lift2 = dual_taylor.lifts_db(0.42, 0.44)
    print(f"dual Taylor: dY_1 {lift1:.4f} dB and dY_2 {lift2:.4f} dB, 4.1172 and 4.3279 by hand")
    assert lift1 == pytest.approx(4.1172, abs=1e-4)
    assert lift2 == pytest.approx(4.3279, abs=1e-4)


@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_published_lifts_are_recomputed(limit):
    published = PUBLISHED[limit.name]
    lift1, lift2 = dual_taylor.lifts_db(published.shift1, published.shift2)
    print(f"dual Taylor {limit.name}: dY {lift1:.3f} and {lift2:.3f} dB beside {published.lift1_db} and "
          f"{published.lift2_db}")
    assert lift1 == pytest.approx(published.lift1_db, abs=6e-4)
    assert lift2 == pytest.approx(published.lift2_db, abs=6e-4)


def test_composite_meets_at_one():
    x = np.array([-1e-9, 0.0])
    print("dual Taylor: both shifted pieces are 1 at x = 0")
    assert dual_taylor.composite(x, 0.42, 0.44) == pytest.approx([1.0, 1.0], abs=1e-8)


@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_an_exact_exponential_gives_the_whole_range(limit):
    print(f"dual Taylor {limit.name}: exp(-x) stays within the limit from -2 to 2")
    found = x_range(X, np.exp(-X), CENTRE, [1.0], limit)
    assert (found.low, found.high) == (-2.0, 2.0)
    assert found.low_is_end and found.high_is_end
    assert abs(found.worst_error) < 1e-12
    assert found.span == pytest.approx(4.0)
    searched = dual_taylor.curve_range(X, 3 * np.exp(-1.7 * X), limit)
    assert (searched.low, searched.high) == (-2.0, 2.0)


def stepped(limit, factor, side):
    """exp(-x) with an error of factor times the limit from x = 0.5 up, or from x = -0.5 down."""
    error = limit.value * factor
    ratio = 10 ** (error / 20) if limit.in_db else 1 + error
    mask = X >= 0.5 - 1e-9 if side > 0 else X <= -0.5 + 1e-9
    return np.exp(-X) * np.where(mask, ratio, 1.0)


@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_a_curve_just_past_the_limit_is_cut_there(limit, sign, side):
    print(f"dual Taylor {limit.name}: an error of {sign * 1.001:+.3f} times the limit from x = {0.5 * side} out "
          f"cuts the range there, {sign * 0.999:+.3f} times does not")
    past = x_range(X, stepped(limit, sign * 1.001, side), CENTRE, [1.0], limit)
    edge = past.high if side > 0 else -past.low
    assert 0.49 < edge < 0.5
    assert not (past.high_is_end if side > 0 else past.low_is_end)
    within = x_range(X, stepped(limit, sign * 0.999, side), CENTRE, [1.0], limit)
    assert (within.low, within.high) == (-2.0, 2.0)
    assert within.worst_error == pytest.approx(sign * 0.999 * limit.value, rel=1e-9)


@pytest.mark.parametrize("bumps", [(0.02, 0.04), (0.04, 0.02)])
def test_worst_point_in_either_order(bumps):
    print(f"dual Taylor: bumps of {bumps[0]:.0%} at x = -1 and {bumps[1]:.0%} at x = 1, the larger is the worst")
    curve = np.exp(-X)
    curve[np.argmin(np.abs(X + 1))] *= 1 + bumps[0]
    curve[np.argmin(np.abs(X - 1))] *= 1 + bumps[1]
    found = x_range(X, curve, CENTRE, [1.0], FIVE_AND_A_HALF_PERCENT)
    assert found.worst_error == pytest.approx(0.04, rel=1e-9)
    assert found.worst_x == pytest.approx(-1.0 if bumps[0] > bumps[1] else 1.0)


@pytest.mark.parametrize("slopes", [[1.0, 1.3], [1.3, 1.0]])
def test_widest_slope_in_either_order(slopes):
    print(f"dual Taylor: slopes {slopes} tried on exp(-x), the exact one is kept")
    found = x_range(X, np.exp(-X), CENTRE, slopes, ONE_DB)
    assert found.slope == 1.0 and (found.low, found.high) == (-2.0, 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_of_several_in_either_order(order):
    ranges = [x_range(X, np.exp(-X), CENTRE, [slope], ONE_DB) for slope in (1.0, 1.2)][::order]
    print(f"dual Taylor: spans {[round(each.span, 3) for each in ranges]}, the greater is kept")
    assert dual_taylor.widest(ranges).slope == 1.0
    with pytest.raises(ValueError, match="no ranges"):
        dual_taylor.widest([])


@pytest.mark.parametrize("x, y, reference, slopes, message", [
    (X[:-1], np.exp(-X), CENTRE, [1.0], "unequal lengths"),
    (X, np.where(X == X[10], np.nan, np.exp(-X)), CENTRE, [1.0], "non-finite"),
    (X, np.where(X > 1, -1.0, np.exp(-X)), CENTRE, [1.0], "at or below zero"),
    (X[::-1], np.exp(-X), CENTRE, [1.0], "not strictly increasing"),
    (X[:2], np.exp(-X[:2]), 0, [1.0], "at least 3"),
    (X, np.exp(-X), 401, [1.0], "not a sample"),
    (X, np.exp(-X), CENTRE, [0.0], "positive numbers"),
    (X, np.exp(-X), CENTRE, [], "positive numbers"),
])
def test_garbled_input_is_refused(x, y, reference, slopes, message):
    print(f"dual Taylor: refused, {message}")
    with pytest.raises(ValueError, match=message):
        x_range(x, y, reference, slopes, ONE_DB)


def test_a_limit_out_of_range_is_refused():
    with pytest.raises(ValueError, match="out of range"):
        x_range(X, np.exp(-X), CENTRE, [1.0], Limit("0 %", 0.0, False))
    with pytest.raises(ValueError, match="out of range"):
        x_range(X, np.exp(-X), CENTRE, [1.0], Limit("100 %", 1.0, False))
    with pytest.raises(ValueError, match="does not fall"):
        dual_taylor.curve_range(X, np.exp(X), ONE_DB)


@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_table_iii_ranges_beside_the_thesis(limit):
    published = PUBLISHED[limit.name]
    found = dual_taylor.composite_range(published.shift1, published.shift2, limit)
    print(f"dual Taylor {limit.name}: x {found.low:.3f} to {found.high:.3f}, range {found.span:.3f}; thesis "
          f"{published.low} to {published.high}, {published.width}")
    assert found.span == pytest.approx(published.width, abs=0.02)
    assert found.low == pytest.approx(published.low, abs=0.015)
    assert found.high == pytest.approx(published.high, abs=0.015)

    # a second calculation: at both edges the composite, evaluated there, is at the limit
    for edge in (found.low, found.high):
        ratio = dual_taylor.composite(edge, published.shift1, published.shift2) * math.exp(found.slope * edge)
        error = 20 * math.log10(ratio) if limit.in_db else ratio - 1
        assert abs(error) == pytest.approx(limit.value, rel=1e-3)


@pytest.fixture(scope="module")
def neg_curve(tmp_path_factory):
    # give the folder relative to the working folder, as make study does
    folder = tmp_path_factory.mktemp("dual_taylor")
    before = os.getcwd()
    os.chdir(folder.parent)
    try:
        return dual_taylor.neg_curve(pathlib.Path(folder.name))
    finally:
        os.chdir(before)


@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_neg_range_against_a_second_calculation(neg_curve, limit):
    control, vyx, _ = neg_curve
    found = dual_taylor.curve_range(control, vyx, limit)
    print(f"NEG {limit.name}: V_ctrl {found.low:.3f} to {found.high:.3f} V, x range {found.span:.3f} "
          f"({found.span_db:.2f} dB)")
    assert control[0] == pytest.approx(0.6) and control[-1] == pytest.approx(3.0) and control.size == 481

    # a second calculation: the curve, interpolated at each edge, is at the limit of the ideal there
    for edge, at_end in ((found.low, found.low_is_end), (found.high, found.high_is_end)):
        ideal = np.interp(found.reference, control, vyx) * math.exp(-found.slope * (edge - found.reference))
        ratio = np.interp(edge, control, vyx) / ideal
        error = 20 * math.log10(ratio) if limit.in_db else ratio - 1
        print(f"NEG {limit.name}: at {edge:.4f} V the error is {error:+.4f}")
        if not at_end:
            assert abs(error) == pytest.approx(limit.value, rel=0.01)

    # and the curve's own fall over the range is the ideal's within the limit at each end
    low, high = np.interp([found.low, found.high], control, vyx)
    fall_db = 20 * math.log10(low / high)
    allowed = 2 * limit.value if limit.in_db else 20 * math.log10((1 + limit.value) / (1 - limit.value))
    print(f"NEG {limit.name}: V_yx falls {fall_db:.2f} dB over the range, the ideal {found.span_db:.2f} dB")
    assert abs(fall_db - found.span_db) <= allowed * (1 + 1e-6)
    assert found.low < 1.805 < found.high


def test_neg_report(neg_curve):
    text = dual_taylor.neg_report(*neg_curve)
    print(text)
    assert "481 points" in text and "spans 13.36 dB of V_yx with 0.276 dB" in text
    assert "5.5 %: V_ctrl" in text and "1 dB: V_ctrl" in text


def test_printed_table_reader():
    text = "\n".join(["Index   v-sweep   v(vx)   v(vy)   vyx", "-" * 20,
                      "0\t1.0\t0.1\t0.9\t0.8", "1\t1.1\t0.2\t0.9\t0.7", "2\t1.2\t0.3\t0.9\t0.6", "", "span_db = 1"])
    print("printed tables: a good one is read, a missing, doubled or garbled one is refused")
    table = read_printed(text, ["v(vx)", "v(vy)", "vyx"])
    assert table["v-sweep"].tolist() == [1.0, 1.1, 1.2] and table["vyx"].tolist() == [0.8, 0.7, 0.6]
    with pytest.raises(OutputError, match="printed 0 times"):
        read_printed(text.replace("vyx", "vxy"), ["v(vx)", "v(vy)", "vyx"])
    with pytest.raises(OutputError, match="printed 2 times"):
        read_printed(text + "\n" + text, ["v(vx)", "v(vy)", "vyx"])
    with pytest.raises(OutputError, match="cannot read row"):
        read_printed(text.replace("0.7", "0.7 0.1"), ["v(vx)", "v(vy)", "vyx"])
    with pytest.raises(OutputError, match="cannot read row"):
        read_printed(text.replace("0.7", "0.7x"), ["v(vx)", "v(vy)", "vyx"])
    with pytest.raises(OutputError, match="cannot read row"):
        read_printed(text.replace("\n1\t", "\n2\t"), ["v(vx)", "v(vy)", "vyx"])
    with pytest.raises(OutputError, match="non-finite"):
        read_printed(text.replace("0.7", "nan"), ["v(vx)", "v(vy)", "vyx"])
    with pytest.raises(OutputError, match="2 rows"):
        read_printed(text.replace("2\t1.2\t0.3\t0.9\t0.6", ""), ["v(vx)", "v(vy)", "vyx"])


def test_a_missing_model_library_fails(tmp_path, monkeypatch, capsys):
    print("dual Taylor: with no kit under PDK_ROOT the study stops with status 1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert dual_taylor.main(["--out", str(tmp_path / "out")]) == 1
    assert "model library" in capsys.readouterr().err


def test_a_slope_of_one_cuts_the_low_side():
    x, y, centre = dual_taylor.composite_curve(0.42, 0.44)
    held = x_range(x, y, centre, [1.0], FIVE_AND_A_HALF_PERCENT)
    print(f"dual Taylor 5.5 %: with the ideal's slope held at 1 the range is {held.low:.3f} to {held.high:.3f}")
    assert held.low == pytest.approx(-0.395, abs=0.002)
    assert held.high == pytest.approx(1.121, abs=0.002)
