import dataclasses

import numpy as np
import pytest

from segdblin.devices import Mosfet
from segdblin.ngspice import OutputError, RunError, run_deck
from segdblin.study import triode_fit
from segdblin.study.triode_fit import FitError, Sweep, fit, fit_threshold

NFET = Mosfet("nfet_g5v0d10v5", triode_fit.WIDTH, triode_fit.LENGTH)
PFET = Mosfet("pfet_g5v0d10v5", triode_fit.WIDTH, triode_fit.LENGTH)


def synthetic(theta=0.3, alpha=0.8, k=1e-4, threshold=0.8, scale=None, reported=None):
    """A sweep on the deck's grid whose currents follow equation 3.17 exactly, with reported as ngspice's V_TH."""
    gate = np.repeat(triode_fit.gate_points(), len(triode_fit.DRAIN_VOLTS))
    drain = np.tile(triode_fit.DRAIN_VOLTS, triode_fit.gate_points().size)
    overdrive = gate - threshold
    with np.errstate(divide="ignore", invalid="ignore"):
        current = alpha * k * overdrive * drain / (1 + theta * overdrive)
    current = np.where(overdrive > 0, current, 1e-12)
    if scale:
        for index, factor in scale.items():
            current[index] *= factor
    return Sweep(gate, drain, current, np.full(gate.size, threshold if reported is None else reported))


@pytest.mark.parametrize("theta, alpha", [(0.3, 0.8), (0.54, 0.75), (0.05, 1.1)])
def test_synthetic_theta_and_alpha_are_recovered(theta, alpha):
    print(f"triode fit: synthetic sweep with theta {theta} and alpha {alpha}")
    fitted = fit(synthetic(theta, alpha), 1e-4)
    assert fitted.theta == pytest.approx(theta, rel=1e-9)
    assert fitted.alpha == pytest.approx(alpha, rel=1e-9)
    assert abs(fitted.worst_error) < 1e-9
    assert fitted.drain_low == 0.005 and fitted.drain_high == 0.025


def index_of(sweep, overdrive, drain):
    return int(np.argmin(np.abs(sweep.overdrive - overdrive) + np.abs(sweep.drain - drain)))


def doubled_at_the_limit(threshold):
    """A sweep whose point at 0.5 V of overdrive carries twice its current and reports threshold."""
    sweep = synthetic(threshold=0.8)
    at = index_of(sweep, 0.5, 0.005)
    current = sweep.current.copy()
    current[at] *= 2
    return dataclasses.replace(sweep, current=current, threshold=np.where(
        np.arange(sweep.gate.size) == at, threshold, sweep.threshold))


@pytest.mark.parametrize("threshold, kept", [(0.8 + 1e-4, False), (0.8, True)])
def test_the_overdrive_limit_keeps_a_point_just_at_it(threshold, kept):
    print(f"triode fit: a point at {1.3 - threshold:.4f} V of overdrive is {'kept' if kept else 'left out'}")
    sweep = doubled_at_the_limit(threshold)
    fitted = fit(sweep, 1e-4)
    if kept:
        assert fitted.worst_error == pytest.approx(-0.5, abs=0.05)
    else:
        assert fitted.theta == pytest.approx(0.3, rel=1e-9)
        assert abs(fitted.worst_error) < 1e-9


@pytest.mark.parametrize("method", [fit, fit_threshold])
@pytest.mark.parametrize("first, second", [(1.01, 1.03), (1.03, 1.01)])
def test_largest_difference_in_either_order(method, first, second):
    print(f"triode fit, {method.__name__}: two points off by {first - 1:.0%} and {second - 1:.0%}, "
          f"the larger is reported")
    sweep = synthetic()
    low, high = index_of(sweep, 1.0, 0.01), index_of(sweep, 2.0, 0.02)
    fitted = method(synthetic(scale={low: first, high: second}), 1e-4)
    worst_gate = sweep.gate[high] if second > first else sweep.gate[low]
    assert fitted.worst_gate == pytest.approx(worst_gate)
    assert abs(fitted.worst_error) == pytest.approx(0.03, abs=0.01)


def test_a_sweep_that_leaves_no_fit_is_refused():
    print("triode fit: no points above the overdrive limit, a K of zero, one overdrive only, a negative 1/alpha")
    with pytest.raises(FitError, match="at least 3 are needed"):
        fit(synthetic(threshold=3.0), 1e-4)
    with pytest.raises(FitError, match="K = 0 A/V2 is not positive"):
        fit(synthetic(), 0)
    flat = synthetic()
    flat = dataclasses.replace(flat, gate=np.full(flat.gate.size, 2.0))
    with pytest.raises(FitError, match="same overdrive"):
        fit(flat, 1e-4)

    # a current that makes K (V_GS - V_TH) V_DS / i_D = 2 (V_GS - V_TH) - 0.5 gives a negative 1/alpha
    steep = synthetic()
    overdrive = steep.overdrive
    with np.errstate(divide="ignore", invalid="ignore"):
        current = np.where(overdrive > 0.3, 1e-4 * overdrive * steep.drain / (2 * overdrive - 0.5), 1e-12)
    steep = dataclasses.replace(steep, current=current)
    with pytest.raises(FitError, match="1/alpha = -0.5"):
        fit(steep, 1e-4)


@pytest.mark.parametrize("theta, alpha, threshold, reported", [(0.15, 1.03, 0.86, 0.81), (0.5, 0.7, 1.0, 0.95)])
def test_synthetic_threshold_is_recovered(theta, alpha, threshold, reported):
    print(f"triode fit with V_TH: synthetic sweep with theta {theta}, alpha {alpha} and V_TH {threshold} V, "
          f"ngspice's V_TH given as {reported} V")
    fitted = fit_threshold(synthetic(theta, alpha, threshold=threshold, reported=reported), 1e-4)
    assert fitted.threshold_fitted
    assert fitted.threshold_low == fitted.threshold_high == pytest.approx(threshold, abs=1e-7)
    assert fitted.theta == pytest.approx(theta, rel=1e-6)
    assert fitted.alpha == pytest.approx(alpha, rel=1e-6)
    assert abs(fitted.worst_error) < 1e-6
    assert fitted.overdrive_low == pytest.approx(fitted.gate_low - threshold, abs=1e-7)


def test_the_two_fits_part_when_the_reported_threshold_is_off():
    print("triode fit: true V_TH 0.86 V, ngspice's 0.81 V; only the fit with V_TH finds theta 0.15 and alpha 1.03")
    sweep = synthetic(0.15, 1.03, threshold=0.86, reported=0.81)
    reported, fitted = fit(sweep, 1e-4), fit_threshold(sweep, 1e-4)
    assert fitted.points == reported.points == np.count_nonzero(sweep.gate >= 1.31)

    # the fit of theta and alpha is the straight line at exactly the reported threshold
    kept = sweep.gate >= 1.31
    overdrive = sweep.gate[kept] - 0.81
    slope, intercept = np.polyfit(overdrive, 1e-4 * overdrive * sweep.drain[kept] / sweep.current[kept], 1)
    assert reported.threshold_low == reported.threshold_high == 0.81 and not reported.threshold_fitted
    assert reported.theta == pytest.approx(slope / intercept, rel=1e-9)
    assert reported.alpha == pytest.approx(1 / intercept, rel=1e-9)
    assert reported.theta < 0.13 and reported.alpha < 0.98 and abs(reported.worst_error) > 0.01

    assert fitted.threshold_low == pytest.approx(0.86, abs=1e-7)
    assert fitted.theta == pytest.approx(0.15, rel=1e-6) and fitted.alpha == pytest.approx(1.03, rel=1e-6)


def test_the_two_fits_agree_when_the_reported_threshold_is_true():
    print("triode fit: ngspice's V_TH equal to the true 0.86 V, both fits give theta 0.15 and alpha 1.03")
    sweep = synthetic(0.15, 1.03, threshold=0.86)
    for each in (fit(sweep, 1e-4), fit_threshold(sweep, 1e-4)):
        assert each.theta == pytest.approx(0.15, rel=1e-6) and each.alpha == pytest.approx(1.03, rel=1e-6)
        assert each.threshold_low == pytest.approx(0.86, abs=1e-7)


@pytest.mark.parametrize("threshold, kept", [(0.8 + 1e-4, False), (0.8, True)])
def test_the_fit_with_threshold_keeps_the_same_points(threshold, kept):
    print(f"triode fit with V_TH: a point at {1.3 - threshold:.4f} V of overdrive by ngspice's V_TH is "
          f"{'kept' if kept else 'left out'}")
    sweep = doubled_at_the_limit(threshold)
    fitted = fit_threshold(sweep, 1e-4)
    assert fitted.points == fit(sweep, 1e-4).points == 204 + kept
    if kept:
        assert fitted.worst_gate == pytest.approx(1.3) and fitted.worst_drain == 0.005
        assert fitted.worst_error < -0.4
    else:
        assert fitted.threshold_low == pytest.approx(0.8, abs=1e-7)
        assert abs(fitted.worst_error) < 1e-6


@pytest.mark.parametrize("gates", [3, 4])
def test_the_fit_with_threshold_needs_four_gates(gates):
    print(f"triode fit with V_TH: {gates} values of V_GS above the overdrive limit "
          f"{'are refused' if gates < 4 else 'are fitted'}")
    sweep = synthetic(0.15, 1.03, threshold=0.86)
    kept = sweep.gate >= 3.30 - 0.05 * (gates - 0.5)
    sweep = dataclasses.replace(sweep, threshold=np.where(kept, 0.86, 3.0))
    assert np.unique(sweep.gate[sweep.overdrive >= 0.5]).size == gates
    if gates < 4:
        with pytest.raises(FitError, match="3 values of V_GS among the kept points, at least 4"):
            fit_threshold(sweep, 1e-4)
    else:
        assert fit_threshold(sweep, 1e-4).threshold_low == pytest.approx(0.86, abs=1e-6)


def test_the_fit_with_threshold_stops_on_its_evaluation_count():
    print("triode fit with V_TH: the search passes with the evaluations it used and fails with one fewer")
    sweep = synthetic(0.15, 1.03, threshold=0.86, reported=0.81)
    used = fit_threshold(sweep, 1e-4).evaluations
    assert 2 <= used < triode_fit.EVALUATIONS
    assert fit_threshold(sweep, 1e-4, used).evaluations == used
    with pytest.raises(FitError, match=f"did not converge within {used - 1} evaluations"):
        fit_threshold(sweep, 1e-4, used - 1)


@pytest.mark.parametrize("threshold, refused", [(0.849, False), (0.851, True)])
def test_a_fitted_threshold_above_the_lowest_kept_gate_is_refused(threshold, refused):
    print(f"triode fit with V_TH: a true V_TH of {threshold} V against a lowest kept V_GS of 0.85 V "
          f"{'is refused' if refused else 'is fitted'}")
    sweep = synthetic(0.15, 1.03, threshold=threshold, reported=0.35)
    overdrive = sweep.gate - threshold
    sweep = dataclasses.replace(sweep, current=1.03e-4 * overdrive * sweep.drain / (1 + 0.15 * overdrive))
    if refused:
        with pytest.raises(FitError, match="V_TH 0.8510 V is not below the lowest kept V_GS 0.85 V"):
            fit_threshold(sweep, 1e-4)
    else:
        assert fit_threshold(sweep, 1e-4).threshold_low == pytest.approx(threshold, abs=1e-7)


def test_garbled_or_short_data_are_refused_by_the_fit_with_threshold():
    print("triode fit with V_TH: no points, a K of zero, a non-finite current, a negative 1/alpha")
    with pytest.raises(FitError, match="at least 3 are needed"):
        fit_threshold(synthetic(threshold=3.0), 1e-4)
    with pytest.raises(FitError, match="K = 0 A/V2 is not positive"):
        fit_threshold(synthetic(), 0)
    for each in (fit, fit_threshold):
        broken = synthetic()
        current = broken.current.copy()
        current[index_of(broken, 1.5, 0.015)] = np.nan
        with pytest.raises(FitError, match="current holds a non-finite value"):
            each(dataclasses.replace(broken, current=current), 1e-4)

    # the currents of the negative 1/alpha case of the fit of theta and alpha fit exactly with V_TH unchanged
    steep = synthetic()
    overdrive = steep.overdrive
    with np.errstate(divide="ignore", invalid="ignore"):
        current = np.where(overdrive > 0.3, 1e-4 * overdrive * steep.drain / (2 * overdrive - 0.5), 1e-12)
    with pytest.raises(FitError, match=r"1/alpha = -0.5, which is not positive"):
        fit_threshold(dataclasses.replace(steep, current=current), 1e-4)


def test_a_non_finite_search_result_is_refused(monkeypatch):
    print("triode fit with V_TH: a search that returns a non-finite V_TH is refused")

    answer = type("Answer", (), {"x": np.array([1.0, 0.15, np.nan]), "status": 1, "nfev": 3, "message": "stub"})
    monkeypatch.setattr(triode_fit, "least_squares", lambda *arguments, **options: answer)
    with pytest.raises(FitError, match="non-finite value"):
        fit_threshold(synthetic(), 1e-4)


@pytest.mark.parametrize("theta, refused", [(-1 / 2.5, True), (-1 / 2.5 + 1e-3, False)])
def test_a_fitted_equation_with_an_infinite_current_is_refused(theta, refused):
    print(f"triode fit: theta {theta:.4f} 1/V {'does' if refused else 'does not'} put the pole of equation 3.17 "
          f"on the highest kept overdrive")
    sweep = synthetic()
    kept = triode_fit.kept_points(sweep, 1e-4)
    if refused:
        with pytest.raises(FitError, match="non-finite current at a kept point"):
            triode_fit.summarize(sweep, kept, 1e-4, theta, 0.8, sweep.threshold[kept], False, None)
    else:
        fitted = triode_fit.summarize(sweep, kept, 1e-4, theta, 0.8, sweep.threshold[kept], False, None)
        assert np.isfinite(fitted.worst_error) and fitted.overdrive_high == pytest.approx(2.5)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("triode")
    return {device.device: triode_fit.run(device, folder / device.device) for device in (NFET, PFET)}, folder


def test_k_is_fixed_from_the_card_by_hand(results):
    found, _ = results
    # bin 39 (nfet) and bin 32 (pfet) as the last run printed them: u0 with its length and width
    # terms, toxe, W_eff and L_eff, and K = u0 x 3.9 x 8.854e-12 / toxe x W_eff / L_eff
    hand = {
        "nfet_g5v0d10v5": 0.0413817 * 3.9 * 8.854e-12 / 11.60e-9 * 1.9573 / 1.2970,
        "pfet_g5v0d10v5": 0.0189600 * 3.9 * 8.854e-12 / 11.75e-9 * 1.9754 / 1.3593,
    }
    for device, result in found.items():
        print(f"{device}: K {result.fit.k * 1e6:.2f} uA/V2 from the card, {hand[device] * 1e6:.2f} by hand")
        assert result.fit.k == pytest.approx(hand[device], rel=2e-3)


@pytest.mark.parametrize("device, gate, drain", [("nfet_g5v0d10v5", 2.0, 0.010), ("pfet_g5v0d10v5", 2.0, 0.010)])
def test_one_fitted_point_against_a_hand_calculation(results, device, gate, drain):
    result = results[0][device]
    sweep, fitted = result.sweep, result.fit
    at = int(np.argmin(np.abs(sweep.gate - gate) + np.abs(sweep.drain - drain)))
    overdrive = gate - sweep.threshold[at]
    hand = fitted.alpha * fitted.k * overdrive * drain / (1 + fitted.theta * overdrive)
    print(f"{device}: theta {fitted.theta:.4f}, alpha {fitted.alpha:.4f}; at V_GS {gate} V and V_DS {drain * 1e3:.0f} mV "
          f"the sweep gives {sweep.current[at] * 1e6:.4f} uA, equation 3.17 {hand * 1e6:.4f} uA")
    assert sweep.gate[at] == pytest.approx(gate) and sweep.drain[at] == pytest.approx(drain)
    assert hand == pytest.approx(sweep.current[at], rel=0.03)
    assert 0 < fitted.theta < 1 and 0.5 < fitted.alpha < 1.2


@pytest.mark.parametrize("device, gate, drain", [("nfet_g5v0d10v5", 2.0, 0.010), ("pfet_g5v0d10v5", 2.0, 0.010)])
def test_one_point_of_the_fit_with_threshold_against_a_hand_calculation(results, device, gate, drain):
    result = results[0][device]
    sweep, fitted = result.sweep, result.threshold_fit
    at = int(np.argmin(np.abs(sweep.gate - gate) + np.abs(sweep.drain - drain)))
    overdrive = gate - fitted.threshold_low
    hand = fitted.alpha * fitted.k * overdrive * drain / (1 + fitted.theta * overdrive)
    print(f"{device}: theta {fitted.theta:.4f}, alpha {fitted.alpha:.4f}, V_TH {fitted.threshold_low:.4f} V fitted, "
          f"ngspice's {sweep.threshold[at]:.4f} V; at V_GS {gate} V and V_DS {drain * 1e3:.0f} mV the sweep gives "
          f"{sweep.current[at] * 1e6:.4f} uA, equation 3.17 {hand * 1e6:.4f} uA")
    assert hand == pytest.approx(sweep.current[at], rel=0.03)
    assert fitted.points == result.fit.points and fitted.threshold_low == fitted.threshold_high
    assert 0 < fitted.theta < 1 and 0.5 < fitted.alpha < 1.2
    assert abs(fitted.threshold_low - sweep.threshold[at]) < 0.1


def test_report_names_the_method(results):
    text = triode_fit.report(results[0]["nfet_g5v0d10v5"])
    print(text)
    assert text.count("(thesis 0.54)") == 2 and text.count("(thesis 0.75)") == 2
    assert "K 185.9 uA/V2, fixed before the fit" in text
    assert "V_DS 5 to 25 mV, 200 points" in text and "both fits use these same points" in text
    assert "fit of theta and alpha, V_TH from ngspice at each point" in text
    assert "fit of theta, alpha and V_TH, one V_TH for the device" in text


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("triode fit: with no ngspice on PATH the run fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not installed"):
        triode_fit.run(NFET, tmp_path / "run")


def test_failed_run_fails(tmp_path):
    print("triode fit: a deck with a device that the kit lacks fails")
    text = triode_fit.deck(NFET).replace("sky130_fd_pr__nfet_g5v0d10v5 ", "sky130_fd_pr__nokit ")
    with pytest.raises(RunError, match="sweep.sp"):
        run_deck(tmp_path, "sweep.sp", text, triode_fit.END)


def test_missing_end_marker_fails(tmp_path):
    text = triode_fit.deck(NFET).replace(f'echo "{triode_fit.END}"', 'echo "other"')
    with pytest.raises(RunError, match="ends before triode.end"):
        run_deck(tmp_path, "sweep.sp", text, triode_fit.END)


def garble(lines, how):
    if how == "number":
        lines[5] = lines[5].replace("e-", "e-x", 1)
    elif how == "field":
        lines[7] = " ".join(lines[7].split()[:-1])
    elif how == "rows":
        del lines[-3:]
    elif how == "header":
        lines[0] = lines[0].replace("v(d)", "v(x)")
    elif how == "nan":
        words = lines[9].split()
        words[3] = "nan"
        lines[9] = " ".join(words)
    elif how == "grid":
        words = lines[2].split()
        words[1] = "9.9e-01"
        lines[2] = " ".join(words)
    elif how == "sign":
        lines[4] = lines[4].replace(lines[4].split()[3], "1.0e-07")
    return lines


@pytest.mark.parametrize("how, message", [
    ("number", "cannot read"), ("field", "fields, expected 5"), ("rows", "rows, expected 255"),
    ("header", "unexpected header"), ("nan", "non-finite"), ("grid", "sweep does not match"),
    ("sign", "wrong sign"), ("missing", "no such output"),
])
def test_garbled_output_fails(results, tmp_path, how, message):
    print(f"triode fit: a sweep table with a fault ({how}) is refused")
    source = results[1] / "nfet_g5v0d10v5" / "sweep.txt"
    path = tmp_path / "sweep.txt"
    if how != "missing":
        path.write_text("\n".join(garble(source.read_text().splitlines(), how)) + "\n")
    with pytest.raises(OutputError, match=message):
        triode_fit.read_sweep(path, NFET)


def test_a_missing_model_library_fails(tmp_path, monkeypatch, capsys):
    print("triode fit: with no kit under PDK_ROOT the study stops with status 1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert triode_fit.main(["--out", str(tmp_path / "out")]) == 1
    assert "model library" in capsys.readouterr().err
