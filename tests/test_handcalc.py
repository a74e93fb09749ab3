import pytest

from segdblin.handcalc import HandCalcError, agree, read_figures, run_bench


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
    ("ratio = 4\nError: no such vector vth\n", "ngspice reported: Error: no such vector vth"),
])
def test_missing_or_garbled_figures_fail(text, says):
    with pytest.raises(HandCalcError, match=says):
        read_figures(text, ["ratio"])


@pytest.mark.parametrize("simulated", [1.0099, 0.9901])
def test_just_inside_the_tolerance_passes_on_both_sides(simulated):
    print(agree("ratio", simulated, 1.0, 0.01))


@pytest.mark.parametrize("simulated", [1.0101, 0.9899])
def test_just_past_the_tolerance_is_refused_on_both_sides(simulated):
    with pytest.raises(HandCalcError, match="tolerance 1 %"):
        agree("ratio", simulated, 1.0, 0.01)


@pytest.mark.parametrize("simulated, hand", [(2.0, 1.0), (1.0, 2.0), (-1.0, 1.0)])
def test_a_factor_of_2_or_a_wrong_sign_is_refused(simulated, hand):
    with pytest.raises(HandCalcError):
        agree("ratio", simulated, hand, 0.4)


@pytest.mark.parametrize("simulated, hand, tolerance", [
    (float("nan"), 1.0, 0.01), (1.0, float("inf"), 0.01), (1.0, 0.0, 0.01),
    (1.0, 1.0, 0.0), (1.0, 1.0, 1.0), (True, 1.0, 0.01), ("1", 1.0, 0.01),
])
def test_undecidable_comparisons_fail(simulated, hand, tolerance):
    with pytest.raises(HandCalcError):
        agree("ratio", simulated, hand, tolerance)


def test_bench_without_the_include_to_replace_fails(tmp_path):
    bench = tmp_path / "deck.sp"
    bench.write_text("deck\n.include build/spice/nokit.spice\n.end\n")
    with pytest.raises(HandCalcError, match="no 'build/spice/sample_mirror.spice' to replace"):
        run_bench(bench, tmp_path, {"build/spice/sample_mirror.spice": tmp_path / "x.spice"})


def test_bench_that_stops_ngspice_fails(tmp_path):
    bench = tmp_path / "deck.sp"
    bench.write_text("deck\n.include build/spice/nokit.spice\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(HandCalcError, match="ngspice stopped"):
        run_bench(bench, folder, {"build/spice/nokit.spice": tmp_path / "missing.spice"})
