"""Tests of the regulated rail bench."""

import argparse
import re
from dataclasses import replace

import numpy as np
import pytest

from segdblin.benches import rail as railbench
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import CORE_VOLTAGE, RailSizing, rail_subcircuit
from segdblin.devices import MimCap
from segdblin.layout.mim import MimArray
from segdblin.study.neg_corners import ATTEMPTS
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, parse_table, run_deck
from segdblin.units import um

COLD = railbench.Run("tt", -40, 3.0)
# side of the one MiM unit from GP to VDD that makes a rail ring, for the check of the overshoot
RINGING_GATE_UM = 5
LOG = "".join(f"rail.point {control} {level} -2.6e-05 1.8e-05\n"
              for control, level in zip(railbench.CONTROLS, (2.47, 2.47, 2.48, 2.475)))


def write_fall(path, supply, value):
    """A record of the supply falling from its highest to its lowest value, as the bench writes it."""
    time = np.linspace(0, 1.2e-3, supply.size)
    rows = "\n".join(f" {t:.6e}  {v:.6e}  {s:.6e}" for t, s, v in zip(time, supply[::-1], value[::-1]))
    path.write_text(" time             v(vreg)          v(vdd)\n" + rows + "\n")


def write_record(path, time, value):
    rows = "\n".join(f" {t:.6e}  {v:.6e}  3.0" for t, v in zip(time, value))
    path.write_text(" time             v(vreg)          v(vdd)\n" + rows + "\n")


def write_response(path, frequency, magnitude):
    rows = "\n".join(f" {f:.6e}  {m:.6e}" for f, m in zip(frequency, magnitude))
    path.write_text(" frequency        mag(v(vreg))\n" + rows + "\n")


def regulated(supply, dropout, level=2.47):
    """A rail that holds level above dropout and falls 1:1 with the supply below it."""
    return np.where(supply >= dropout, level, level - (dropout - supply) - 0.005)


def stepped(peak=0.08, back=0.008):
    """A step record: each edge moves V_reg by peak, which decays and swings back past final by back."""
    time = np.linspace(0, 11e-6, 2201)
    # move one sample after each edge starts, as a 10 ns edge does
    edges = np.searchsorted(time, [railbench.STEP_AT_S, railbench.STEP_AT_S + railbench.STEP_HOLD_S]) + 1
    step = np.full(time.size, 2.47)
    step[edges[0]:edges[0] + 20] += np.linspace(peak, 0.0, 20)
    step[edges[0] + 20] -= back
    step[edges[1]:edges[1] + 20] -= np.linspace(peak, 0.0, 20)
    return time, step


def synthetic(folder, dropouts=None, slopes=None, peaks=None, rejections=None, log=LOG):
    """Tables for figures(), one of each analysis a V_ctrl: sweeps with the given dropouts and line slopes,
    a ramp, steps with the given first peaks, and supply responses with the given flat levels."""
    count = len(railbench.CONTROLS)
    dropouts = dropouts or (2.7,) * count
    slopes = slopes or (0.0,) * count
    peaks = peaks or (0.08,) * count
    rejections = rejections or (0.01,) * count
    supply = np.round(np.arange(2.4, 3.6001, 0.005), 6)
    frequency = np.logspace(3, 8, 101)
    for control, dropout, slope, peak, rejection in zip(railbench.CONTROLS, dropouts, slopes, peaks, rejections):
        write_fall(folder / f"sweep_{control}.txt", supply, regulated(supply, dropout) + slope * (supply - 3.0))
        time = np.linspace(0, 130e-6, 1301)
        write_record(folder / f"ramp_{control}.txt", time, np.minimum(time / 90e-6, 1) * 2.47)
        write_record(folder / f"step_{control}.txt", *stepped(peak))
        write_response(folder / f"ac_{control}.txt", frequency, np.full(frequency.size, rejection))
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
    assert result.excursion_mv == pytest.approx(80, rel=1e-6)
    assert result.rejection_db == pytest.approx(-40)


@pytest.mark.parametrize("dropout, margin_above_100", [(2.9045, True), (2.9055, False)])
def test_margin_just_either_side_of_100_mv(tmp_path, dropout, margin_above_100):
    # the swept rail leaves its 10 mV band 5 mV below the knee
    result = synthetic(tmp_path, dropouts=(2.7, dropout, 2.7, 2.7))
    print(f"knee at {dropout} V: margin {result.dropout_margin_mv:.2f} mV")
    assert (result.dropout_margin_mv >= 100) is margin_above_100


ORDERS = [(0, 1), (1, 0), (2, 3), (3, 2)]


def placed(low, high, order):
    """Four values, low everywhere but high at one V_ctrl, in one of the orders."""
    values = [low] * 4
    values[order[1]] = high
    return tuple(values)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_dropout_in_any_order(tmp_path, order):
    result = synthetic(tmp_path, dropouts=placed(2.7, 2.8, order))
    print(f"dropouts {placed(2.7, 2.8, order)}: worst {result.dropout_v:.4f} V")
    assert result.dropout_v == pytest.approx(2.795, abs=1e-3)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_line_change_in_any_order(tmp_path, order):
    result = synthetic(tmp_path, slopes=placed(0.01, 0.02, order))
    print(f"line slopes {placed(0.01, 0.02, order)} V/V: change {result.line_mv:.3f} mV")
    assert result.line_mv == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_excursion_in_any_order(tmp_path, order):
    result = synthetic(tmp_path, peaks=placed(0.005, 0.012, order))
    print(f"peaks {placed(0.005, 0.012, order)} V: excursion {result.excursion_mv:.3f} mV")
    assert result.excursion_mv == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_rejection_in_any_order(tmp_path, order):
    result = synthetic(tmp_path, rejections=placed(0.01, 0.05, order))
    print(f"responses {placed(0.01, 0.05, order)}: rejection {result.rejection_db:.3f} dB")
    assert result.rejection_db == pytest.approx(20 * np.log10(0.05))


@pytest.mark.parametrize("peak, passes", [(19.99e-3, True), (20.01e-3, False)])
def test_excursion_either_side_of_20_mv(tmp_path, peak, passes):
    result = synthetic(tmp_path, peaks=(0.005, peak, 0.005, 0.005))
    print(f"a {peak * 1e3:.2f} mV peak: excursion {result.excursion_mv:.3f} mV")
    assert (result.excursion_mv <= 20) is passes


@pytest.mark.parametrize("level, passes", [(0.0999, True), (0.1001, False)])
def test_rejection_either_side_of_minus_20_db(tmp_path, level, passes):
    result = synthetic(tmp_path, rejections=(0.01, 0.01, 0.01, level))
    print(f"a response of {level}: rejection {result.rejection_db:.4f} dB")
    assert (result.rejection_db <= -20) is passes


def test_rejection_reads_only_up_to_10_mhz(tmp_path):
    synthetic(tmp_path)
    frequency = np.logspace(3, 8, 101)
    write_response(tmp_path / "ac_lo.txt", frequency, np.where(frequency > 10.01e6, 2.0, 0.01))
    result = railbench.figures(tmp_path, LOG)
    print(f"a peak above 10 MHz only: rejection {result.rejection_db:.2f} dB")
    assert result.rejection_db == pytest.approx(-40)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_point_in_any_order(tmp_path, order):
    levels, currents = placed(2.465, 2.475, order), placed(-3.0e-05, -5.0e-05, order)
    log = "".join(f"rail.point {control} {level} {current} 1.0e-05\n"
                  for control, level, current in zip(railbench.CONTROLS, levels, currents))
    result = synthetic(tmp_path, log=log)
    print(f"points {levels}: V_reg {result.vreg_v} V, quiescent {result.quiescent_ua:.2f} uA")
    assert result.vreg_v == pytest.approx(2.475)
    assert result.quiescent_ua == pytest.approx(40.0)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("rail.point hi", "rail.point hj"), "unknown V_ctrl 'hj'"),
    ("".join(line + "\n" for line in LOG.splitlines() if " hi " not in line), "no operating point at V_ctrl hi"),
    (LOG + "rail.point lo 2.47 -2.6e-05 1.9e-05\n", "printed twice"),
    (LOG.replace("2.48", "nan"), "non-finite"),
    ("", "no operating point"),
])
def test_garbled_log_fails(tmp_path, log, message):
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        synthetic(tmp_path, log=log)


@pytest.mark.parametrize("name", ["sweep_hi.txt", "ramp_zero.txt", "step_top.txt", "ac_lo.txt"])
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
    write_record(tmp_path / "ramp_top.txt", time, np.minimum(time / 90e-6, 1) * 2.0)
    print("ramp ends 19 % below the operating point")
    with pytest.raises(ValueError, match="never settles"):
        railbench.figures(tmp_path, LOG)


def test_each_bench_reads_only_its_own_analyses(tmp_path, capsys):
    synthetic(tmp_path)
    for control in railbench.CONTROLS:
        (tmp_path / f"ramp_{control}.txt").unlink()
        (tmp_path / f"step_{control}.txt").unlink()
        (tmp_path / f"ac_{control}.txt").unlink()
    swept = railbench.figures(tmp_path, LOG, ("sweep",))
    railbench.print_figures(swept)
    printed_names = re.findall(r"^(\w+) = ", capsys.readouterr().out, re.M)
    print("sweep bench prints", printed_names)
    assert printed_names == ["vreg_v", "quiescent_ua", "dropout_v", "dropout_margin_mv", "line_mv"]
    assert swept.startup_us is None and swept.overshoot_pct is None
    assert swept.excursion_mv is None and swept.rejection_db is None
    with pytest.raises(OutputError, match="no such output"):
        railbench.figures(tmp_path, LOG, ("ramp", "step", "ac"))


@pytest.mark.parametrize("text, chosen", [("op", ("op",)), ("sweep", ("sweep",)), ("ramp,step,ac", ("ramp", "step", "ac")),
                                          ("noise", None), ("", None), ("sweep,,tran", None)])
def test_analyses_option(text, chosen):
    print(f"--analyses {text!r}")
    if chosen is None:
        with pytest.raises(argparse.ArgumentTypeError, match="expected some of"):
            railbench.analyses_of(text)
    else:
        assert railbench.analyses_of(text) == chosen
        deck = railbench.deck(COLD, [], chosen)
        for analysis in railbench.ANALYSES[1:]:
            written = [control for control in railbench.CONTROLS if f"wrdata {analysis}_{control}.txt" in deck]
            assert written == (list(railbench.CONTROLS) if analysis in chosen else [])



def test_deck_runs_every_v_ctrl_from_0_v_to_vdd():
    deck = railbench.deck(railbench.Run("tt", 27, 3.6), [])
    levels = [float(level) for level in re.findall(r"^alter VCTRL (\S+)$", deck, re.M)]
    print("V_ctrl levels:", levels)
    assert levels == [0.0, 1.38, 2.23, 3.6]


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
    # the reference, the PMOS mirror's input and the PMOS cascode bias at one reference current each, and the
    # PMOS mirror's outputs: four to the replica, eight to each fold node and one to the NMOS cascode bias
    result, _ = cold
    units = 1 + sum(RailSizing().source.ratio) + 1
    hand = units * ATTEMPTS[-1].reference * 1e6
    print(f"quiescent {result.quiescent_ua:.3f} uA, hand {hand:.3f} uA from {units} reference currents")
    assert result.quiescent_ua == pytest.approx(hand, rel=0.1)


def second_deck(run, control):
    """The bench's circuit on the library's netlists with its own control section."""
    circuit = railbench.deck(run, railbench.own_models(run)).split(".control")[0]
    return circuit + "\n".join([".control", ONE_THREAD, f"option temp={run.temperature}", *control,
                                 "echo check.end", ".endc", ".end"]) + "\n"


def each_control(run, lines):
    """lines at every V_ctrl of the bench, {control} in them standing for its name."""
    found = []
    for control in railbench.CONTROLS:
        found += [f"alter VCTRL {run.control(control):g}"] + [line.format(control=control) for line in lines]
    return found


def test_line_change_against_two_operating_points(cold, tmp_path):
    result, _ = cold
    control = each_control(COLD, ["alter VDD 3.0", "op", 'echo "check.low.{control} = $&v(vreg)"',
                                  "alter VDD 3.6", "op", 'echo "check.high.{control} = $&v(vreg)"'])
    log = run_deck(tmp_path, "line.sp", second_deck(COLD, control), "check.end")
    changes = [1e3 * abs(printed(log, f"check.high.{name}") - printed(log, f"check.low.{name}"))
               for name in railbench.CONTROLS]
    print(f"line change {result.line_mv:.3f} mV, two operating points {max(changes):.3f} mV at each V_ctrl {changes}")
    assert result.line_mv == pytest.approx(max(changes), abs=0.2)


def test_dropout_against_a_dc_sweep(cold, tmp_path):
    # sweep the supply at every V_ctrl and find where the rail rises to 10 mV below its 3.3 V level
    result, _ = cold
    control = each_control(COLD, ["dc VDD 2.4 3.6 0.005", "meas dc level find v(vreg) at=3.3", "let limit = level - 0.01",
                                  "meas dc reached when v(vreg)=limit rise=1", 'echo "check.reached.{control} = $&reached"'])
    log = run_deck(tmp_path, "dropout.sp", second_deck(COLD, control), "check.end")
    supplies = [printed(log, f"check.reached.{name}") for name in railbench.CONTROLS]
    print(f"dropout {result.dropout_v:.4f} V, dc sweep {max(supplies):.4f} V, at each V_ctrl {supplies}")
    assert result.dropout_v == pytest.approx(max(supplies), abs=0.01)


def rerun(circuit, old, new, tmp_path, analyses):
    """Run the bench's deck with each line old replaced, and return its figures and log."""
    assert old in circuit
    log = run_deck(tmp_path, "rail.sp", circuit.replace(old, new), "rail.end")
    return railbench.figures(tmp_path, log, analyses), log


def test_startup_against_a_second_run(tmp_path):
    # start the core voltage at the end of the ramp, so that the rail's own settling is timed
    core = f"VCORE core 0 {CORE_VOLTAGE.value:g}"
    circuit = railbench.deck(COLD, railbench.own_models(COLD), ("ramp",)).replace(
        core, f"VCORE core 0 dc {CORE_VOLTAGE.value:g} pwl(0 0 {railbench.RAMP_S:g} 0 {railbench.RAMP_S + 1e-8:g} "
              f"{CORE_VOLTAGE.value:g})")
    assert core not in circuit
    first, _ = rerun(circuit, "tran 20n", "tran 20n", tmp_path / "first", ("ramp",))

    # find the last entry into the 1 % band at every V_ctrl on a time step five times finer
    coarse = f"tran 20n {railbench.RAMP_S + railbench.RECORD_S:g} 0 {railbench.RAMP_STEP_S:g}"
    assert coarse in circuit
    end = railbench.RAMP_S + railbench.RECORD_S
    finer = circuit.replace(coarse, f"tran 5n {end:g} 0 20n")
    lines = []
    for control in railbench.CONTROLS:
        lines.append(f"wrdata ramp_{control}.txt v(vreg) v(vdd)")
        finer = finer.replace(lines[-1], "\n".join([
            lines[-1],
            f"meas tran level find v(vreg) at={end - 1e-7:g}",
            "let lower = 0.99 * level",
            "meas tran entered when v(vreg)=lower rise=last",
            f'echo "check.entered.{control} = $&entered"']))
    second, log = rerun(finer, "tran 5n", "tran 5n", tmp_path / "second", ("ramp",))
    measured = [(printed(log, f"check.entered.{control}") - railbench.RAMP_S) * 1e6 for control in railbench.CONTROLS]
    print(f"start-up {first.startup_us:.3f} us, second run {max(measured):.3f} us, at each V_ctrl {measured}")
    assert first.startup_us > 0.2
    assert first.startup_us == pytest.approx(max(measured), abs=0.1)


def finer_steps(circuit, control_lines):
    """The bench's step deck on a time step five times finer, with control_lines after each record."""
    coarse = f"tran 1n {railbench.STEP_AT_S + 2 * railbench.STEP_HOLD_S:g} 0 {railbench.STEP_STEP_S:g}"
    assert coarse in circuit
    finer = circuit.replace(coarse, f"tran 0.2n {railbench.STEP_AT_S + 2 * railbench.STEP_HOLD_S:g} 0 0.4n")
    for control in railbench.CONTROLS:
        record = f"wrdata step_{control}.txt v(vreg) v(vdd)"
        finer = finer.replace(record, "\n".join([record] + [line.format(control=control) for line in control_lines]))
    return finer


def edge_measures():
    """Each edge's final level, its largest and its smallest V_reg, echoed by meas on the finer run."""
    lines = []
    for index, edge in enumerate((railbench.STEP_AT_S, railbench.STEP_AT_S + railbench.STEP_HOLD_S)):
        end = edge + railbench.STEP_HOLD_S
        lines += [
            f"meas tran final{index} find v(vreg) at={end - 1e-8:g}",
            f"meas tran high{index} max v(vreg) from={edge:g} to={end - 1e-9:g}",
            f"meas tran low{index} min v(vreg) from={edge:g} to={end - 1e-9:g}",
            f'echo "edge.{{control}}.{index} = $&final{index} $&high{index} $&low{index}"',
        ]
    return lines


def edges(log):
    found = {}
    for control in railbench.CONTROLS:
        for index in range(2):
            match = re.search(rf"^edge\.{control}\.{index} = (\S+) (\S+) (\S+)", log, re.M)
            assert match, f"edge {index} at V_ctrl {control} not printed"
            found[control, index] = tuple(map(float, match.groups()))
    return found


def test_overshoot_against_a_second_run(tmp_path):
    # a rail with a small gate capacitor rings after each step
    light = replace(RailSizing(), gate=MimArray(MimCap(um(RINGING_GATE_UM), um(RINGING_GATE_UM)), 1, 1))
    models = [f".lib {library_path()} tt", ".option rshunt=1e12", neg_subcircuit().text(),
              rail_subcircuit(light).text()]
    circuit = railbench.deck(COLD, models, ("step",))
    first, _ = rerun(circuit, "tran 1n", "tran 1n", tmp_path / "first", ("step",))

    # on a time step of 0.4 ns, take each edge's extreme in the step's direction as the peak and the opposite
    # extreme after it as the swing back
    rerun(finer_steps(circuit, []), "tran 0.2n", "tran 0.2n", tmp_path / "second", ("step",))
    ratios = []
    edges = [railbench.STEP_AT_S, railbench.STEP_AT_S + railbench.STEP_HOLD_S, np.inf]
    for control in railbench.CONTROLS:
        table = parse_table(tmp_path / "second" / f"step_{control}.txt", None, ["v(vreg)", "v(vdd)"], scale="time")
        for index, (begin, end) in enumerate(zip(edges, edges[1:])):
            inside = (table["time"] >= begin) & (table["time"] < end)
            level = table["v(vreg)"][inside]
            deviation = (level - level[-1]) * (1 if index == 0 else -1)
            peak = int(np.argmax(deviation))
            ratios.append(100 * max(-deviation[peak:].min(), 0) / deviation[peak])
    print(f"overshoot {first.overshoot_pct:.2f} %, second run {max(ratios):.2f} %")
    assert max(ratios) > 5
    assert first.overshoot_pct == pytest.approx(max(ratios), rel=0.1)


def test_excursion_against_a_second_run(cold, tmp_path):
    result, _ = cold
    circuit = railbench.deck(COLD, railbench.own_models(COLD), ("step",))
    second, log = rerun(finer_steps(circuit, edge_measures()), "tran 0.2n", "tran 0.2n", tmp_path, ("step",))
    distances = [1e3 * max(high - final, final - low) for final, high, low in edges(log).values()]
    print(f"excursion {result.excursion_mv:.3f} mV, second run {max(distances):.3f} mV")
    assert result.excursion_mv > 1
    assert result.excursion_mv == pytest.approx(max(distances), rel=0.05)


def test_rejection_against_a_sine_on_the_supply(cold, tmp_path):
    # drive 10 mV of sine into VDD at the worst frequency of the worst V_ctrl and read V_reg's amplitude
    result, folder = cold
    worst = None
    for control in railbench.CONTROLS:
        table = parse_table(folder / f"ac_{control}.txt", None, ["mag(v(vreg))"], scale="frequency")
        inside = (table["frequency"] >= railbench.REJECTION_BAND[0]) & (table["frequency"] <= railbench.REJECTION_BAND[1])
        index = int(np.argmax(np.where(inside, table["mag(v(vreg))"], 0)))
        if worst is None or table["mag(v(vreg))"][index] > worst[2]:
            worst = (control, float(table["frequency"][index]), float(table["mag(v(vreg))"][index]))
    control, frequency, _ = worst
    period = 1 / frequency
    circuit = second_deck(COLD, [])
    supply = f"VDD vdd 0 dc {COLD.supply:g} ac 1 "
    assert supply in circuit
    circuit = re.sub(r"^VDD vdd 0 .*$", f"VDD vdd 0 dc {COLD.supply:g} sin({COLD.supply:g} 0.01 {frequency:g})",
                     circuit, flags=re.M)
    control_lines = [f"alter VCTRL {COLD.control(control):g}", f"tran {period / 100:g} {40 * period:g} 0 {period / 100:g}",
                     f"meas tran high max v(vreg) from={30 * period:g} to={40 * period:g}",
                     f"meas tran low min v(vreg) from={30 * period:g} to={40 * period:g}",
                     'echo "check.swing = $&high $&low"']
    log = run_deck(tmp_path, "sine.sp", circuit.replace("echo check.end", "\n".join(control_lines) + "\necho check.end"),
                   "check.end")
    high, low = map(float, re.search(r"^check\.swing = (\S+) (\S+)", log, re.M).groups())
    sine_db = 20 * np.log10((high - low) / 2 / 0.01)
    print(f"rejection {result.rejection_db:.2f} dB, sine of 10 mV at {frequency / 1e6:.3f} MHz and V_ctrl {control}: "
          f"{sine_db:.2f} dB")
    assert result.rejection_db == pytest.approx(sine_db, abs=0.5)
