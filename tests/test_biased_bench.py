"""Tests of the biased generator bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from segdblin import measure
from segdblin.benches import biased
from segdblin.blocks.bias import bias_subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, parse_table, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "biased"
FAULT = ROOT / "tests" / "faults" / "bias_startup_removed.patch"
TYPICAL = biased.Run("tt", 27, 3.3)
COLD = biased.Run("ss", -40, 3.0)
STARTUP_MAX_US = 20


def case(tmp_path, replaced=None):
    """The good case copied to tmp_path, each file named in replaced taken from the case that it names."""
    shutil.copytree(CASES / "good", tmp_path, dirs_exist_ok=True)
    for name, source in (replaced or {}).items():
        shutil.copyfile(CASES / source, tmp_path / name)
    return tmp_path


def good_log(controls=biased.CONTROLS):
    """The good log with the operating points at controls only, as a deck of fewer analyses echoes them."""
    lines = (CASES / "good" / "biased.out").read_text().splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith("biased.point ") or line.split()[1] in controls)


SWEEP_LOG = good_log(("lo",))


# figures from made-up cases


def test_good_case(tmp_path):
    result = biased.figures(case(tmp_path), good_log())
    print("figures of the good case:", result)
    assert result.span_db == pytest.approx(14.0, abs=1e-5)
    assert result.error_db == pytest.approx(0, abs=1e-5)
    assert result.bias_ua == pytest.approx(13.2)
    assert result.vbias_v == pytest.approx(1.19)
    assert result.core_v == pytest.approx(1.09)
    assert result.startup_us == pytest.approx(2.5, abs=1e-6)


def test_error_of_one_bumped_point(tmp_path):
    # lift one point next to the window's centre by 0.5 dB; the line moves by a 86th of it
    result = biased.figures(case(tmp_path, {"sweep.txt": "sweep_bump.txt"}), SWEEP_LOG, ("sweep",))
    levels = biased.sweep_levels()
    centred = levels - levels.mean()
    hand = 0.5 * (1 - 1 / levels.size - centred[42] ** 2 / np.sum(centred ** 2))
    print(f"a 0.5 dB bump at {levels[42]:g} V: error {result.error_db:.5f} dB, hand {hand:.5f} dB")
    assert result.error_db == pytest.approx(hand, abs=1e-5)
    assert result.span_db == pytest.approx(14.0, abs=1e-5)


@pytest.mark.parametrize("ramp", ["ramp_over.txt", "ramp_under.txt"])
def test_node_just_past_the_band_fails(tmp_path, ramp):
    # V_core ends 1.01 % from its operating point
    folder = case(tmp_path, {"ramp_lo.txt": ramp})
    print(f"{ramp}: V_core ends just outside the 1 % band")
    with pytest.raises(OutputError, match=r"v\(core\) at V_ctrl 1\.38 V .*never settles"):
        biased.figures(folder, good_log())


@pytest.mark.parametrize("ramp", ["ramp_inside_over.txt", "ramp_inside_under.txt"])
def test_node_just_inside_the_band_settles(tmp_path, ramp):
    result = biased.figures(case(tmp_path, {"ramp_lo.txt": ramp}), good_log(), ("ramp",))
    print(f"{ramp}: V_core ends 0.99 % from its operating point, start-up {result.startup_us:.3f} us")
    assert 1.5 <= result.startup_us < 30


@pytest.mark.parametrize("ramp", ["ramp_rising.txt", "ramp_falling.txt"])
def test_worst_node_in_either_order(tmp_path, ramp):
    # V_bias, V_core and V_reg settle 2, 4 and 6 us after the ramp, or 6, 4 and 2 us
    result = biased.figures(case(tmp_path, {"ramp_zero.txt": ramp}), good_log(), ("ramp",))
    print(f"{ramp}: start-up {result.startup_us:.4f} us")
    assert result.startup_us == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("slow", ["zero", "lo"])
def test_worst_v_ctrl_in_either_order(tmp_path, slow):
    # V_bias settles 7 us after the ramp at one V_ctrl and 1 us at the other
    result = biased.figures(case(tmp_path, {f"ramp_{slow}.txt": f"ramp_{slow}_slow.txt"}), good_log(), ("ramp",))
    print(f"slow at V_ctrl,{slow}: start-up {result.startup_us:.4f} us")
    assert result.startup_us == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("log, message", [
    ("point_missing.out", "no operating point at V_ctrl lo"),
    ("point_garbled.out", "cannot read"),
    ("point_nan.out", "non-finite"),
    ("point_short.out", "3 values"),
    ("point_twice.out", "printed twice"),
    ("point_unknown.out", "unknown V_ctrl 'hi'"),
])
def test_bad_echo_line_fails(tmp_path, log, message):
    print(f"{log}: refused with '{message}'")
    with pytest.raises(OutputError, match=re.escape(message)):
        biased.figures(case(tmp_path), (CASES / log).read_text())


def test_sweep_bench_refuses_a_point_it_did_not_ask_for(tmp_path):
    print("a point at V_ctrl 0 V in the log of the sweep bench")
    biased.figures(case(tmp_path), SWEEP_LOG, ("sweep",))
    with pytest.raises(OutputError, match="unknown V_ctrl 'zero'"):
        biased.figures(case(tmp_path), good_log(), ("sweep",))


def test_empty_log_fails(tmp_path):
    with pytest.raises(OutputError, match="no operating point"):
        biased.figures(case(tmp_path), "")


@pytest.mark.parametrize("name", ["sweep.txt", "ramp_zero.txt", "ramp_lo.txt"])
def test_missing_or_garbled_table_fails(tmp_path, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    print("missing:", name)
    with pytest.raises(OutputError, match="no such output"):
        biased.figures(folder, good_log())
    (folder / name).write_text("garbage\n")
    with pytest.raises(OutputError, match="unexpected header"):
        biased.figures(folder, good_log())


def test_sweep_that_ends_before_the_last_hold_fails(tmp_path):
    folder = case(tmp_path, {"sweep.txt": "sweep_short.txt"})
    print("a sweep that stops halfway through the last hold")
    with pytest.raises(OutputError, match="before the last hold ends"):
        biased.figures(folder, SWEEP_LOG, ("sweep",))


def test_sweep_off_the_window_fails(tmp_path):
    folder = case(tmp_path, {"sweep.txt": "sweep_off_grid.txt"})
    print("a sweep from 1.39 V")
    with pytest.raises(OutputError, match="is not the window"):
        biased.figures(folder, SWEEP_LOG, ("sweep",))


def test_non_finite_table_value_fails(tmp_path):
    folder = case(tmp_path)
    lines = (folder / "ramp_zero.txt").read_text().splitlines()
    lines[-1] = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", r"\1nan", lines[-1])
    (folder / "ramp_zero.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(OutputError, match="non-finite"):
        biased.figures(folder, good_log(), ("ramp",))


def test_each_bench_reads_only_its_own_analysis(tmp_path, capsys):
    folder = case(tmp_path)
    for control in biased.CONTROLS:
        (folder / f"ramp_{control}.txt").unlink()
    biased.print_figures(biased.figures(folder, SWEEP_LOG, ("sweep",)))
    printed = re.findall(r"^(\w+) = ", capsys.readouterr().out, re.M)
    print("sweep bench prints", printed)
    assert printed == ["span_db", "error_db", "bias_ua", "vbias_v", "core_v"]


# decks


def test_deck_has_no_ideal_source_but_vdd_and_v_ctrl():
    deck = biased.deck(TYPICAL, [])
    circuit = deck.split(".control")[0]
    sources = re.findall(r"^([VI]\S*) (.*)$", circuit, re.M | re.I)
    print("sources:", sources)
    assert [name for name, _ in sources] == ["VDD", "VBIASSUPPLY", "VCTRL"]
    assert dict(sources)["VBIASSUPPLY"] == "vdd vdd_bias 0"
    for line in ("VDD vdd 0 dc 3.3 pwl(0 0 0.0001 3.3)", "XBIAS vdd_bias 0 vbias core iref bias",
                 "XRAIL vdd 0 core iref vreg rail", "VCTRL vctrl 0 dc 1.38 pwl(0 1.38 1 1.38)",
                 "XGENERATOR vreg 0 vctrl vbias vx vy vcn vcp neg_converter"):
        assert line in circuit.splitlines()


@pytest.mark.parametrize("text, chosen, written", [
    ("sweep", ("sweep",), ["sweep.txt"]),
    ("ramp", ("ramp",), ["ramp_zero.txt", "ramp_lo.txt"]),
    ("sweep,ramp", ("sweep", "ramp"), ["ramp_zero.txt", "ramp_lo.txt", "sweep.txt"]),
    ("op", None, None), ("", None, None), ("sweep,,step", None, None),
])
def test_analyses_option(text, chosen, written):
    print(f"--analyses {text!r}")
    if chosen is None:
        with pytest.raises(argparse.ArgumentTypeError, match="expected some of"):
            biased.analyses_of(text)
        return
    assert biased.analyses_of(text) == chosen
    deck = biased.deck(TYPICAL, [], chosen)
    assert re.findall(r"^wrdata (\S+)", deck, re.M) == written


def test_signoff_mode_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert biased.main(["--signoff"]) == 1
    assert "not set" in capsys.readouterr().err


def test_ngspice_error_fails(tmp_path, capsys):
    print("a deck on the made-up kit corner nokit")
    assert biased.main(["--corner", "nokit", "--analyses", "sweep", "--out", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert message.startswith("biased bench: ")


# a schematic run against second computations


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("biased_typical")
    print("running the biased bench at tt, 27 C, 3.3 V")
    return biased.run_bench(TYPICAL, folder, biased.own_models(TYPICAL)), folder


def test_span_and_error_against_the_table(typical):
    # pick the rows at the hold ends with numpy alone and fit the line again
    result, folder = typical
    table = np.loadtxt(folder / "sweep.txt", skiprows=1)
    ends = biased.HOLD_S * np.arange(1, 87)
    rows = [int(np.argmin(np.abs(table[:, 0] - end))) for end in ends]
    assert np.allclose(table[rows, 0], ends, rtol=0, atol=1e-12), "the transient does not stop at every hold end"
    control, level = table[rows, 3], 20 * np.log10(table[rows, 1] - table[rows, 2])
    slope, intercept = np.polyfit(control, level, 1)
    error = np.abs(level - (slope * control + intercept)).max()
    span = level[np.argmin(control)] - level[np.argmax(control)]
    print(f"span {result.span_db:.4f} dB, again {span:.4f} dB; error {result.error_db:.4f} dB, again {error:.4f} dB")
    assert result.span_db == pytest.approx(span, abs=1e-6)
    assert result.error_db == pytest.approx(error, abs=1e-6)


def test_staircase_against_a_dc_sweep(typical, tmp_path):
    # sweep the same window as a dc analysis on the same deck, which the staircase stands in for
    result, _ = typical
    text = biased.deck(TYPICAL, biased.own_models(TYPICAL), ("sweep",))
    start = text.index("* control window")
    low, high = biased.CONTROL_WINDOW
    text = text[:start] + f"dc VCTRL {low:g} {high:g} {biased.CONTROL_STEP_V:g}\nwrdata dc.txt v(vcn) v(vcp)\n" + \
        text[text.index("echo biased.end"):]
    run_deck(tmp_path, "dc.sp", text, "biased.end")
    table = parse_table(tmp_path / "dc.txt", 86, ["v(vcn)", "v(vcp)"])
    levels = biased.sweep_levels()
    cpn = table["v(vcn)"] - table["v(vcp)"]
    span, error = measure.span_db(levels, cpn), measure.error_db(levels, cpn)
    print(f"staircase: span {result.span_db:.4f} dB, error {result.error_db:.4f} dB; "
          f"dc: span {span:.4f} dB, error {error:.4f} dB")
    assert result.span_db == pytest.approx(span, abs=0.01)
    assert result.error_db == pytest.approx(error, abs=0.005)


def test_bias_current_against_its_branches(typical, tmp_path):
    # add up the drain currents of every device of the bias with a terminal on VDD
    result, _ = typical
    fed = []
    for line in bias_subcircuit().lines:
        words = line.split()
        if words and words[0].upper().startswith("X") and "VDD" in (words[1], words[3]) and words[1] != words[3]:
            fed.append((words[0].lower(), words[5].lower()))
    vectors = [f"@m.xbias.{name}.m{model}[id]" for name, model in fed]
    circuit = biased.deck(TYPICAL, biased.own_models(TYPICAL)).split(".control")[0]
    control = [".control", ONE_THREAD, f"option temp={TYPICAL.temperature}", "op"]
    control += [f'echo "branch {index} = $&{vector}"' for index, vector in enumerate(vectors)]
    log = run_deck(tmp_path, "branches.sp", circuit + "\n".join(control + ["echo check.end", ".endc", ".end"]) + "\n",
                   "check.end")
    currents = [float(value) for value in re.findall(r"^branch \d+ = (\S+)", log, re.M)]
    assert len(currents) == len(vectors) > 10
    total = sum(abs(current) for current in currents) * 1e6
    print(f"bias_ua {result.bias_ua:.4f} uA, {len(currents)} branches from VDD {total:.4f} uA")
    assert result.bias_ua > 0
    assert result.bias_ua == pytest.approx(total, rel=0.01)


def test_typical_run_starts_up(typical):
    result, _ = typical
    print(f"start-up {result.startup_us:.3f} us, V_bias {result.vbias_v:.4f} V, VCORE {result.core_v:.4f} V")
    assert result.startup_us <= STARTUP_MAX_US


# the start-up fault


def ramp_in(root, folder):
    """The ramp bench at ss, -40 C and 3.0 V, run from root with root's own package."""
    environment = dict(os.environ, PYTHONPATH=str(root), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "segdblin.benches.biased", "--corner", COLD.corner,
                           "--temp", str(COLD.temperature), "--vdd", f"{COLD.supply:g}", "--analyses", "ramp",
                           "--out", str(folder)], cwd=root, env=environment, capture_output=True, text=True)


def test_bias_without_start_up_fails_the_ramp(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the fault cannot be planted")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "segdblin", copy / "segdblin", ignore=shutil.ignore_patterns("__pycache__"))

    # plant the fault
    print("fault: applying tests/faults/bias_startup_removed.patch to a copy of segdblin")
    planted = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    assert "MU" not in (copy / "segdblin/blocks/bias.py").read_text().split("UPPER = ")[1].splitlines()[0]

    # run the ramp with and without the fault
    print("fault: the ramp at ss, -40 C, 3.0 V on the product")
    clean = ramp_in(ROOT, tmp_path / "clean")
    print(clean.stdout + clean.stderr)
    assert clean.returncode == 0
    startup = float(re.search(r"^startup_us = (\S+)$", clean.stdout, re.M).group(1))
    assert startup <= STARTUP_MAX_US
    print("fault: the ramp at ss, -40 C, 3.0 V on the copy without MU and MK")
    faulty = ramp_in(copy, tmp_path / "faulty")
    print(faulty.stdout + faulty.stderr)
    assert "xmu" not in (tmp_path / "faulty" / "biased.sp").read_text().lower()
    assert faulty.returncode == 1
    assert "startup_us" not in faulty.stdout
    assert re.search(r"v\(vbias\) at V_ctrl 0 V after the ramp: .*never settles", faulty.stderr)
