"""Tests of the corner probe's output reader."""

import pathlib
import re

import numpy as np
import pytest

from segdblin.blocks.converter import ConverterSizing, converter_subcircuit
from segdblin.blocks.neg import WINDOW, NegSizing, neg_subcircuit
from segdblin.blocks.rail import CORE_VOLTAGE, FOLLOWER_CORE, REFERENCE_CURRENT
from segdblin.ngspice import ONE_THREAD, run_deck
from segdblin.study import neg_corners

CASES = pathlib.Path(__file__).parent / "cases"

# match the grid of the short tt run that wrote the table cases
SMALL = neg_corners.Sizing(
    name="case",
    change="short run for the reader tests",
    m1=neg_corners.Fet(2.0, 1.45),
    m2=neg_corners.Fet(1.4, 2.0, 2),
    m3=neg_corners.Fet(1.45, 2.0, 2),
    m4=neg_corners.Fet(0.7, 4.0),
    m5=neg_corners.Fet(0.7, 4.0),
    m6=neg_corners.Fet(1.0, 1.45),
    m7=neg_corners.Fet(1.0, 1.45),
    control_low=1.50,
    control_high=1.52,
    core=1.2,
    reference=1.5e-6,
    bias_low=1.30,
    bias_high=1.31,
)
ROWS = 6


def read(name):
    return neg_corners.parse_table(CASES / name, ROWS, neg_corners.columns(SMALL))


def test_good_table_parses():
    table = read("neg_corners_good.txt")
    neg_corners.check_grid(table, SMALL, "neg_corners_good.txt")

    assert table["v(vctrl)"].tolist() == pytest.approx([1.50, 1.51, 1.52] * 2)
    assert table["v(vbias)"].tolist() == pytest.approx([1.30] * 3 + [1.31] * 3)
    assert (table["v(vy)"] > table["v(vx)"]).all()
    assert (table["i(vneg)"] > 0).all()


@pytest.mark.parametrize(
    "name, message",
    [
        ("neg_corners_garbled.txt", "cannot read"),
        ("neg_corners_truncated.txt", "fields, expected"),
        ("neg_corners_short.txt", "rows, expected 6"),
        ("neg_corners_nan.txt", "non-finite"),
        ("neg_corners_header.txt", "unexpected header"),
        ("neg_corners_missing.txt", "no such output"),
    ],
)
def test_bad_table_raises(name, message):
    with pytest.raises(neg_corners.OutputError, match=message):
        read(name)


def test_grid_mismatch_raises():
    table = read("neg_corners_good.txt")
    shifted = neg_corners.Sizing(**{**SMALL.__dict__, "bias_low": 1.29, "bias_high": 1.30})
    with pytest.raises(neg_corners.OutputError, match="bias sweep"):
        neg_corners.check_grid(table, shifted, "neg_corners_good.txt")


def test_log_check():
    good = (CASES / "neg_corners_good.out").read_text()
    neg_corners.check_log(good, temperatures=(27,))

    with pytest.raises(neg_corners.RunError, match="ngspice reported: Error on line"):
        neg_corners.check_log((CASES / "neg_corners_model.out").read_text(), temperatures=(27,))
    with pytest.raises(neg_corners.RunError, match="probe.end"):
        neg_corners.check_log(good.replace("probe.end", ""), temperatures=(27,))
    with pytest.raises(neg_corners.RunError, match="-40 C"):
        neg_corners.check_log(good, temperatures=(-40, 27))


def test_design_is_the_library_neg():
    print("neg: the probe's last attempt is the sizing that the library draws")
    assert neg_corners.neg_sizing(neg_corners.ATTEMPTS[-1]) == NegSizing()
    assert neg_corners.neg_subcircuit(neg_corners.ATTEMPTS[-1]) == neg_subcircuit().text()


def test_design_takes_converter_window_and_references_from_the_blocks():
    print("probe: attempt a6 is the converter, window, core voltage and reference current of segdblin.blocks")
    design = neg_corners.ATTEMPTS[-1]
    assert neg_corners.converter_sizing(design) == ConverterSizing()
    assert neg_corners.converter_subcircuit(design) == converter_subcircuit().body()
    assert (design.control_low, design.control_high) == (WINDOW[0].value, WINDOW[1].value) == (1.38, 2.23)
    assert (design.core, design.reference) == (FOLLOWER_CORE.value, REFERENCE_CURRENT.value) == (1.2, 1.5e-6)
    assert CORE_VOLTAGE.value == 1.206
    earlier = neg_corners.ATTEMPTS[-2]
    assert [getattr(design, name) for name in ("m1", "m2", "m3")] == \
        [getattr(earlier, name) for name in ("m1", "m2", "m3")]

    # the converter keeps a5's width over length, in four fingers drawn as pairs
    for name in ("m4", "m5", "m6", "m7"):
        now, before = getattr(design, name), getattr(earlier, name)
        print(f"probe: {name} {before.text()} in a5, {now.text()} in a6")
        assert now.fingers == 4 and before.fingers == 1
        assert now.width * now.fingers / now.length == pytest.approx(before.width / before.length)


def test_early_attempts_have_one_converter_line_a_device():
    for sizing in neg_corners.ATTEMPTS[:-1]:
        lines = neg_corners.converter_subcircuit(sizing).splitlines()[1:-1]
        print(f"probe: {sizing.name}, {' '.join(line.split()[0] for line in lines)}")
        assert [line.split()[0] for line in lines] == ["XM4_0", "XM5_0", "XM6_0", "XM7_0"]


def test_signoff_deck_takes_its_models_and_cell_from_signoff():
    print("negprobe: under signoff the deck includes signoff's header and the drawn cell, and probes no device of it")
    sizing = neg_corners.ATTEMPTS[-1]
    text = neg_corners.deck(sizing, "tt", signoff=("header.spice", "cells.spice"))
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert ".lib" not in text and ".subckt" not in text
    assert "XGENERATOR reg_generator 0 vctrl vbias vx vy vcn vcp neg_converter" in text.splitlines()
    assert "XNEG" not in text and "XCONVERTER" not in text
    assert neg_corners.M1_THRESHOLD not in text
    own = neg_corners.deck(sizing, "tt")
    assert ".subckt neg" in own and ".subckt converter" in own and neg_corners.M1_THRESHOLD in own
    for deck in (text, own):
        assert neg_corners.M6_THRESHOLD in deck and neg_corners.M7_THRESHOLD in deck
        assert "ECOPYN copyn 0 vcn 0 1" in deck and "ECOPYP copyp 0 vcp 0 1" in deck


def test_copies_are_the_diodes_at_their_own_gates():
    sizing = neg_corners.ATTEMPTS[-1]
    copies = [line for line in neg_corners.diode_copies(sizing) if line.startswith("XCOPY")]
    print("\n".join(copies))
    assert len(copies) == sizing.m6.fingers + sizing.m7.fingers
    for line in copies:
        words = line.split()
        side = words[0][5].lower()
        assert words[1:5] == [f"diode{side}", f"diode{side}", "0", "0"]
        assert f"W={sizing.m6.width:g}" in words and f"L={sizing.m6.length:g}" in words


@pytest.mark.parametrize("order", [1, -1])
def test_split_currents_in_either_order(order):
    first, second = np.array([3e-6, 4e-6]), np.array([2.5e-6, 1e-6])
    copies = (first, second)[::order]
    table = {"i(vgenerator)": np.array([20e-6, 21e-6]), "i(vcopyn)": copies[0], "i(vcopyp)": copies[1]}
    split = neg_corners.split_currents(table)
    print(split)
    assert np.allclose(split["i(vconverter)"], [5.5e-6, 5e-6])
    assert np.allclose(split["i(vneg)"], [14.5e-6, 16e-6])
    assert split["i(vgenerator)"] is table["i(vgenerator)"]


def test_signoff_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert neg_corners.main(["--signoff"]) == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().err


def point(**changes):
    values = dict(corner="tt", temperature=27, bias=1.24, span_db=13.0, error_db=0.3, yx_span_db=13.1,
                  yx_error_db=0.3, neg_a=13e-6, converter_a=5e-6, rail_v=2.38, cpn_low_v=0.22,
                  cpn_high_v=0.048, tail_v=0.19, overdrive_v=0.43, band=(1.22, 1.25))
    values.update(changes)
    return neg_corners.Point(**values)


@pytest.mark.parametrize("changes, meets", [
    ({}, True),
    ({"span_db": 12.0}, True), ({"span_db": 11.999}, False),
    ({"error_db": 0.4}, True), ({"error_db": 0.4001}, False),
    ({"neg_a": 40e-6}, True), ({"neg_a": 40.01e-6}, False),
    ({"converter_a": 60e-6}, True), ({"converter_a": 60.01e-6}, False),
    ({"rail_v": 2.6}, True), ({"rail_v": 2.601}, False),
    ({"bias": None}, False),
])
def test_point_budget_limits(changes, meets):
    assert point(**changes).meets is meets


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_in_either_order(order):
    points = [point(temperature=-40, error_db=0.35, span_db=12.5, rail_v=2.5, neg_a=18e-6, cpn_high_v=0.045,
                    tail_v=0.15, tail_a_low_v=0.40, tail_a_high_v=0.2, tail_b_high_v=0.17),
              point(temperature=125, error_db=0.25, span_db=12.1, rail_v=2.2, neg_a=9e-6, cpn_high_v=0.054,
                    bias=None, tail_v=0.19, tail_a_low_v=0.38, tail_a_high_v=0.21, tail_b_high_v=0.16)][::order]
    worst = neg_corners.worst_figures(points)
    print(worst)
    assert worst["error_db"] == 0.35
    assert worst["span_db"] == 12.1
    assert worst["rail_v"] == 2.5
    assert worst["neg_ua"] == pytest.approx(18.0)
    assert worst["missed_points"] == 1
    assert worst["cpn_high_mv"] == pytest.approx(45.0)
    assert worst["tail_a_low_mv"] == pytest.approx(380.0)
    assert worst["tail_b_low_mv"] == pytest.approx(150.0)
    assert worst["tail_b_low_max_mv"] == pytest.approx(190.0)
    assert worst["tail_a_high_mv"] == pytest.approx(200.0)
    assert worst["tail_b_high_mv"] == pytest.approx(160.0)
    with pytest.raises(neg_corners.OutputError, match="no points"):
        neg_corners.worst_figures([])


def synthetic_table(bumps):
    """A table on SMALL's grid whose V_cpn falls 13 dB over the window, with a dB bump at the centre for each bias."""
    control = SMALL.control_points()
    bias = SMALL.bias_points()
    level = -13 * (control - control[0]) / (control[-1] - control[0])
    rows = []
    for bump in bumps:
        cpn = 0.2 * 10 ** ((level + np.array([0, bump, 0])) / 20)
        rows.append(cpn)
    cpn = np.concatenate(rows)
    size = cpn.size
    return {
        "v(vctrl)": np.tile(control, bias.size), "v(vbias)": np.repeat(bias, control.size),
        "v(vx)": np.full(size, 0.5), "v(vy)": 0.5 + cpn, "v(vcn)": 0.6 + cpn, "v(vcp)": np.full(size, 0.6),
        "v(vreg)": np.full(size, 2.4), "i(vneg)": np.full(size, 10e-6), "i(vconverter)": np.full(size, 5e-6),
        neg_corners.M1_THRESHOLD: np.full(size, 0.8), neg_corners.M6_THRESHOLD: np.full(size, 0.55),
        neg_corners.M7_THRESHOLD: np.full(size, 0.5),
    }


@pytest.mark.parametrize("bumps, chosen", [((0.6, 0.2), 1.31), ((0.2, 0.6), 1.30)])
def test_evaluate_picks_the_least_error_in_either_order(bumps, chosen):
    result = neg_corners.evaluate(synthetic_table(bumps), SMALL, "tt", 27)
    assert result.bias == pytest.approx(chosen)
    # both tails read at both window ends, on their own diodes' thresholds
    assert result.tail_v == pytest.approx(0.1)
    assert result.tail_a_low_v == pytest.approx(0.25)
    assert result.tail_a_high_v == pytest.approx(0.6 + 0.2 * 10 ** (-13 / 20) - 0.55)
    assert result.tail_b_high_v == pytest.approx(0.1)
    # three points: a centre bump b sits 2b/3 above the fit
    assert result.error_db == pytest.approx(2 * 0.2 / 3, abs=1e-9)
    assert result.span_db == pytest.approx(13.0, abs=1e-9)
    assert result.meets


def test_rail_deck_replaces_the_follower_and_runs_every_supply():
    sizing = neg_corners.ATTEMPTS[-1]
    text = neg_corners.deck(sizing, "tt", supplies=neg_corners.SUPPLIES)
    print(text.split(".control")[1])
    assert ".subckt rail " in text and "XRAIL vdd 0 core iref vreg rail" in text
    assert "EREG" not in text and "EREG" in neg_corners.deck(sizing, "tt")
    assert "foreach supply 3.0 3.3 3.6" in text and "wrdata t{$temperature}_v{$supply}.txt" in text
    assert neg_corners.table_name(-40, 3.0) == "t-40_v3.0.txt"


def test_log_check_with_supplies():
    good = "\n".join([f"probe.point = 27 {supply:.1f}" for supply in neg_corners.SUPPLIES]
                     + ["probe.temperature = 27", "probe.end"])
    neg_corners.check_log(good, temperatures=(27,), supplies=neg_corners.SUPPLIES)
    print("a log without the 3.6 V line fails")
    with pytest.raises(neg_corners.RunError, match="27 C and 3.6 V"):
        neg_corners.check_log(good.replace("probe.point = 27 3.6", ""), temperatures=(27,),
                              supplies=neg_corners.SUPPLIES)


def test_bands_beside_the_follower():
    ideal = [point(band=(1.22, 1.25))]
    rail = [point(supply=supply, band=band) for supply, band in ((3.0, (1.22, 1.25)), (3.6, (1.23, 1.25)))]
    text = neg_corners.compare_bands(ideal, rail)
    print(text)
    assert "3.0 1.22-1.25 1.22-1.25" in text and "3.6 1.23-1.25 1.22-1.25" in text
    with pytest.raises(neg_corners.OutputError, match="no ideal follower point at tt -40 C"):
        neg_corners.compare_bands(ideal, [point(temperature=-40, supply=3.0)])


def test_copies_against_the_diodes_they_copy(tmp_path):
    # in the schematic deck the diodes and the converter's current can be read directly as well
    sizing = neg_corners.ATTEMPTS[-1]
    circuit = neg_corners.deck(sizing, "tt", temperatures=(27,)).split(".control")[0]
    circuit = circuit.replace(f"VBIAS vbias 0 {sizing.bias_points()[0]:.3f}", "VBIAS vbias 0 1.24")
    inner = "@m.xconverter.xm{}_0.msky130_fd_pr__nfet_g5v0d10v5[vth]"
    lines = [".control", ONE_THREAD, "option temp=27", f"alter VCTRL {sizing.control_low:g}", "op",
             f'echo "currents = $&i(vconverter) $&i(vcopyn) $&i(vcopyp)"',
             f'echo "thresholds = $&{inner.format(6)} $&{neg_corners.M6_THRESHOLD} '
             f'$&{inner.format(7)} $&{neg_corners.M7_THRESHOLD}"',
             f'echo "nodes = $&v(vcn) $&v(vcp)"', "echo copies.end", ".endc", ".end"]
    log = run_deck(tmp_path, "copies.sp", circuit + "\n".join(lines) + "\n", "copies.end")
    converter, copy_n, copy_p = (float(word) for word in re.search(r"^currents = (.*)$", log, re.M).group(1).split())
    m6, c6, m7, c7 = (float(word) for word in re.search(r"^thresholds = (.*)$", log, re.M).group(1).split())
    vcn, vcp = (float(word) for word in re.search(r"^nodes = (.*)$", log, re.M).group(1).split())
    print(f"converter {converter * 1e6:.4f} uA, copies {copy_n * 1e6:.4f} + {copy_p * 1e6:.4f} uA; "
          f"thresholds M6 {m6:.5f} copy {c6:.5f}, M7 {m7:.5f} copy {c7:.5f} V; tails {(vcn - c6) * 1e3:.1f} and "
          f"{(vcp - c7) * 1e3:.1f} mV")
    assert copy_n + copy_p == pytest.approx(converter, rel=0.01)
    assert copy_n > 2 * copy_p > 0
    assert c6 == pytest.approx(m6, abs=1e-3) and c7 == pytest.approx(m7, abs=1e-3)
    assert vcn - c6 > vcp - c7 > 0


@pytest.mark.parametrize("corner, temperature, best", [("tt", 27, 1.24), ("fs", -40, 1.43), ("sf", 125, 1.02)])
def test_signoff_sweeps_v_bias_near_the_best(corner, temperature, best):
    near = neg_corners.near_best(neg_corners.ATTEMPTS[-1], corner, temperature)
    points = near.bias_points()
    print(f"{corner} {temperature} C: V_bias {points[0]:.2f} to {points[-1]:.2f} V in {points.size} steps")
    assert points.size == 21
    assert points[0] == pytest.approx(best - 0.1) and points[-1] == pytest.approx(best + 0.1)
    assert near.control_points().size == neg_corners.ATTEMPTS[-1].control_points().size


def test_signoff_refuses_a_point_without_a_best_bias():
    with pytest.raises(neg_corners.OutputError, match="no best V_bias for nokit at 27 C"):
        neg_corners.near_best(neg_corners.ATTEMPTS[-1], "nokit", 27)
