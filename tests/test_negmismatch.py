"""Tests of the generator mismatch bench and the converter's sizing study."""

import re

import numpy as np
import pytest

from segdblin.benches import negmismatch
from segdblin.ngspice import ONE_THREAD, OutputError, run_deck
from segdblin.study import converter_mismatch

LIMIT_DB = 0.8


def table(cpn, control=None, yx=None):
    """A sweep table of the window with V_cpn as given on V_cp of 0.6 V, and V_yx as given or 1.5 V_cpn."""
    control = negmismatch.control_levels() if control is None else control
    cpn = np.asarray(cpn, dtype=float)
    yx = 1.5 * cpn if yx is None else np.asarray(yx, dtype=float)
    return {"v-sweep": control, "v(vcn)": 0.6 + cpn, "v(vcp)": np.full(cpn.size, 0.6),
            "v(vx)": np.full(cpn.size, 0.3), "v(vy)": 0.3 + yx}


def bent(depth_db):
    """V_cpn falling 13 dB over the window, bent by a parabola depth_db deep at the centre."""
    control = negmismatch.control_levels()
    share = (control - control[0]) / (control[-1] - control[0])
    level = -13 * share + depth_db * 4 * share * (1 - share)
    return 0.23 * 10 ** (level / 20)


# figures from made-up sweeps


def test_straight_curve_has_no_error():
    result = negmismatch.figures(table(bent(0)))
    print("a straight dB line:", result)
    assert result.error_db == pytest.approx(0, abs=1e-9)
    assert result.gain_error_db == pytest.approx(0, abs=1e-9)
    assert result.span_db == pytest.approx(13, abs=1e-9)
    assert result.cpn_low_mv == pytest.approx(230)
    assert result.cpn_high_mv == pytest.approx(230 * 10 ** (-13 / 20))


def test_gain_law_error_is_twice_the_v_cpn_error():
    # fit the bent curve again with numpy alone
    control = negmismatch.control_levels()
    cpn = bent(0.3)
    level = 20 * np.log10(cpn)
    residual = level - np.polyval(np.polyfit(control, level, 1), control)
    result = negmismatch.figures(table(cpn))
    print(f"V_cpn error {result.error_db:.5f} dB, again {np.abs(residual).max():.5f} dB; "
          f"gain law {result.gain_error_db:.5f} dB")
    assert result.error_db == pytest.approx(np.abs(residual).max(), abs=1e-9)
    assert result.gain_error_db == pytest.approx(2 * result.error_db, abs=1e-12)
    assert result.error_db > 0.05


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_a_bend_just_past_the_limit(share, passes):
    # the error after the fit grows in proportion to the bend, so scale a 1 dB bend to the limit
    unit = negmismatch.figures(table(bent(1.0))).gain_error_db
    result = negmismatch.figures(table(bent(share * LIMIT_DB / unit)))
    print(f"bend at {share:.3f} of the limit: gain-law error {result.gain_error_db:.5f} dB against {LIMIT_DB} dB")
    assert result.gain_error_db == pytest.approx(share * LIMIT_DB, rel=1e-9)
    assert (result.gain_error_db <= LIMIT_DB) is passes


@pytest.mark.parametrize("cpn_depth, yx_depth", [(0.1, 0.3), (0.3, 0.1)])
def test_v_yx_share_is_its_own_in_either_order(cpn_depth, yx_depth):
    # the converter's bend and the NEG's bend are reported apart, whichever is larger
    result = negmismatch.figures(table(bent(cpn_depth), yx=bent(yx_depth)))
    cpn_only = negmismatch.figures(table(bent(cpn_depth)))
    yx_only = negmismatch.figures(table(bent(yx_depth)))
    print(f"V_cpn bend {cpn_depth} dB, V_yx bend {yx_depth} dB: {result.gain_error_db:.4f} and "
          f"{result.yx_gain_error_db:.4f} dB")
    assert result.gain_error_db == pytest.approx(cpn_only.gain_error_db, abs=1e-12)
    assert result.yx_gain_error_db == pytest.approx(yx_only.gain_error_db, abs=1e-12)
    assert (result.gain_error_db > result.yx_gain_error_db) is (cpn_depth > yx_depth)


def test_v_yx_at_or_below_zero_fails():
    yx = bent(0)
    yx[0] = 0.0
    with pytest.raises(OutputError, match="V_yx: value at or below zero"):
        negmismatch.figures(table(bent(0), yx=yx))


def test_off_grid_sweep_fails():
    control = negmismatch.control_levels() + 0.005
    with pytest.raises(OutputError, match="window"):
        negmismatch.figures(table(bent(0), control))
    with pytest.raises(OutputError, match="window"):
        negmismatch.figures(table(bent(0)[:-1], negmismatch.control_levels()[:-1]))


def test_v_cpn_at_or_below_zero_fails():
    cpn = bent(0)
    cpn[-1] = -1e-3
    with pytest.raises(OutputError, match="V_cpn: value at or below zero"):
        negmismatch.figures(table(cpn))


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(OutputError, match="no such output"):
        negmismatch.figures(negmismatch.parse_table(tmp_path / "sweep.txt", None, negmismatch.SWEPT))
    (tmp_path / "sweep.txt").write_text(" v-sweep v(vcn) v(vcp) v(vx) v(vy)\n 1.38 0.8 0.6 0.3 zero\n")
    with pytest.raises(OutputError, match="cannot read"):
        negmismatch.parse_table(tmp_path / "sweep.txt", None, negmismatch.SWEPT)


def test_signoff_mode_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert negmismatch.main(["--signoff"]) == 1
    assert "not set" in capsys.readouterr().err


def test_signoff_mode_refuses_a_point_without_a_bias(monkeypatch, capsys, tmp_path):
    for name, value in (("SIGNOFF_PROCESS", "nokit"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "c.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert negmismatch.main(["--signoff"]) == 1
    assert "no V_bias for nokit at 27 C" in capsys.readouterr().err


def test_deck_holds_the_drawn_cell_on_the_follower():
    text = negmismatch.deck(["* models"], 1.24, "test")
    circuit = text.split(".control")[0]
    print(circuit)
    for line in ("VCORE core 0 1.2", "IREF vdd rep 1.5e-06", "EREG vreg 0 rep 0 1", "VBIAS vbias 0 1.24",
                 "XGENERATOR vreg 0 vctrl vbias vx vy vcn vcp neg_converter"):
        assert line in circuit.splitlines()
    replica = [line for line in circuit.splitlines() if line.startswith("XMR_")]
    assert len(replica) == 2 and all(line.split()[1:5] == ["core", "core", "rep", "rep"] for line in replica)
    assert "XRAIL" not in circuit
    assert "dc VCTRL 1.38 2.23 0.01" in text


# the sizing study's spread


def sample(high_mv, error_db, yx_error_db=0.5):
    return negmismatch.Figures(gain_error_db=error_db, error_db=error_db / 2, span_db=13, cpn_low_mv=230,
                               cpn_high_mv=high_mv, yx_gain_error_db=yx_error_db)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_the_worst_in_either_order(order):
    samples = [sample(50, 0.62, 0.7), sample(54, 0.81, 0.6), sample(46, 0.55, 0.5)][::order]
    figures = converter_mismatch.spread(samples)
    print(figures)
    assert figures["gain_error_worst_db"] == pytest.approx(0.81)
    assert figures["gain_error_mean_db"] == pytest.approx((0.62 + 0.81 + 0.55) / 3)
    assert figures["cpn_high_sigma_mv"] == pytest.approx(4.0)
    assert figures["over_limit"] == 1
    assert figures["yx_gain_error_worst_db"] == pytest.approx(0.7)


@pytest.mark.parametrize("error, over", [(0.8, 0), (0.8001, 1)])
def test_spread_counts_a_sample_just_past_the_limit(error, over):
    assert converter_mismatch.spread([sample(50, 0.5), sample(50, error)])["over_limit"] == over


def test_spread_refuses_too_few_or_non_finite_samples():
    with pytest.raises(OutputError, match="at least 2"):
        converter_mismatch.spread([sample(50, 0.5)])
    with pytest.raises(OutputError, match="non-finite"):
        converter_mismatch.spread([sample(50, 0.5), sample(float("nan"), 0.5)])


def test_design_is_the_last_attempt():
    from segdblin.blocks.converter import ConverterSizing
    assert converter_mismatch.ATTEMPTS[-1].sizing == ConverterSizing()
    names = [attempt.name for attempt in converter_mismatch.ATTEMPTS]
    assert len(set(names)) == len(names) >= 4


# schematic runs against a second simulation


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("negmismatch")
    print("running the bench at tt, 27 C, without mismatch")
    models = negmismatch.own_models(None, negmismatch.drawn_generator())
    return negmismatch.run_bench(folder, models, 1.24, "test"), models


def test_window_ends_against_operating_points(nominal, tmp_path):
    result, models = nominal
    circuit = negmismatch.deck(models, 1.24, "operating points").split(".control")[0]
    low, high = negmismatch.CONTROL_WINDOW
    control = [".control", ONE_THREAD, f"option temp={negmismatch.TEMPERATURE}"]
    for name, level in (("low", low), ("high", high)):
        control += [f"alter VCTRL {level:g}", "op", f'echo "cpn {name} = $&v(vcn) $&v(vcp)"']
    log = run_deck(tmp_path, "ends.sp", circuit + "\n".join(control + ["echo ends.end", ".endc", ".end"]) + "\n",
                   "ends.end")
    ends = {name: float(vcn) - float(vcp) for name, vcn, vcp in re.findall(r"^cpn (\w+) = (\S+) (\S+)", log, re.M)}
    print(f"V_cpn {result.cpn_low_mv:.3f} and {result.cpn_high_mv:.3f} mV; operating points "
          f"{ends['low'] * 1e3:.3f} and {ends['high'] * 1e3:.3f} mV")
    assert result.cpn_low_mv == pytest.approx(ends["low"] * 1e3, abs=0.05)
    assert result.cpn_high_mv == pytest.approx(ends["high"] * 1e3, abs=0.05)


def test_a_seed_repeats_and_another_differs(nominal, tmp_path):
    result, _ = nominal
    runs = {}
    for seed, folder in ((7, "a"), (7, "b"), (8, "c")):
        models = negmismatch.own_models(seed, negmismatch.drawn_generator())
        runs[folder] = negmismatch.run_bench(tmp_path / folder, models, 1.24, f"seed {seed}")
    print(f"nominal {result.cpn_high_mv:.3f} mV; seed 7 {runs['a'].cpn_high_mv:.3f} and "
          f"{runs['b'].cpn_high_mv:.3f} mV; seed 8 {runs['c'].cpn_high_mv:.3f} mV")
    assert runs["a"] == runs["b"]
    assert runs["a"].cpn_high_mv != runs["c"].cpn_high_mv
    assert runs["a"].cpn_high_mv != pytest.approx(result.cpn_high_mv, abs=1e-3)


# the design over the study's 40 seeds on the schematic


@pytest.mark.xfail(strict=True, reason="segdblin:miss:generator_mismatch: on the schematic's draws of seeds 1 to 40 "
                   "one seed takes the gain law to 0.896 dB, and V_yx alone, from the NEG, to 0.846 dB")
def test_design_holds_the_limit_in_every_seed_of_the_schematic(tmp_path):
    design = converter_mismatch.ATTEMPTS[-1]
    _, samples = converter_mismatch.run_seeds(design, tmp_path)
    worst = max(samples, key=lambda sample: sample.gain_error_db)
    print(f"{len(samples)} seeds: worst gain-law error {worst.gain_error_db:.3f} dB, V_yx alone "
          f"{worst.yx_gain_error_db:.3f} dB")
    assert len(samples) == 40
    assert worst.gain_error_db <= LIMIT_DB
