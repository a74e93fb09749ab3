"""Tests of the regulated rail bench."""

import re
from dataclasses import replace

import numpy as np
import pytest

from segdblin.benches import rail as railbench
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import RailSizing, rail_subcircuit
from segdblin.devices import MimCap
from segdblin.layout.mim import MimArray
from segdblin.study.neg_corners import ATTEMPTS
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, run_deck
from segdblin.units import um

COLD = railbench.Run("tt", -40, 3.0)
LOG = "rail.point lo 2.47 -2.6e-05 1.9e-05\nrail.point hi 2.48 -2.7e-05 1.9e-05\n"


def write_fall(path, supply, value):
    """A record of the supply falling from its highest to its lowest value, as the bench writes it."""
    time = np.linspace(0, 1.2e-3, supply.size)
    rows = "\n".join(f" {t:.6e}  {v:.6e}  {s:.6e}" for t, s, v in zip(time, supply[::-1], value[::-1]))
    path.write_text(" time             v(vreg)          v(vdd)\n" + rows + "\n")


def write_record(path, time, value):
    rows = "\n".join(f" {t:.6e}  {v:.6e}  3.0" for t, v in zip(time, value))
    path.write_text(" time             v(vreg)          v(vdd)\n" + rows + "\n")


def regulated(supply, dropout, level=2.47):
    """A rail that holds level above dropout and falls 1:1 with the supply below it."""
    return np.where(supply >= dropout, level, level - (dropout - supply) - 0.005)


def synthetic(folder, dropouts=(2.7, 2.7), slopes=(0.0, 0.0), log=LOG):
    """Tables for figures(): sweeps with the given dropouts and line slopes, a ramp and settled steps."""
    supply = np.round(np.arange(2.4, 3.6001, 0.005), 6)
    for control, dropout, slope in zip(("lo", "hi"), dropouts, slopes):
        write_fall(folder / f"sweep_{control}.txt", supply, regulated(supply, dropout) + slope * (supply - 3.0))
    time = np.linspace(0, 130e-6, 1301)
    write_record(folder / "ramp.txt", time, np.minimum(time / 90e-6, 1) * 2.47)
    time = np.linspace(0, 21e-6, 2101)
    # move one sample after each edge starts, as a 10 ns edge does
    edges = np.searchsorted(time, [1e-6, 11e-6]) + 1
    step = np.full(time.size, 2.47)
    step[edges[0]:edges[0] + 20] += np.linspace(0.08, 0.0, 20)
    step[edges[0] + 20] -= 0.008
    step[edges[1]:edges[1] + 20] -= np.linspace(0.08, 0.0, 20)
    write_record(folder / "step.txt", time, step)
    return railbench.figures(folder, log)


# figures from made-up tables


def test_synthetic_figures(tmp_path):
    result = synthetic(tmp_path)
    print("figures of made-up tables:", result)
    assert result.vreg_v == pytest.approx(2.48)
    assert result.quiescent_ua == pytest.approx(8.0)
    assert result.dropout_v == pytest.approx(2.7 - 0.005, abs=1e-3)
    assert result.dropout_margin_mv == pytest.approx(305, abs=1)
    assert result.line_mv == pytest.approx(0, abs=1e-9)
    assert result.startup_us == 0
    assert result.overshoot_pct == pytest.approx(10, rel=0.02)


@pytest.mark.parametrize("dropout, margin_above_100", [(2.9045, True), (2.9055, False)])
def test_margin_just_either_side_of_100_mv(tmp_path, dropout, margin_above_100):
    # the swept rail leaves its 10 mV band 5 mV below the knee
    result = synthetic(tmp_path, dropouts=(dropout, 2.7))
    print(f"knee at {dropout} V: margin {result.dropout_margin_mv:.2f} mV")
    assert (result.dropout_margin_mv >= 100) is margin_above_100


@pytest.mark.parametrize("dropouts", [(2.8, 2.7), (2.7, 2.8)])
def test_worst_dropout_in_either_order(tmp_path, dropouts):
    result = synthetic(tmp_path, dropouts=dropouts)
    print(f"dropouts {dropouts}: worst {result.dropout_v:.4f} V")
    assert result.dropout_v == pytest.approx(2.795, abs=1e-3)


@pytest.mark.parametrize("slopes", [(0.02, 0.01), (0.01, 0.02)])
def test_worst_line_change_in_either_order(tmp_path, slopes):
    result = synthetic(tmp_path, slopes=slopes)
    print(f"line slopes {slopes} V/V: change {result.line_mv:.3f} mV")
    assert result.line_mv == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("order", [("lo", "hi"), ("hi", "lo")])
def test_worst_point_in_either_order(tmp_path, order):
    log = (f"rail.point {order[0]} 2.475 -5.0e-05 1.0e-05\n"
           f"rail.point {order[1]} 2.465 -3.0e-05 1.0e-05\n")
    result = synthetic(tmp_path, log=log)
    print(f"points {order}: V_reg {result.vreg_v} V, quiescent {result.quiescent_ua:.2f} uA")
    assert result.vreg_v == pytest.approx(2.475)
    assert result.quiescent_ua == pytest.approx(40.0)


@pytest.mark.parametrize("log, message", [
    ("rail.point lo 2.47 -2.6e-05 1.9e-05\n", "no operating point at V_ctrl,hi"),
    (LOG + "rail.point lo 2.47 -2.6e-05 1.9e-05\n", "printed twice"),
    (LOG.replace("2.48", "nan"), "non-finite"),
    ("", "no operating point"),
])
def test_garbled_log_fails(tmp_path, log, message):
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        synthetic(tmp_path, log=log)


@pytest.mark.parametrize("name", ["sweep_hi.txt", "ramp.txt", "step.txt"])
def test_missing_or_garbled_table_fails(tmp_path, name):
    synthetic(tmp_path)
    (tmp_path / name).unlink()
    print("missing:", name)
    with pytest.raises(OutputError, match="no such output"):
        railbench.figures(tmp_path, LOG)
    (tmp_path / name).write_text("garbage\n")
    with pytest.raises(OutputError, match="unexpected header"):
        railbench.figures(tmp_path, LOG)


def test_rail_that_never_settles_fails(tmp_path):
    synthetic(tmp_path)
    time = np.linspace(0, 130e-6, 1301)
    write_record(tmp_path / "ramp.txt", time, np.minimum(time / 90e-6, 1) * 2.0)
    print("ramp ends 19 % below the operating point")
    with pytest.raises(ValueError, match="never settles"):
        railbench.figures(tmp_path, LOG)


def test_each_bench_reads_only_its_own_analyses(tmp_path, capsys):
    synthetic(tmp_path)
    (tmp_path / "ramp.txt").unlink()
    (tmp_path / "step.txt").unlink()
    swept = railbench.figures(tmp_path, LOG, ("sweep",))
    railbench.print_figures(swept)
    printed_names = re.findall(r"^(\w+) = ", capsys.readouterr().out, re.M)
    print("sweep bench prints", printed_names)
    assert printed_names == ["vreg_v", "quiescent_ua", "dropout_v", "dropout_margin_mv", "line_mv"]
    assert swept.startup_us is None and swept.overshoot_pct is None
    with pytest.raises(OutputError, match="no such output"):
        railbench.figures(tmp_path, LOG, ("ramp", "step"))


@pytest.mark.parametrize("text, chosen", [("sweep", ("sweep",)), ("ramp,step", ("ramp", "step")),
                                          ("noise", None), ("", None), ("sweep,,tran", None)])
def test_analyses_option(text, chosen):
    print(f"--analyses {text!r}")
    if chosen is None:
        with pytest.raises(railbench.argparse.ArgumentTypeError, match="expected some of"):
            railbench.analyses_of(text)
    else:
        assert railbench.analyses_of(text) == chosen
        deck = railbench.deck(COLD, [], chosen)
        assert ("wrdata sweep_" in deck) is ("sweep" in chosen)
        assert ("wrdata ramp.txt" in deck) is ("ramp" in chosen)
        assert ("wrdata step.txt" in deck) is ("step" in chosen)


def test_steps_stay_inside_the_supply_range():
    for supply, step in ((3.0, 0.1), (3.3, 0.1), (3.6, -0.1)):
        run = railbench.Run("tt", 27, supply)
        levels = [level for _, level in railbench.step_points(run)]
        print(f"{supply} V: levels {sorted(set(levels))}")
        assert run.step == step
        assert min(levels) >= 3.0 - 1e-9 and max(levels) <= 3.6 + 1e-9


def test_unknown_corner_or_temperature_fails():
    with pytest.raises(RunError, match="no V_bias"):
        railbench.Run("nokit", 27, 3.3).bias
    with pytest.raises(RunError, match="no V_bias"):
        railbench.Run("tt", 85, 3.3).bias


def test_signoff_mode_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert railbench.main(["--signoff"]) == 1
    assert "not set" in capsys.readouterr().err


# figures of the schematic against second simulations and hand calculations


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rail_cold")
    print("running the rail bench at tt, -40 C, 3.0 V")
    return railbench.run_bench(COLD, folder, railbench.own_models(COLD)), folder


def small_deck(title, lines, control):
    header = [title, f".lib {library_path()} tt", ".option rshunt=1e12"]
    return "\n".join(header + lines + [".control", ONE_THREAD, f"option temp={COLD.temperature}", *control,
                                       "echo check.end", ".endc", ".end"]) + "\n"


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_vreg_against_the_ideal_follower(cold, tmp_path):
    # the core voltage plus the V_SG of the replica at the reference current
    result, _ = cold
    design = ATTEMPTS[-1]
    lines = ["VDD vdd 0 3.0", f"VCORE core 0 {design.core:g}", f"IREF vdd rep {design.reference:g}"]
    lines += design.m3.instances("XMR", "core", "core", "rep", "rep", "sky130_fd_pr__pfet_g5v0d10v5")
    log = run_deck(tmp_path, "follower.sp", small_deck("replica alone", lines, ["op", 'echo "rep = $&v(rep)"']),
                   "check.end")
    follower = printed(log, "rep")
    print(f"V_reg {result.vreg_v:.4f} V, replica alone {follower:.4f} V")
    assert result.vreg_v == pytest.approx(follower, abs=0.005)


def test_quiescent_against_the_mirror_ratios(cold):
    # the reference, two tail units and the PMOS mirror's input at one reference current each, the replica at four
    result, _ = cold
    hand = 8 * ATTEMPTS[-1].reference * 1e6
    print(f"quiescent {result.quiescent_ua:.3f} uA, hand {hand:.3f} uA")
    assert result.quiescent_ua == pytest.approx(hand, rel=0.1)


def second_deck(run, control):
    """The bench's circuit on the library's netlists with its own control section."""
    circuit = railbench.deck(run, railbench.own_models(run)).split(".control")[0]
    return circuit + "\n".join([".control", ONE_THREAD, f"option temp={run.temperature}", *control,
                                 "echo check.end", ".endc", ".end"]) + "\n"


def test_line_change_against_two_operating_points(cold, tmp_path):
    result, _ = cold
    control = ["op", 'echo "check.low = $&v(vreg)"', "alter VDD 3.6", "op", 'echo "check.high = $&v(vreg)"']
    log = run_deck(tmp_path, "line.sp", second_deck(COLD, control), "check.end")
    low, high = printed(log, "check.low"), printed(log, "check.high")
    print(f"line change {result.line_mv:.3f} mV, two operating points {1e3 * abs(high - low):.3f} mV")
    assert result.line_mv == pytest.approx(1e3 * abs(high - low), abs=0.2)


def test_dropout_against_a_dc_sweep(cold, tmp_path):
    # sweep the supply at V_ctrl,lo and find where the rail rises to 10 mV below its 3.3 V level
    result, _ = cold
    control = ["dc VDD 2.4 3.6 0.005", "meas dc level find v(vreg) at=3.3", "let limit = level - 0.01",
               "meas dc reached when v(vreg)=limit rise=1", 'echo "check.reached = $&reached"']
    log = run_deck(tmp_path, "dropout.sp", second_deck(COLD, control), "check.end")
    supply = printed(log, "check.reached")
    print(f"dropout {result.dropout_v:.4f} V, dc sweep {supply:.4f} V")
    assert result.dropout_v == pytest.approx(supply, abs=0.01)


def rerun(circuit, old, new, tmp_path, analyses):
    """Run the bench's deck with one line replaced, and return its figures and log."""
    assert old in circuit
    log = run_deck(tmp_path, "rail.sp", circuit.replace(old, new), "rail.end")
    return railbench.figures(tmp_path, log, analyses), log


def test_startup_against_a_second_run_and_the_slew(tmp_path):
    # start the core voltage at the end of the ramp, so that the rail's own settling is timed
    circuit = railbench.deck(COLD, railbench.own_models(COLD), ("ramp",)).replace(
        "VCORE core 0 1.2", f"VCORE core 0 dc 1.2 pwl(0 0 {railbench.RAMP_S:g} 0 {railbench.RAMP_S + 1e-8:g} 1.2)")
    first, _ = rerun(circuit, "wrdata ramp.txt", "wrdata ramp.txt", tmp_path / "first", ("ramp",))

    # find the last entry into the 1 % band on a time step five times finer
    coarse = f"tran 20n {railbench.RAMP_S + railbench.RECORD_S:g} 0 {railbench.RAMP_STEP_S:g}"
    assert coarse in circuit
    finer = circuit.replace(coarse, f"tran 5n {railbench.RAMP_S + railbench.RECORD_S:g} 0 20n")
    second, log = rerun(finer, "wrdata ramp.txt v(vreg) v(vdd)", "\n".join([
        "wrdata ramp.txt v(vreg) v(vdd)",
        f"meas tran level find v(vreg) at={railbench.RAMP_S + railbench.RECORD_S - 1e-7:g}",
        "let lower = 0.99 * level",
        "meas tran entered when v(vreg)=lower rise=last",
        'echo "check.entered = $&entered"']), tmp_path / "second", ("ramp",))
    measured = (printed(log, "check.entered") - railbench.RAMP_S) * 1e6

    # slew the rail up by the core step at the tail current into CC, then settle 1 % at the loop's crossover
    # (1.66 MHz at tt, -40 C, 3.0 V and V_ctrl,lo in python -m segdblin.study.rail_loop)
    sizing = RailSizing()
    tail = 2 * ATTEMPTS[-1].reference
    miller = sizing.miller.count * 2e-15 * (sizing.miller.unit.w.nm / 1e3) * (sizing.miller.unit.l.nm / 1e3)
    hand = (ATTEMPTS[-1].core * miller / tail + np.log(100) / (2 * np.pi * 1.66e6)) * 1e6
    print(f"start-up {first.startup_us:.3f} us, second run {measured:.3f} us, hand {hand:.2f} us")
    assert first.startup_us == pytest.approx(measured, abs=0.1)
    assert first.startup_us == pytest.approx(hand, rel=0.4)


def test_overshoot_against_a_second_run(tmp_path):
    # a rail with a small Miller capacitance rings after each step
    light = replace(RailSizing(), miller=MimArray(MimCap(um(10), um(10)), 1, 1))
    models = [f".lib {library_path()} tt", ".option rshunt=1e12", neg_subcircuit().text(),
              rail_subcircuit(light).text()]
    circuit = railbench.deck(COLD, models, ("step",))
    first, _ = rerun(circuit, "wrdata step.txt", "wrdata step.txt", tmp_path / "first", ("step",))

    # measure each edge's peak, the largest swing back past final and the final level on a time step five
    # times finer;
    # the swing back is taken over the whole edge, which holds while it is far above the 0.5 mV that the
    # level before the edge sits from final
    lines = ["wrdata step.txt v(vreg) v(vdd)"]
    for index, edge in enumerate((railbench.STEP_AT_S, railbench.STEP_AT_S + railbench.STEP_HOLD_S)):
        end = edge + railbench.STEP_HOLD_S
        extreme, back = ("max", "min") if index == 0 else ("min", "max")
        lines += [
            f"meas tran final{index} find v(vreg) at={end - 1e-8:g}",
            f"meas tran peak{index} {extreme} v(vreg) from={edge:g} to={end:g}",
            f"meas tran back{index} {back} v(vreg) from={edge:g} to={end:g}",
            f'echo "edge{index} = $&final{index} $&peak{index} $&back{index}"',
        ]
    coarse = f"tran 2n {railbench.STEP_AT_S + 2 * railbench.STEP_HOLD_S:g} 0 {railbench.STEP_STEP_S:g}"
    assert coarse in circuit
    finer = circuit.replace(coarse,
                            f"tran 1n {railbench.STEP_AT_S + 2 * railbench.STEP_HOLD_S:g} 0 2n")
    second, log = rerun(finer, "wrdata step.txt v(vreg) v(vdd)", "\n".join(lines), tmp_path / "second", ("step",))
    ratios = []
    for index in range(2):
        final, peak, back = map(float, re.search(rf"^edge{index} = (\S+) (\S+) (\S+)", log, re.M).groups())
        ratios.append(100 * (back - final) / (final - peak))
    print(f"overshoot {first.overshoot_pct:.2f} %, second run {ratios[0]:.2f} and {ratios[1]:.2f} %")
    assert max(ratios) > 5
    assert first.overshoot_pct == pytest.approx(max(ratios), rel=0.1)
