"""Tests of the gain bench"""

import dataclasses
import math
import pathlib
import re

import numpy as np
import pytest

from segdblin import build
from segdblin.benches import gain
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, check_errors, library_path, read_figures, run_deck

CASES = pathlib.Path(__file__).parent / "cases/gain"
STANDIN = CASES / "standin.spice"
CONTROL = np.round(1.38 + 0.085 * np.arange(11), 6)
LEVELS = (2.1, 2.4)
LEVEL_NAMES = ("span", "deviation", "cpn_deviation", "first", "second", "bw", "shift", "idd", "margin")
LEVEL_LINE = re.compile(r"^gain\.level (\S+) (.*)$", re.M)
# residual at the window ends of a bow of 1 dB/V^2, in dB
BOW_ERROR = 15 * 0.085 ** 2
DEVICES = ("tma", "tmb", "qm1a", "qm1b", "qm2a", "qm2b", "lma", "lmb")
NFETS = DEVICES[:6]

DEFAULTS = {
    "bump_at": 1.975, "bump_width": 0.1,
    "first_gain_21": -3.0, "first_gain_24": -3.0, "first_slope_21": -30.0, "first_slope_24": -30.0,
    "first_bow_21": 0.0, "first_bow_24": 0.0, "first_bump": 0.0,
    "second_gain": 6.0, "second_slope": 0.0, "second_bow": 0.0,
    "cpn_gain": -30.0, "cpn_slope": -30.0, "cpn_bow": 0.0,
    "middle_mode": 1.6, "output_mode": 1.7, "output_offset": 0.04,
    "pole_21": 100e6, "pole_24": 100e6, "pole_rise": 0.2,
    "shift_21": 0.05, "shift_24": 0.05,
    "supply_21": 1e-3, "supply_24": 1e-3, "supply_rise": 1e-4,
    **{f"{cell}_{device}": 1.5 for cell in ("first", "second") for device in DEVICES},
}


def bow(error: float) -> float:
    return error / BOW_ERROR


def slope(span: float) -> float:
    return -span / (CONTROL[-1] - CONTROL[0])


def limits(error, span, pole, shift, supply, triode, second):
    """Stand-in parameters from design figures, each a pair at 2.1 and 2.4 V, and two low drains.

    The units are dB, dB, MHz, mV and mA. The supply current rises 0.1 mA over the window to the given
    figure. triode names the (cell, device) whose drain sits at 0.1 V, and second the one at 0.4 V.
    """
    parameters = {"supply_rise": 1e-4, f"{triode[0]}_{triode[1]}": 0.1, f"{second[0]}_{second[1]}": 0.4}
    for index, level in enumerate(("21", "24")):
        parameters |= {f"first_bow_{level}": bow(error[index]), f"first_slope_{level}": slope(span[index]),
                       f"pole_{level}": pole[index] * 1e6, f"shift_{level}": shift[index] * 1e-3,
                       f"supply_{level}": supply[index] * 1e-3 - 1e-4}
    return parameters


# design figures at 2.1 and 2.4 V, just inside every limit and just outside it
INSIDE = {"error": (0.98, 0.5), "span": (20.2, 25.0), "pole": (51.0, 80.0), "shift": (98.0, 30.0),
          "supply": (1.98, 1.5)}
OUTSIDE = {"error": (0.5, 1.02), "span": (25.0, 19.8), "pole": (80.0, 49.0), "shift": (30.0, 102.0),
           "supply": (1.5, 2.02)}
DESIGNS = {"inside": INSIDE, "outside": OUTSIDE, "flag_inside": {"error": (0.3, 1.48)},
           "flag_outside": {"error": (1.52, 0.3)}}
STANDINS = {
    "linear": {"first_gain_24": -3.5},
    "bump": {"first_bump": 1.2, "second_bow": 2.0, "cpn_bow": 4.0},
    "inside": limits(**INSIDE, triode=("first", "qm2b"), second=("second", "lma")),
    "outside": limits(**OUTSIDE, triode=("second", "lma"), second=("first", "qm2b")),
    "flag_inside": {"first_bow_21": bow(0.3), "first_bow_24": bow(1.48)},
    "flag_outside": {"first_bow_21": bow(1.52), "first_bow_24": bow(0.3)},
}

# figure: design key, name and scale in the level line, limit, whether the larger value is worse, tolerance
LIMITED = {
    "error_db": ("error", "deviation", 1.0, 1.0, True, 0.005),
    "span_db": ("span", "span", 1.0, 20.0, False, 0.01),
    "bw_mhz": ("pole", "bw", 1e-6, 50.0, False, 0.1),
    "cm_shift_mv": ("shift", "shift", 1e3, 100.0, True, 0.1),
    "idd_ma": ("supply", "idd", 1e3, 2.0, True, 1e-4),
}


@dataclasses.dataclass(frozen=True)
class Bench:
    figures: dict[str, float]
    levels: dict[float, dict[str, float]]
    log: str


def read_levels(log: str) -> dict[float, dict[str, float]]:
    """The deck's gain.level lines, one for each input level."""
    levels = {}
    for match in LEVEL_LINE.finditer(log):
        words = match.group(2).split()
        if words[0::2] != list(LEVEL_NAMES) or len(words) != 2 * len(LEVEL_NAMES):
            raise OutputError(f"cannot read {match.group(0)!r}")
        try:
            values = [float(word) for word in words[1::2]]
        except ValueError:
            raise OutputError(f"cannot read {match.group(0)!r}") from None
        levels[float(match.group(1))] = dict(zip(LEVEL_NAMES, values))
    if sorted(levels) != list(LEVELS):
        raise OutputError(f"levels {sorted(levels)} printed, expected {list(LEVELS)}")
    return levels


def without_levels(log: str) -> str:
    return "\n".join(line for line in log.splitlines() if not line.startswith("gain.level "))


def run_bench(folder: pathlib.Path, netlist: pathlib.Path) -> Bench:
    """One run of the gain bench through its runner, with the figures and level lines of its log."""
    log = gain.run(folder, netlist)
    return Bench(gain.figures(log), read_levels(log), log)


def write_standin(folder: pathlib.Path, overrides: dict[str, float], standin: pathlib.Path = STANDIN) -> pathlib.Path:
    unknown = set(overrides) - set(DEFAULTS)
    assert not unknown, f"unknown stand-in parameters {sorted(unknown)}"
    lines = [f".param {name}={value:.9g}" for name, value in (DEFAULTS | overrides).items()]
    path = folder / "standin_case.spice"
    path.write_text("\n".join([*lines, f".include {standin}", ""]))
    return path


def corner_hz(pole: float) -> float:
    """The deck's -3 dB point of one pole, 3 dB below the gain at 1 MHz."""
    return pole * math.sqrt(10 ** 0.3 * (1 + (1e6 / pole) ** 2) - 1)


def residual(values: np.ndarray) -> float:
    """Largest distance in dB from the least-squares line over the window."""
    fit = np.polyval(np.polyfit(CONTROL, values, 1), CONTROL)
    return float(np.max(np.abs(values - fit)))


def law(overrides: dict[str, float], index: int) -> dict[str, float]:
    """Figures of the stand-in's laws at one input level, worked out apart from ngspice."""
    parameters = DEFAULTS | overrides
    level = ("21", "24")[index]
    centred = CONTROL - 1.805
    bump = np.exp(-((CONTROL - parameters["bump_at"]) / parameters["bump_width"]) ** 2)
    pole = parameters[f"pole_{level}"] * (1 + parameters["pole_rise"] * (CONTROL - 1.38) / 0.85)

    # sum both cells, the second with its pole at 1 MHz
    first = (parameters[f"first_gain_{level}"] + parameters[f"first_slope_{level}"] * centred
             + parameters[f"first_bow_{level}"] * centred ** 2 + parameters["first_bump"] * bump)
    second = (parameters["second_gain"] + parameters["second_slope"] * centred + parameters["second_bow"] * centred ** 2
              - 10 * np.log10(1 + (1e6 / pole) ** 2))
    cpn = parameters["cpn_gain"] + parameters["cpn_slope"] * centred + parameters["cpn_bow"] * centred ** 2
    block = first + second

    return {"span": block[0] - block[-1], "error": residual(block), "slope": np.polyfit(CONTROL, block, 1)[0],
            "low": block[0], "high": block[-1], "first_added": residual(first) - residual(cpn),
            "second_added": residual(second) - residual(cpn)}


def margins(overrides: dict[str, float], saturation: dict[tuple[str, float], float]) -> dict[str, float]:
    """V_DS - V_DSAT of every stand-in device, from the kit's device at the drain voltage it is given."""
    parameters = DEFAULTS | overrides
    return {f"{cell}_{device}": saturation[("nfet" if device in NFETS else "pfet", parameters[f"{cell}_{device}"])]
            for cell in ("first", "second") for device in DEVICES}


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """Each stand-in case, run once when a test first asks for it."""
    runs = {}

    def run(name: str) -> Bench:
        if name not in runs:
            folder = tmp_path_factory.mktemp(f"gain_{name}")
            print(f"gain bench: running the stand-in case {name} in {folder}", flush=True)
            runs[name] = run_bench(folder, write_standin(folder, STANDINS[name]))
        return runs[name]

    return run


@pytest.fixture(scope="module")
def saturation(tmp_path_factory):
    """V_DS - V_DSAT of the stand-in's devices at every drain voltage of the cases, at tt and 27 C.

    The model's V_DS lies inside the drain and source resistances, about 1 mV short of the terminal
    voltage at 1.5 V, so it is read here as the deck reads it.
    """
    drains = sorted({value for parameters in [DEFAULTS, *STANDINS.values()] for name, value in parameters.items()
                     if name.split("_", 1)[-1] in DEVICES})
    lines = ["Saturation margins of the gain stand-in's devices", f".lib {library_path()} tt", ".temp 27",
             "VGATEN gate_n 0 1.2", "VSOURCEP source_p 0 3.3", "VGATEP gate_p 0 2.1"]
    names = {}
    for index, drain in enumerate(drains):
        lines += [f"VN{index} drain_n{index} 0 {drain:g}", f"VP{index} drain_p{index} 0 {3.3 - drain:g}",
                  f"XN{index} drain_n{index} gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2",
                  f"XP{index} drain_p{index} gate_p source_p source_p sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2"]
        names[("nfet", drain)] = f"nfet_{index}"
        names[("pfet", drain)] = f"pfet_{index}"
    lines += [".control", ONE_THREAD, "op"]
    for (kind, _), name in names.items():
        device = f"@m.x{kind[0]}{name.split('_')[1]}.msky130_fd_pr__{kind}_g5v0d10v5"
        lines += [f"let {name} = {device}[vds] - {device}[vdsat]", f'echo "{name} = $&{name}"']
    lines += ["echo saturation.end", ".endc", ".end", ""]

    print(f"gain bench: reading the kit's saturation margins at drains of {drains} V", flush=True)
    log = run_deck(tmp_path_factory.mktemp("gain_saturation"), "saturation.sp", "\n".join(lines), "saturation.end")
    values = read_figures(log, list(names.values()))
    return {key: values[name] for key, name in names.items()}


# runner and command

def test_runner_accepts_the_deck_log(standin):
    bench = standin("linear")
    print("gain bench: the runner accepted the log of the linear case")
    check_errors(bench.log)


def test_command_prints_the_figures(standin, monkeypatch, capsys, tmp_path):
    log = standin("linear").log
    monkeypatch.setattr(gain, "run", lambda *arguments: log)
    status = gain.main(["--netlist", str(tmp_path / "any.spice"), "--out", str(tmp_path)])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 0
    assert printed.out.startswith("gain bench: gain.sp on ")
    for name in gain.FIGURES:
        assert re.search(rf"^{name} = \S+$", printed.out, re.M), name


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    status = gain.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out")])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert "no such netlist" in printed.err


def test_runner_refuses_a_missing_netlist(tmp_path):
    print("gain bench: the runner on a netlist that does not exist")
    with pytest.raises(RunError, match="no such netlist"):
        gain.run(tmp_path, tmp_path / "absent.spice")


def test_runner_refuses_a_changed_deck(tmp_path, monkeypatch):
    changed = tmp_path / "gain.sp"
    changed.write_text(gain.BENCH.read_text().replace(gain.PARAMETERS, ".param vdd=3.3 cload=1p"))
    monkeypatch.setattr(gain, "BENCH", changed)
    print("gain bench: the runner on a deck whose parameter line changed")
    with pytest.raises(RunError, match="no '.param vdd=3.3 cload=0.5p' to replace"):
        gain.run(tmp_path / "out", STANDIN)


def test_runner_fills_in_the_corner():
    replaced = gain.replacements(pathlib.Path("/netlists/dblin_vga.spice"), "ss", -40, 3.6)
    print(f"gain bench: replacements {replaced}")
    assert replaced[gain.LIBRARY] == f".lib {library_path()} ss"
    assert replaced[gain.INCLUDE] == ".include /netlists/dblin_vga.spice"
    assert replaced[gain.PARAMETERS] == ".temp -40\n.param vdd=3.6 cload=0.5p"


def test_runner_refuses_a_missing_midp(tmp_path):
    text = STANDIN.read_text()
    assert "MIDP" in text
    renamed = tmp_path / "standin_without_midp.spice"
    renamed.write_text(text.replace("MIDP", "MIDQ"))
    print("gain bench: running a stand-in without the net midp")
    with pytest.raises((RunError, OutputError)):
        gain.run(tmp_path, write_standin(tmp_path, {}, renamed))

    # check that the net is what ngspice missed, whatever line the runner stopped on
    with pytest.raises(RunError, match=r"xdut\.midp"):
        check_errors(without_levels((tmp_path / f"{gain.BENCH.stem}.log").read_text()))


# stand-in laws

def test_linear_law(standin, saturation):
    figures = standin("linear").figures
    print(f"gain bench: linear case figures {figures}")
    assert figures["error_db"] == pytest.approx(0, abs=0.002)
    assert figures["span_db"] == pytest.approx(25.5, abs=0.01)
    assert figures["slope_db_per_v"] == pytest.approx(-30.0, abs=0.01)
    assert figures["gain_lo_db"] == pytest.approx(-3.5 + 12.75 + 6, abs=0.01)
    assert figures["gain_hi_db"] == pytest.approx(-3.5 - 12.75 + 6, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(corner_hz(100e6) * 1e-6, abs=0.1)
    assert figures["cm_shift_mv"] == pytest.approx(50, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(1.1, abs=1e-4)
    assert figures["error_within_1p5db"] == 1
    assert figures["cell1_added_db"] == pytest.approx(0, abs=0.002)
    assert figures["cell2_added_db"] == pytest.approx(0, abs=0.002)
    assert figures["margin_mv"] == pytest.approx(min(margins({}, saturation).values()) * 1e3, abs=0.5)


def test_bump_law(standin):
    bench = standin("bump")
    expected = law(STANDINS["bump"], 0)
    print(f"gain bench: bump case figures {bench.figures}, expected error {expected['error']:.4f} dB, "
          f"span {expected['span']:.4f} dB, slope {expected['slope']:.4f} dB/V")
    assert bench.figures["error_db"] == pytest.approx(expected["error"], abs=0.005)
    assert bench.figures["span_db"] == pytest.approx(expected["span"], abs=0.01)
    assert bench.figures["slope_db_per_v"] == pytest.approx(expected["slope"], abs=0.02)
    assert bench.figures["gain_lo_db"] == pytest.approx(expected["low"], abs=0.01)
    assert bench.figures["gain_hi_db"] == pytest.approx(expected["high"], abs=0.01)
    for level in LEVELS:
        assert bench.levels[level]["cpn_deviation"] == pytest.approx(4.0 * BOW_ERROR, abs=0.002)


@pytest.mark.parametrize("figure, cell, expected", [("cell1_added_db", "first", 0.448),
                                                    ("cell2_added_db", "second", (2.0 - 4.0) * BOW_ERROR)])
def test_cell_added_error(standin, figure, cell, expected):
    bench = standin("bump")
    print(f"gain bench: {figure} {bench.figures[figure]:.4f} dB, expected {expected:.4f} dB")
    assert law(STANDINS["bump"], 0)[f"{cell}_added"] == pytest.approx(expected, abs=0.001)
    assert bench.figures[figure] == pytest.approx(expected, abs=0.005)


# limits of the specification

@pytest.mark.parametrize("case", ["inside", "outside"])
@pytest.mark.parametrize("figure", list(LIMITED))
def test_figure_lands_on_its_side_of_the_limit(standin, case, figure):
    key, _, _, limit, larger_is_worse, tolerance = LIMITED[figure]
    designed = max(DESIGNS[case][key]) if larger_is_worse else min(DESIGNS[case][key])
    if figure == "bw_mhz":
        designed = corner_hz(designed * 1e6) * 1e-6
    value = standin(case).figures[figure]
    print(f"gain bench: {case} case, {figure} {value:.4f} against {designed:.4f} and the limit {limit:g}")
    assert value == pytest.approx(designed, abs=tolerance)
    assert (value > limit if larger_is_worse else value < limit) == (case == "outside")


@pytest.mark.parametrize("case, within", [("flag_inside", 1), ("flag_outside", 0)])
def test_error_within_flag(standin, case, within):
    figures = standin(case).figures
    print(f"gain bench: {case} case, error {figures['error_db']:.4f} dB, flag {figures['error_within_1p5db']:g}")
    assert figures["error_db"] == pytest.approx(max(DESIGNS[case]["error"]), abs=0.005)
    assert figures["error_within_1p5db"] == within


# worse of the two input levels

@pytest.mark.parametrize("case, figure", [(case, figure) for case, design in DESIGNS.items()
                                           for figure, row in LIMITED.items() if row[0] in design])
def test_worse_level_is_picked(standin, case, figure):
    key, name, scale, _, larger_is_worse, tolerance = LIMITED[figure]
    designed = DESIGNS[case][key]
    if figure == "bw_mhz":
        designed = tuple(corner_hz(each * 1e6) * 1e-6 for each in designed)
    bench = standin(case)
    levels = [bench.levels[level][name] * scale for level in LEVELS]
    worse = int(np.argmax(designed) if larger_is_worse else np.argmin(designed))
    print(f"gain bench: {case} case, {figure} per level {levels}, worse at {LEVELS[worse]} V")
    assert levels == pytest.approx(list(designed), abs=tolerance)
    assert bench.figures[figure] == pytest.approx(levels[worse], abs=tolerance)


@pytest.mark.parametrize("case", ["inside", "outside"])
def test_slope_of_the_worse_span(standin, case):
    expected = slope(min(DESIGNS[case]["span"]))
    value = standin(case).figures["slope_db_per_v"]
    print(f"gain bench: {case} case, slope {value:.3f} dB/V, expected {expected:.3f}")
    assert value == pytest.approx(expected, abs=0.02)


# saturation margin

@pytest.mark.parametrize("case, least, kind", [("inside", "first_qm2b", "nfet"), ("outside", "second_lma", "pfet")])
def test_least_margin(standin, saturation, case, least, kind):
    room = margins(STANDINS[case], saturation)
    ranked = sorted(room, key=room.get)
    bench = standin(case)
    print(f"gain bench: {case} case, margin {bench.figures['margin_mv']:.1f} mV, least {ranked[0]} "
          f"({room[ranked[0]] * 1e3:.1f} mV), next {ranked[1]} ({room[ranked[1]] * 1e3:.1f} mV)")
    assert ranked[0] == least and (least.split("_")[1] in NFETS) == (kind == "nfet")
    assert room[least] < 0 < room[ranked[1]]
    assert bench.figures["margin_mv"] == pytest.approx(room[least] * 1e3, abs=0.5)
    for level in LEVELS:
        assert bench.levels[level]["margin"] * 1e3 == pytest.approx(room[least] * 1e3, abs=0.5)


# hand check on the real block

HAND_CONTROL = 1.38
HAND_LEVEL = 2.25
# the tolerance is well below the 6 dB of a factor of 2, and the test checks it is below a swapped pair sign
HAND_GAIN_DB = 1.5
CELLS = {"xcell1": "gilbert_1", "xcell2": "gilbert_2"}
# one finger of each device the hand check needs, with its quantities
READ = {
    "xmqm1a_0": ("nfet", ("gm", "cgg")),
    "xmqm2a_0": ("nfet", ("gm", "gds", "capbd", "cgd", "cgg")),
    "xmqm1b_0": ("nfet", ("gds", "capbd", "cgd")),
    "xmlma_0": ("pfet", ("gds", "capbd", "cgd")),
    "xrlm_0": ("pfet", ("gds", "capbd", "cgd")),
    "xrlm_1": ("pfet", ("gds",)),
    "xrpm_0": ("pfet", ("gds", "capbd", "cgd")),
    "xrpm_1": ("pfet", ("gds",)),
}


def fingers(netlist: str, cell: str) -> dict[str, int]:
    """Finger count of each device of one cell, from its subcircuit in the block's netlist."""
    body = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", netlist, re.M | re.S)
    assert body, f"no subcircuit {cell}"
    counts = {}
    for name in re.findall(r"^(X[A-Z0-9]+)_\d+ ", body.group(0), re.M):
        counts[name.lower()] = counts.get(name.lower(), 0) + 1
    return counts


def operating_point(folder: pathlib.Path, netlist: pathlib.Path) -> dict[str, float]:
    """The block's operating point at the hand point, at tt, 27 C and 3.3 V."""
    lines = [
        "Operating point of dblin_vga for the hand check of the gain bench",
        f".lib {library_path()} tt",
        f".include {netlist}",
        ".option rshunt=1e12",
        ".temp 27",
        "VDD vdd 0 3.3",
        f"VCTRL vctrl 0 {HAND_CONTROL}",
        f"VINP inp 0 {HAND_LEVEL}",
        f"VINN inn 0 {HAND_LEVEL}",
        "XDUT vdd 0 inp inn outp outn vctrl dblin_vga",
        "CLOADP outp 0 0.5p",
        "CLOADN outn 0 0.5p",
        ".control",
        ONE_THREAD,
        "op",
    ]
    names = []
    for cell in CELLS:
        for device, (kind, quantities) in READ.items():
            for quantity in quantities:
                name = f"{cell}_{device}_{quantity}"
                lines += [f"let {name} = @m.xdut.{cell}.{device}.msky130_fd_pr__{kind}_g5v0d10v5[{quantity}]",
                          f'echo "{name} = $&{name}"']
                names.append(name)
    lines += ["echo hand.end", ".endc", ".end", ""]
    return read_figures(run_deck(folder, "hand.sp", "\n".join(lines), "hand.end"), names)


def output_stage(point: dict[str, float], cell: str, count: dict[str, int]) -> dict[str, float]:
    """Transconductances, load, gain and capacitances of one cell, from its half circuit at OUTP.

    RL between the outputs counts at half its resistance, and RP runs to CMS, which holds still for a
    differential signal. Quad devices 2A and 1B and the load LA also load OUTP with their gds.
    """
    value = {name[len(cell) + 1:]: number for name, number in point.items() if name.startswith(cell + "_")}
    assert count["xrlm"] == 2 and count["xrpm"] == 2, "each stack is two devices in series"

    # sum the fingers of each pair
    pair_a = value["xmqm1a_0_gm"] * count["xmqm1a"]
    pair_b = value["xmqm2a_0_gm"] * count["xmqm2a"]

    # load at OUTP
    resistor = 1 / value["xrlm_0_gds"] + 1 / value["xrlm_1_gds"]
    sense = 1 / value["xrpm_0_gds"] + 1 / value["xrpm_1_gds"]
    conductance = (2 / resistor + 1 / sense + value["xmlma_0_gds"] * count["xmlma"]
                   + value["xmqm1b_0_gds"] * count["xmqm1b"] + value["xmqm2a_0_gds"] * count["xmqm2a"])

    # drains and stack ends at OUTP, and the gates on INP that the cell before drives
    at_output = {"xmqm1b_0": count["xmqm1b"], "xmqm2a_0": count["xmqm2a"], "xmlma_0": count["xmlma"],
                 "xrlm_0": 1, "xrpm_0": 1}
    capacitance = sum((value[f"{finger}_capbd"] + abs(value[f"{finger}_cgd"])) * number
                      for finger, number in at_output.items())
    inputs = value["xmqm1a_0_cgg"] * count["xmqm1a"] + value["xmqm2a_0_cgg"] * count["xmqm2a"]

    return {"pair_a": pair_a, "pair_b": pair_b, "load": 1 / conductance, "capacitance": capacitance,
            "inputs": inputs}


def two_pole_corner(first: float, second: float) -> float:
    """-3 dB point of two real poles."""
    a, b = first ** -2, second ** -2
    return math.sqrt((math.sqrt((a + b) ** 2 + 4 * a * b) - (a + b)) / (2 * a * b))


@pytest.fixture(scope="module")
def real_block(tmp_path_factory):
    out = tmp_path_factory.mktemp("gain_block")
    print(f"gain bench: building dblin_vga in {out}", flush=True)
    assert build.main(["--out", str(out), "dblin_vga"]) == 0
    netlist = out / "spice/dblin_vga.spice"
    print("gain bench: running the deck and the hand point on the block", flush=True)
    bench = run_bench(out / "bench", netlist)
    point = operating_point(out / "hand", netlist)
    text = netlist.read_text()
    return bench, {cell: output_stage(point, cell, fingers(text, name)) for cell, name in CELLS.items()}


def test_hand_gain_of_the_block(real_block):
    bench, stages = real_block
    gains = {cell: (stage["pair_a"] - stage["pair_b"]) * stage["load"] for cell, stage in stages.items()}
    summed = {cell: (stage["pair_a"] + stage["pair_b"]) * stage["load"] for cell, stage in stages.items()}
    for cell, stage in stages.items():
        print(f"gain bench: {cell} g_mA {stage['pair_a'] * 1e6:.1f} uS, g_mB {stage['pair_b'] * 1e6:.1f} uS, "
              f"R_L {stage['load']:.0f} Ohm, gain {20 * math.log10(gains[cell]):.2f} dB")
    hand = 20 * math.log10(gains["xcell1"] * gains["xcell2"])
    deck = bench.figures["gain_lo_db"]
    print(f"gain bench: hand gain {hand:.2f} dB at {HAND_CONTROL} V and {HAND_LEVEL} V in, deck gain_lo_db {deck:.2f} dB")

    # a swapped sign in either cell must land outside the tolerance
    for cell in stages:
        assert abs(20 * math.log10(summed[cell] / gains[cell])) > 2 * HAND_GAIN_DB
    assert deck == pytest.approx(hand, abs=HAND_GAIN_DB)


def test_hand_poles_of_the_block(real_block):
    bench, stages = real_block
    first, second = stages["xcell1"], stages["xcell2"]
    middle = first["capacitance"] + second["inputs"]
    output = 0.5e-12 + second["capacitance"]
    poles = (1 / (2 * math.pi * first["load"] * middle), 1 / (2 * math.pi * second["load"] * output))
    corner = two_pole_corner(*poles)
    print(f"gain bench: poles {poles[0] * 1e-6:.0f} MHz ({middle * 1e15:.0f} fF) and {poles[1] * 1e-6:.0f} MHz "
          f"({output * 1e15:.0f} fF), together {corner * 1e-6:.1f} MHz, deck bw_mhz {bench.figures['bw_mhz']:.1f}")
    assert bench.figures["bw_mhz"] == pytest.approx(corner * 1e-6, rel=0.25)
