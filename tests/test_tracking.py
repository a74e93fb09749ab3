"""V_cpn tracking study"""

import dataclasses
import math

import numpy as np
import pytest

from segdblin.benches.generator import BEST_BIAS
from segdblin.blocks.converter import ConverterSizing, converter_subcircuit
from segdblin.devices import Mosfet
from segdblin.handcalc import HandCalcError, square_law_k, square_law_voltage
from segdblin.ngspice import OutputError, RunError
from segdblin.study import neg_corners, tracking
from segdblin.study.tracking import HandCheck, TrackingError
from segdblin.units import um

CONTROL = tracking.control_points()
RATIO = 0.4


def straight(ratio=RATIO):
    """V_yx falling from 600 to 120 mV over the window, and V_cpn exactly ratio times it."""
    yx = np.linspace(0.6, 0.12, CONTROL.size)
    return yx, ratio * yx


def bumped(bumps):
    """V_cpn of straight() with bumps in volts added at the given indices."""
    yx, cpn = straight()
    cpn = cpn.copy()
    for index, volts in bumps.items():
        cpn[index] += volts
    return yx, cpn


def test_exact_tracking_has_no_deviation():
    print("tracking: V_cpn exactly 0.4 V_yx deviates by nothing and has a ratio of 0.4 at both ends")
    yx, cpn = straight()
    found = tracking.tracking(CONTROL, cpn, yx, RATIO)
    assert abs(found.worst_v) < 1e-15 and abs(found.worst_db) < 1e-12
    assert found.low_ratio == pytest.approx(RATIO) and found.high_ratio == pytest.approx(RATIO)


def test_a_bump_is_found_in_volts_and_in_db():
    print("tracking: V_cpn 3 mV low at V_ctrl 1.80 V is the largest deviation, -3 mV and its dB")
    at = int(np.argmin(np.abs(CONTROL - 1.80)))
    yx, cpn = bumped({at: -0.003})
    found = tracking.tracking(CONTROL, cpn, yx, RATIO)
    assert found.worst_v == pytest.approx(-0.003) and found.worst_v_control == pytest.approx(1.80)
    assert found.worst_db == pytest.approx(20 * math.log10(cpn[at] / (RATIO * yx[at])))
    assert found.worst_db_control == pytest.approx(1.80)


@pytest.mark.parametrize("first, second", [(0.003, 0.005), (0.005, 0.003), (-0.003, -0.005), (-0.005, -0.003)])
def test_the_largest_deviation_in_either_order(first, second):
    print(f"tracking: bumps of {first * 1e3:+.0f} and {second * 1e3:+.0f} mV on equal V_yx, the larger is reported")
    yx = np.full(CONTROL.size, 0.3)
    cpn = RATIO * yx
    cpn[10] += first
    cpn[60] += second
    found = tracking.tracking(CONTROL, cpn, yx, RATIO)
    larger = 10 if abs(first) > abs(second) else 60
    assert found.worst_v == pytest.approx(max(first, second, key=abs))
    assert found.worst_v_control == pytest.approx(CONTROL[larger])
    assert found.worst_db_control == pytest.approx(CONTROL[larger])


@pytest.mark.parametrize("swap", [False, True])
def test_volts_and_db_each_pick_their_own_point(swap):
    print("tracking: 4 mV on 240 mV is the largest in volts, 3 mV on 48 mV the largest in dB")
    yx, cpn = straight()
    high, low = (0, CONTROL.size - 1)
    if swap:
        yx, cpn = yx[::-1].copy(), cpn[::-1].copy()
        high, low = low, high
    cpn[high] += 0.004
    cpn[low] += 0.003
    found = tracking.tracking(CONTROL, cpn, yx, RATIO)
    assert found.worst_v == pytest.approx(0.004) and found.worst_v_control == pytest.approx(CONTROL[high])
    assert found.worst_db == pytest.approx(20 * math.log10(0.051 / 0.048))
    assert found.worst_db_control == pytest.approx(CONTROL[low])


def test_ratios_at_the_window_ends():
    yx, cpn = straight()
    cpn = cpn * np.linspace(0.8, 0.9, CONTROL.size)
    found = tracking.tracking(CONTROL, cpn, yx, RATIO)
    print(f"tracking: V_cpn/V_yx {found.low_ratio:.4f} at V_ctrl,lo and {found.high_ratio:.4f} at V_ctrl,hi")
    assert found.low_ratio == pytest.approx(0.32) and found.high_ratio == pytest.approx(0.36)


def garbled_curve(how):
    control, (yx, cpn), ratio = CONTROL.copy(), (array.copy() for array in straight()), RATIO
    if how == "length":
        cpn = cpn[:-1]
    elif how == "nan":
        cpn[5] = np.nan
    elif how == "inf":
        yx[7] = np.inf
    elif how == "control":
        control[3] = control[2]
    elif how == "yx zero":
        yx[4] = 0.0
    elif how == "cpn negative":
        cpn[-1] = -0.001
    elif how == "one point":
        control, yx, cpn = control[:1], yx[:1], cpn[:1]
    else:
        ratio = {"ratio zero": 0.0, "ratio negative": -0.4, "ratio nan": math.nan, "ratio bool": True}[how]
    return control, cpn, yx, ratio


@pytest.mark.parametrize("how", ["length", "nan", "inf", "control", "yx zero", "cpn negative", "one point",
                                 "ratio zero", "ratio negative", "ratio nan", "ratio bool"])
def test_a_curve_without_a_measure_is_refused(how):
    print(f"tracking: a curve with a fault ({how}) is refused")
    with pytest.raises(TrackingError):
        tracking.tracking(*garbled_curve(how))


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02), (-0.01, 0.03), (0.03, -0.01)])
def test_the_least_margin_in_either_order(first, second):
    print(f"tracking: margins of {first * 1e3:+.0f} mV (M4) and {second * 1e3:+.0f} mV (M5), the least is reported")
    margin_x = np.full(CONTROL.size, 0.2)
    margin_y = np.full(CONTROL.size, 0.2)
    margin_x[0], margin_y[40] = first, second
    found = tracking.smallest_margin(CONTROL, {"M4": margin_x, "M5": margin_y})
    expected = (first, "M4", CONTROL[0]) if first < second else (second, "M5", CONTROL[40])
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("margins", [{}, {"M4": np.zeros(3)}, {"M4": np.full(CONTROL.size, np.nan)}])
def test_a_margin_without_a_value_a_point_is_refused(margins):
    with pytest.raises(TrackingError):
        tracking.smallest_margin(CONTROL, margins)


def point(corner="tt", volts=-0.04, decibels=-1.5, swept=0.1, margin=0.1):
    card = tracking.Tracking(0.41, volts, 1.38, decibels, 1.5, 0.34, 0.35)
    return tracking.Point(corner, 27, 1.24, card, dataclasses.replace(card, worst_db=swept), 4e-6, 4e-5, 2e-6,
                          margin, "M4", 1.38)


@pytest.mark.parametrize("margin, saturated", [(-1e-6, False), (0.0, True), (1e-6, True)])
def test_a_margin_just_below_zero_leaves_saturation(margin, saturated):
    print(f"tracking: a margin of {margin * 1e6:+.0f} uV is {'saturated' if saturated else 'out of saturation'}")
    assert point(margin=margin).saturated is saturated
    text = tracking.report([point(margin=margin)], 0.41)
    assert ("leaves saturation at tt 27 C" in text) is not saturated


@pytest.mark.parametrize("name, field, first, second", [
    ("volts", "volts", -0.04, -0.05), ("volts", "volts", -0.05, -0.04), ("volts", "volts", 0.06, -0.05),
    ("decibels", "decibels", -1.5, -1.7), ("decibels", "decibels", -1.7, -1.5),
    ("swept", "swept", 0.1, -0.2), ("swept", "swept", -0.2, 0.1),
    ("margin", "margin", 0.1, -0.05), ("margin", "margin", -0.05, 0.1),
])
def test_the_worst_point_in_either_order(name, field, first, second):
    print(f"tracking: the worst {name} of {first:+g} and {second:+g}")
    points = [point("tt", **{field: first}), point("ss", **{field: second})]
    if name == "margin":
        expected = "tt" if first < second else "ss"
    else:
        expected = "tt" if abs(first) > abs(second) else "ss"
    assert tracking.worst(points)[name].corner == expected


def test_no_points_are_refused():
    with pytest.raises(TrackingError, match="no points"):
        tracking.worst([])


def check(simulated_n=1.23, simulated_p=1.0, hand_n=1.23, hand_p=1.0):
    return HandCheck(3.9e-6, 0.94e-6, 0.80, 0.80, 4.1e-5, 4.7e-5, simulated_n, simulated_p, hand_n, hand_p)


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
@pytest.mark.parametrize("which", ["V_cn", "V_cp"])
def test_the_hand_check_tolerance(which, factor, passes):
    print(f"tracking: {which} at {factor} times its hand figure {'passes' if passes else 'is refused'}")
    found = check(simulated_n=1.23 * factor) if which == "V_cn" else check(simulated_p=1.0 * factor)
    if passes:
        assert f"{which} (V): simulated" in tracking.hand_report(found, 5.6e-5)
    else:
        with pytest.raises(HandCalcError, match=rf"{which} \(V\).*tolerance 1 %"):
            tracking.hand_report(found, 5.6e-5)


def test_square_law_voltage_by_hand():
    # 2 uA in K 50 uA/V2 gives an overdrive of sqrt(2 x 2 / 50) = sqrt(0.08) V
    found = square_law_voltage(2e-6, 50e-6, 0.8)
    print(f"square law: 2 uA, K 50 uA/V2, V_th 0.8 V give {found:.6f} V")
    assert found == pytest.approx(0.8 + math.sqrt(0.08), rel=1e-12)


@pytest.mark.parametrize("current, k, threshold", [
    (0.0, 5e-5, 0.8), (-1e-6, 5e-5, 0.8), (1e-6, 0.0, 0.8), (1e-6, math.inf, 0.8), (1e-6, 5e-5, math.nan),
    (1e-6, 5e-5, True), (True, 5e-5, 0.8), ("1e-6", 5e-5, 0.8),
])
def test_square_law_voltage_refuses_what_it_cannot_compute(current, k, threshold):
    with pytest.raises(HandCalcError):
        square_law_voltage(current, k, threshold)


def diode_sweep(k=5e-5, threshold=0.8, drift=0.01):
    """A diode's sweep that follows K/2 (V_GS - V_th)^2 exactly, with V_th drifting by drift over the sweep."""
    gate = tracking.sweep_points()
    thresholds = threshold + drift * (gate - gate[0]) / (gate[-1] - gate[0])
    current = np.where(gate > thresholds, k / 2 * (gate - thresholds) ** 2, 1e-12)
    return gate, current, thresholds


@pytest.mark.parametrize("around", [0.5e-6, 2e-6, 8e-6])
def test_square_law_k_through_the_given_threshold(around):
    print(f"square law: K of 50 uA/V2 recovered near {around * 1e6:g} uA with a drifting V_th")
    assert square_law_k(*diode_sweep(), around) == pytest.approx(5e-5, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ("far", "does not reach past"), ("few", "at least 5 are needed"), ("below", "at or below V_th"),
    ("nan", "non-finite"), ("shape", "thresholds"), ("spread", "not above 1"),
])
def test_square_law_k_refuses_what_it_cannot_fit(change, message):
    gate, current, thresholds = diode_sweep()
    around, spread = 2e-6, 2.0
    if change == "far":
        around = 1.0
    elif change == "few":
        gate, current, thresholds = gate[::40], current[::40], thresholds[::40]
    elif change == "below":
        thresholds = thresholds + 2.0
    elif change == "nan":
        current = current.copy()
        current[3] = np.nan
    elif change == "shape":
        thresholds = thresholds[:-1]
    elif change == "spread":
        spread = 1.0
    with pytest.raises(HandCalcError, match=message):
        square_law_k(gate, current, thresholds, around, spread)


def test_swept_k_of_known_devices():
    gate, pfet, _ = diode_sweep(k=1e-5, threshold=1.0)
    _, nfet, thresholds = diode_sweep(k=4e-5)
    k_pfet, k_nfet = tracking.swept_k(tracking.Sweep(gate, pfet, nfet, thresholds), 2e-6)
    print(f"tracking: swept K {k_pfet * 1e6:.3f} and {k_nfet * 1e6:.3f} uA/V2")
    assert math.sqrt(k_pfet / k_nfet) == pytest.approx(0.5, rel=1e-3)


def test_swept_k_far_from_the_sweep_is_refused():
    gate, current, thresholds = diode_sweep()
    with pytest.raises(TrackingError, match="does not reach past"):
        tracking.swept_k(tracking.Sweep(gate, current, current, thresholds), 1.0)


@pytest.mark.parametrize("field", ["source_y", "diode_p"])
def test_an_unmatched_converter_is_refused(field):
    print(f"tracking: a converter whose {field} differs from its pair is refused")
    other = Mosfet("pfet_g5v0d10v5" if field == "source_y" else "nfet_g5v0d10v5", um(1.4), um(4), 1)
    with pytest.raises(TrackingError, match="differ"):
        tracking.matched(dataclasses.replace(ConverterSizing(), **{field: other}))


def test_every_finger_is_found_by_its_nets():
    sizing = ConverterSizing()
    found = tracking.instances(sizing)
    print(f"tracking: fingers {found}")
    assert [len(found[role]) for role in ("M4", "M5", "M6", "M7")] == [
        sizing.source_x.fingers, sizing.source_y.fingers, sizing.diode_n.fingers, sizing.diode_p.fingers]
    assert all(name.startswith(f"x{role.lower()}_") for role, names in found.items() for name in names)


def test_a_missing_finger_is_refused(monkeypatch):
    sizing = ConverterSizing()
    subcircuit = converter_subcircuit(sizing)
    lines = [line for line in subcircuit.lines if not line.startswith("XM6_")]
    monkeypatch.setattr(tracking, "converter_subcircuit",
                        lambda *arguments: dataclasses.replace(subcircuit, lines=lines))
    with pytest.raises(TrackingError, match=f"0 fingers of M6 found, the sizing has {sizing.diode_n.fingers}"):
        tracking.instances(sizing)


@pytest.mark.parametrize("corner", tracking.CORNERS)
def test_the_deck_takes_the_library_converter_and_the_best_bias(corner):
    text = tracking.deck(corner)
    biases = " ".join(f"{BEST_BIAS[(corner, each)]:g}" for each in tracking.TEMPERATURES)
    print(f"tracking: the {corner} deck sweeps V_ctrl over the window at V_bias {biases}")
    assert converter_subcircuit(ConverterSizing()).body() in text
    attempt = next(each for each in neg_corners.ATTEMPTS if each.name == "a5")
    assert "\n".join(neg_corners.ideal_rail(attempt)) in text
    assert f"set biases = ( {biases} )" in text and "set temperatures = ( -40 27 125 )" in text
    assert f"sky130.lib.spice {corner}\n" in text
    assert "dc VCTRL 1.380 2.230 0.01" in text


def test_a_single_finger_converter_is_probed_by_its_own_names():
    device_p = Mosfet("pfet_g5v0d10v5", um(0.7), um(4), 1)
    device_n = Mosfet("nfet_g5v0d10v5", um(1), um(2), 1)
    sizing = ConverterSizing(device_p, device_p, device_n, device_n)
    window = tracking.Columns(sizing).window()
    assert "@m.xconverter.xm6_0.msky130_fd_pr__nfet_g5v0d10v5[id]" in window
    assert not any("xm6_1" in name for name in window)


def test_the_log_check():
    good = "tracking.temperature = -40\ntracking.temperature = 27\ntracking.temperature = 125\ntracking.end\n"
    tracking.check_log(good)
    with pytest.raises(RunError, match="0 result lines for 27 C"):
        tracking.check_log(good.replace("= 27\n", "= 28\n"))
    with pytest.raises(RunError, match="2 result lines for 125 C"):
        tracking.check_log(good + "tracking.temperature = 125\n")
    with pytest.raises(RunError, match="ngspice reported"):
        tracking.check_log(good + "Error: no such vector\n")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tracking")
    print(f"tracking: running tt at 27 C in {folder}", flush=True)
    found, seconds = tracking.run_corner("tt", folder, (27,))
    print(f"tracking: finished in {seconds:.1f} s")
    return found[27], folder


def test_the_hand_check_at_tt(run):
    (window, sweep), _ = run
    found = tracking.hand_check(window, sweep)
    text = tracking.hand_report(found, tracking.card(ConverterSizing().diode_n).k)
    print(text)
    assert found.simulated_n > found.simulated_p > found.threshold_p
    assert window.control[0] == pytest.approx(1.38)

    # K doubled or halved, and V_cn and V_cp swapped, must each be far outside the tolerance
    wrong = {
        "K doubled": check(found.simulated_n, found.simulated_p,
                           square_law_voltage(found.current_n, 2 * found.k_n, found.threshold_n),
                           square_law_voltage(found.current_p, 2 * found.k_p, found.threshold_p)),
        "K halved": check(found.simulated_n, found.simulated_p,
                          square_law_voltage(found.current_n, found.k_n / 2, found.threshold_n),
                          square_law_voltage(found.current_p, found.k_p / 2, found.threshold_p)),
        "swapped": check(found.simulated_p, found.simulated_n, found.hand_n, found.hand_p),
    }
    for name, each in wrong.items():
        differences = [abs(each.simulated_n / each.hand_n - 1), abs(each.simulated_p / each.hand_p - 1)]
        print(f"{name}: V_cn {each.simulated_n:.4f} against {each.hand_n:.4f} V, V_cp {each.simulated_p:.4f} against "
              f"{each.hand_p:.4f} V, {100 * differences[0]:.1f} and {100 * differences[1]:.1f} %")
        assert min(differences) > 4 * tracking.HAND_TOLERANCE
        with pytest.raises(HandCalcError):
            tracking.hand_report(each, 5.6e-5)


def test_the_point_at_tt(run):
    (window, sweep), _ = run
    text, _, ratio = tracking.k_report(ConverterSizing())
    figures = tracking.evaluate(window, sweep, "tt", 27, ratio)
    print(text + tracking.report([figures], ratio))
    assert figures.bias == BEST_BIAS[("tt", 27)] and figures.card.ratio == ratio
    assert figures.card.low_ratio == pytest.approx((window.cn[0] - window.cp[0]) / (window.y[0] - window.x[0]))
    assert figures.card.high_ratio == pytest.approx((window.cn[-1] - window.cp[-1]) / (window.y[-1] - window.x[-1]))
    assert figures.swept.ratio == pytest.approx(math.sqrt(figures.k_pfet / figures.k_nfet))


def test_k_from_the_card_counts_every_finger():
    single = Mosfet("nfet_g5v0d10v5", um(1), um(8), 1)
    quad = dataclasses.replace(single, fingers=4)
    one, four = tracking.card(single), tracking.card(quad)
    hand = one.u0 * 3.9 * 8.854e-12 / one.toxe * one.w_eff / one.l_eff
    print(f"tracking: K of one finger {one.k * 1e6:.3f} uA/V2 ({hand * 1e6:.3f} by hand), of four {four.k * 1e6:.3f}")
    assert one.k == pytest.approx(hand, rel=1e-9)
    assert four.k == pytest.approx(4 * one.k, rel=1e-12)


def garble(lines, how):
    if how == "number":
        lines[5] = lines[5].replace("e-", "e-x", 1)
    elif how == "field":
        lines[7] = " ".join(lines[7].split()[:-1])
    elif how == "short":
        del lines[-3:]
    elif how == "doubled":
        lines += lines[1:]
    elif how == "header":
        lines[0] = lines[0].replace("v(vcn)", "v(vcx)")
    elif how == "nan":
        words = lines[9].split()
        words[5] = "nan"
        lines[9] = " ".join(words)
    elif how == "current":
        words = lines[4].split()
        words[8] = "-" + words[8]
        lines[4] = " ".join(words)
    return lines


@pytest.mark.parametrize("how, message", [
    ("number", "cannot read"), ("field", "fields, expected"), ("short", "rows, expected 86"),
    ("doubled", "rows, expected 86"), ("header", "unexpected header"), ("nan", "non-finite"),
    ("current", "at or below zero"), ("missing", "no such output"),
])
def test_a_garbled_window_table_fails(run, tmp_path, how, message):
    print(f"tracking: a window table with a fault ({how}) is refused")
    _, folder = run
    path = tmp_path / tracking.window_name(27)
    if how != "missing":
        path.write_text("\n".join(garble((folder / tracking.window_name(27)).read_text().splitlines(), how)) + "\n")
    with pytest.raises(OutputError, match=message):
        tracking.read_window(path, ConverterSizing(), BEST_BIAS[("tt", 27)])


def shifted(path, column, offset):
    """The table at path with offset added to one column of its first data row."""
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[column] = f"{float(words[column]) + offset:.9e}"
    lines[1] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("column, offset, message", [
    (1, 2e-6, "V_ctrl sweep does not match"), (1, 0.5e-6, None),
    (2, 2e-6, "V_bias is not 1.24 V"), (2, -0.5e-6, None),
])
def test_the_window_grid_tolerance(run, tmp_path, column, offset, message):
    print(f"tracking: column {column} of the window table off by {offset * 1e6:g} uV")
    _, folder = run
    path = tmp_path / "window.txt"
    path.write_text(shifted(folder / tracking.window_name(27), column, offset))
    if message:
        with pytest.raises(OutputError, match=message):
            tracking.read_window(path, ConverterSizing(), 1.24)
    else:
        tracking.read_window(path, ConverterSizing(), 1.24)


@pytest.mark.parametrize("offset, refused", [(2e-6, True), (0.5e-6, False), (None, True)])
def test_the_sweep_table(run, tmp_path, offset, refused):
    _, folder = run
    path = tmp_path / "sweep.txt"
    if offset is not None:
        path.write_text(shifted(folder / tracking.sweep_name(27), 1, offset))
    if refused:
        with pytest.raises(OutputError, match="V_GS sweep does not match|no such output"):
            tracking.read_sweep(path, ConverterSizing())
    else:
        tracking.read_sweep(path, ConverterSizing())


def test_a_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("tracking: with no ngspice on PATH the run and the study fail")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not installed"):
        tracking.run_corner("tt", tmp_path / "run", (27,))
    assert tracking.main(["--out", str(tmp_path / "out")]) == 1
    assert "ngspice not found" in capsys.readouterr().err


def test_a_failed_run_fails(tmp_path, monkeypatch):
    print("tracking: a deck with a device that the kit lacks fails")
    deck = tracking.deck
    monkeypatch.setattr(tracking, "deck", lambda *arguments: deck(*arguments).replace(
        "sky130_fd_pr__nfet_g5v0d10v5 ", "sky130_fd_pr__nokit "))
    with pytest.raises(RunError, match="tt: tracking.sp"):
        tracking.run_corner("tt", tmp_path, (27,))
    assert not (tmp_path / tracking.window_name(27)).exists()


def test_a_missing_model_library_fails(tmp_path, monkeypatch, capsys):
    print("tracking: with no kit under PDK_ROOT the study stops with status 1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert tracking.main(["--out", str(tmp_path / "out")]) == 1
    assert "model library" in capsys.readouterr().err
