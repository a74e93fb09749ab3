"""Tests of the one ngspice runner"""

import ast
import re
import subprocess
from pathlib import Path

import pytest

from segdblin import ngspice
from segdblin.ngspice import OutputError, RunError, check_errors, kept_deck, read_figures, run_deck, run_kept

ROOT = Path(__file__).resolve().parents[1]

DIVIDER = """Divider
V1 top 0 2
R1 top mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
echo "mid = $&v(mid)"
echo divider.end
.endc
.end
"""


def test_a_clean_run_returns_its_log_and_keeps_it_beside_the_deck(tmp_path):
    print("runner: a divider deck runs, prints its figure and leaves deck and log in its folder")
    log = run_deck(tmp_path / "run", "divider.sp", DIVIDER, "divider.end")
    assert read_figures(log, ["mid"])["mid"] == pytest.approx(1.5)
    assert (tmp_path / "run" / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "run" / "divider.log").read_text() == log


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("echo divider.end", "echo other"), "ends before divider.end"),
    (lambda text: text.replace("echo divider.end", "echo divider.endless"), "ends before divider.end"),
    (lambda text: text.replace("echo divider.end", "echo x divider.end"), "ends before divider.end"),
    (lambda text: text.replace("R2 mid 0 3k", "X2 mid 0 nokit_cell"), "divider.sp"),
    (lambda text: text.replace("op\n", "op\nalter R9 5\n"), "ngspice reported: Error: no such device"),
    (lambda text: text.replace("op\n", "op\nnokitcommand\n"), "no such command"),
    (lambda text: text.replace("op\n", "op\ntran 1n\n"), "divider.sp"),
])
def test_a_run_without_its_end_line_or_with_an_error_fails(tmp_path, edit, says):
    print(f"runner: a broken divider deck fails with '{says}'")
    with pytest.raises(RunError, match=re.escape(says)):
        run_deck(tmp_path, "divider.sp", edit(DIVIDER), "divider.end")
    assert (tmp_path / "divider.log").is_file()


def test_a_non_zero_exit_fails(tmp_path, monkeypatch):
    print("runner: ngspice's exit status 1 fails the run, whatever its log says")

    def stopped(*arguments, **options):
        return subprocess.CompletedProcess(arguments[0], 1, "divider.end\n", "")

    monkeypatch.setattr(ngspice.subprocess, "run", stopped)
    with pytest.raises(RunError, match="exited with 1"):
        run_deck(tmp_path, "divider.sp", DIVIDER, "divider.end")


def test_the_run_has_one_thread_the_kit_root_and_no_time_limit(tmp_path, monkeypatch):
    print("runner: ngspice gets OMP_NUM_THREADS=1, PDK_ROOT and no timeout")
    seen = {}

    def record(*arguments, **options):
        seen.update(options, command=arguments[0])
        return subprocess.CompletedProcess(arguments[0], 0, "divider.end\n", "")

    monkeypatch.setattr(ngspice.subprocess, "run", record)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    run_deck(tmp_path, "divider.sp", DIVIDER, "divider.end")
    assert seen["command"] == ["ngspice", "-b", "divider.sp"] and seen["cwd"] == tmp_path
    assert seen["env"]["OMP_NUM_THREADS"] == "1" and seen["env"]["PDK_ROOT"] == "/opt/pdk"
    assert "timeout" not in seen
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert ngspice.library_path() == tmp_path / "nokit/sky130A/libs.tech/combined/sky130.lib.spice"


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("runner: with no ngspice on PATH the run fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not installed"):
        run_deck(tmp_path, "divider.sp", DIVIDER, "divider.end")


@pytest.mark.parametrize("line, reports", [
    ("Error: no such vector vth", True),
    ("Error on line 3 :", True),
    ("ERROR: singular matrix", True),
    ("2 errors found", True),
    ("Could not find a valid modelname", True),
    ("doAnalyses: no convergence in transient", True),
    ("nokitcommand: no such command available in ngspice", True),
    ("tran simulation(s) aborted", True),
    ("error_db = 0.276", False),
    ("span_db = 13.36", False),
    ("Warning: vin is close to its limit", False),
])
def test_error_lines(line, reports):
    print(f"runner: '{line}' {'is' if reports else 'is not'} an error line")
    if reports:
        with pytest.raises(RunError, match=re.escape(line)):
            check_errors(f"Circuit: x\n{line}\n")
    else:
        check_errors(f"Circuit: x\n{line}\n")


def test_a_kept_deck_gets_every_replacement(tmp_path):
    print("runner: a kept deck has its include swapped, and a missing key or deck fails")
    bench = tmp_path / "kept.sp"
    bench.write_text(DIVIDER.replace("R2 mid 0 3k", ".include build/spice/nokit.spice"))
    text = kept_deck(bench, {"build/spice/nokit.spice": tmp_path / "r2.spice"})
    assert f".include {tmp_path / 'r2.spice'}" in text and "build/" not in text
    with pytest.raises(RunError, match="no 'build/spice/sample_mirror.spice' to replace"):
        kept_deck(bench, {"build/spice/sample_mirror.spice": tmp_path / "x.spice"})
    with pytest.raises(RunError, match="no such deck"):
        kept_deck(tmp_path / "nokit.sp", {})


def test_a_kept_deck_runs_from_its_own_folder(tmp_path):
    print("runner: a kept deck runs with its include swapped for a netlist elsewhere")
    bench = tmp_path / "kept.sp"
    bench.write_text(DIVIDER.replace("R2 mid 0 3k", ".include build/spice/part.spice"))
    (tmp_path / "part.spice").write_text("R2 mid 0 1k\n")
    log = run_kept(bench, tmp_path / "run", {"build/spice/part.spice": tmp_path / "part.spice"}, "divider.end")
    assert read_figures(log, ["mid"])["mid"] == pytest.approx(1.0)
    with pytest.raises(RunError):
        run_kept(bench, tmp_path / "other", {"build/spice/part.spice": tmp_path / "nokit.spice"}, "divider.end")


def test_figures_are_read_once_each():
    text = "Circuit: x\nWarning: vin is close to its limit\nvin = 1.00237\nratio = 4\n"
    print(read_figures(text, ["vin", "ratio"]))
    assert read_figures(text, ["vin", "ratio"]) == {"vin": 1.00237, "ratio": 4.0}


@pytest.mark.parametrize("text, says", [
    ("", "printed 0 times"),
    ("ratio = 4\nratio = 4\n", "printed 2 times"),
    ("ratio = four\n", "is not a number"),
    ("ratio = nan\n", "not finite"),
    ("ratio = inf\n", "not finite"),
    ("xratio = 4\n", "printed 0 times"),
    ("ratio = 4 extra\n", "printed 0 times"),
])
def test_missing_or_garbled_figures_fail(text, says):
    with pytest.raises(OutputError, match=says):
        read_figures(text, ["ratio"])


def test_figures_in_a_log_with_an_error_line_fail():
    with pytest.raises(RunError, match="ngspice reported: Error: no such vector vth"):
        read_figures("ratio = 4\nError: no such vector vth\n", ["ratio"])


def ngspice_commands(path: Path, root: Path = ROOT) -> list[str]:
    """Places in one file that start ngspice themselves."""
    text = path.read_text()
    name = path.relative_to(root)
    if path.suffix == ".py":
        calls = [node for node in ast.walk(ast.parse(text, str(path))) if isinstance(node, ast.Call) and node.args]
        return [f"{name}:{call.lineno}" for call in calls
                if isinstance(call.args[0], (ast.List, ast.Tuple)) and call.args[0].elts
                and isinstance(call.args[0].elts[0], ast.Constant) and call.args[0].elts[0].value == "ngspice"]
    return [f"{name}:{number}" for number, line in enumerate(text.splitlines(), 1)
            if re.search(r"(^|[\s;&|(])ngspice\s+-b\b", line)]


def test_one_module_starts_ngspice():
    print("runner: segdblin/ngspice.py is the only file that starts ngspice")
    files = [*ROOT.glob("segdblin/**/*.py"), *ROOT.glob("tests/**/*.py"), *ROOT.glob("tests/**/*.sh"),
             ROOT / "Makefile", ROOT / ".ci/run"]
    found = [place for path in files for place in ngspice_commands(path)]
    print("\n".join(found))
    assert [place.split(":")[0] for place in found] == ["segdblin/ngspice.py"]


@pytest.mark.parametrize("name, text", [
    ("list.py", 'import subprocess\nrun = subprocess.run(["ngspice", "-b", "deck.sp"])\n'),
    ("tuple.py", 'import subprocess\nrun = subprocess.run(("ngspice", "-b", "deck.sp"))\n'),
    ("Makefile", "neg-bench: build\n\tngspice -b benches/neg.sp\n"),
    ("run.sh", "set -e\ncd build && ngspice -b deck.sp\n"),
])
def test_a_second_place_that_starts_ngspice_is_found(tmp_path, name, text):
    print(f"runner: a second start of ngspice in {name} is found")
    (tmp_path / name).write_text(text)
    assert ngspice_commands(tmp_path / name, tmp_path) == [f"{name}:2"]
    (tmp_path / name).write_text(text.replace("ngspice", "nokit"))
    assert ngspice_commands(tmp_path / name, tmp_path) == []
