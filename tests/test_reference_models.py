"""PNP and poly resistor against the kit's card"""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from segdblin.build import main as build_main
from segdblin.devices import KitError, Pnp, PolyRes
from segdblin.handcalc import (HandCalcError, agree, pnp_emitter_base_voltage, pnp_pair_difference,
                               poly_string_resistance, thermal_voltage)
from segdblin.modelcard import (CardFiles, ModelCardError, PnpCard, PolyResCard, Scope, corner_parameters,
                                read_pnp, read_poly_res)
from segdblin.netlist import Subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, read_figures, run_deck
from segdblin.units import um

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURE = 27
KELVIN = TEMPERATURE + 273.15
EMITTER_CURRENT = 1e-6
STRING_CURRENT = 10e-6

UNIT = Pnp()
RATIO = 8
DUMMY_UNITS = 16
PNP_PORTS = ["C", "B", "EA", "EB"]

SEGMENT = PolyRes(um(1.41), um(10))
SEGMENTS = 8
DUMMY_SEGMENTS = 2
STRING_PORTS = [f"T{index}" for index in range(SEGMENTS + 1)] + ["B"]

# The project's ss corner takes the kit's ss section with the resistors and capacitors at high, as the
# sign-off loads it (signoff/dblin_vga.limits.toml).
SLOW = ("ss", "high")

# tolerances against the hand figures
# V_EB: 1 % is 6.8 mV, and IS off by 2 moves the hand figure 18 mV. Delta V_EB: 3 % is 1.6 mV, and a ratio of
# 4 or 16 moves it 18 mV. The string: 1 %, and the body is 91 % of each segment. The shift: 5 % of about 4 mV.
VOLTAGE_TOLERANCE = 0.01
DIFFERENCE_TOLERANCE = 0.03
RESISTANCE_TOLERANCE = 0.01
SHIFT_TOLERANCE = 0.05


# samples

def stand_in_pnp() -> Subcircuit:
    """A netlist of SAMPLE_PNP's make: EA one unit, EB eight, 16 dummies with their emitter on B."""
    subcircuit = Subcircuit("sample_pnp", list(PNP_PORTS), title="stand-in for SAMPLE_PNP")
    emitters = ["EA"] + ["EB"] * RATIO + ["B"] * DUMMY_UNITS
    for index, emitter in enumerate(emitters):
        subcircuit.add(UNIT.spice_line(f"Q_{index}", "C", "B", emitter))
    return subcircuit


def stand_in_string() -> Subcircuit:
    """A netlist of SAMPLE_RES's make: 8 segments from T0 to T8 on body B, and 2 dummies on B."""
    subcircuit = Subcircuit("sample_res", list(STRING_PORTS), title="stand-in for SAMPLE_RES")
    for index in range(SEGMENTS):
        subcircuit.add(SEGMENT.spice_line(f"R_{index}", f"T{index}", f"T{index + 1}", "B"))
    for index in range(DUMMY_SEGMENTS):
        subcircuit.add(SEGMENT.spice_line(f"D_{index}", "B", "B", "B"))
    return subcircuit


def sample_pnp() -> Subcircuit:
    from segdblin.build import SAMPLE_PNP

    return SAMPLE_PNP.draw("sample_pnp")[1]


def sample_string() -> Subcircuit:
    from segdblin.build import SAMPLE_RES

    return SAMPLE_RES.draw("sample_res")[1]


def pnp_units(subcircuit: Subcircuit) -> dict[str, int]:
    """How many units of the kit's PNP have their emitter on each net, every one with collector C and base B."""
    if subcircuit.ports != PNP_PORTS:
        raise OutputError(f"{subcircuit.name}: ports {' '.join(subcircuit.ports)}, expected {' '.join(PNP_PORTS)}")
    units: dict[str, int] = {}
    for line in subcircuit.lines:
        words = line.split()
        if len(words) != 5 or words[4] != UNIT.kind.model or words[1:3] != ["C", "B"]:
            raise OutputError(f"{subcircuit.name}: '{line}' is not a unit of {UNIT.device} from C and B")
        units[words[3]] = units.get(words[3], 0) + 1
    return units


def string_segments(subcircuit: Subcircuit) -> tuple[set[int], int]:
    """The segments of the string by index k, from Tk to Tk+1, and the dummies, every line the sample's size."""
    if subcircuit.ports != STRING_PORTS:
        raise OutputError(f"{subcircuit.name}: ports {' '.join(subcircuit.ports)}, "
                          f"expected {' '.join(STRING_PORTS)}")
    size = f"{SEGMENT.w} by {SEGMENT.l}"
    model = SEGMENT.spice_line("R", "T0", "T1", "B").split()[4:]
    segments, dummies = [], 0
    for line in subcircuit.lines:
        words = line.split()
        if len(words) != 4 + len(model) or words[4:] != model:
            raise OutputError(f"{subcircuit.name}: '{line}' is not a {SEGMENT.device} segment of {size}")
        first, second, body = words[1:4]
        ends = sorted(int(name[1:]) for name in (first, second) if re.fullmatch(r"T\d+", name))
        if body != "B":
            raise OutputError(f"{subcircuit.name}: '{line}' has its body on {body}, not B")
        if first == second == "B":
            dummies += 1
        elif len(ends) == 2 and ends[1] == ends[0] + 1:
            segments.append(ends[0])
        else:
            raise OutputError(f"{subcircuit.name}: '{line}' joins {first} and {second}, not two taps in turn")
    if len(set(segments)) != len(segments):
        raise OutputError(f"{subcircuit.name}: a segment between two taps is drawn twice")
    return set(segments), dummies


def check_samples(pnp: Subcircuit, string: Subcircuit):
    units = pnp_units(pnp)
    expected = {"EA": 1, "EB": RATIO, "B": DUMMY_UNITS}
    if units != expected:
        raise OutputError(f"{pnp.name}: units by emitter {units}, expected {expected}")
    segments, dummies = string_segments(string)
    if segments != set(range(SEGMENTS)) or dummies != DUMMY_SEGMENTS:
        raise OutputError(f"{string.name}: segments {sorted(segments)} and {dummies} dummies, expected 0 to "
                          f"{SEGMENTS - 1} and {DUMMY_SEGMENTS}")


# decks

def corner_lines(process: str, passive: str = "nom") -> list[str]:
    """The kit's section for process with whole paths, its resistors and capacitors swapped to passive.

    The kit pairs low and high passives with typical transistors only, so another pairing is written out
    from the section, as the sign-off does.
    """
    library = library_path()
    if not library.is_file():
        raise RunError(f"{library}: no such library")
    if passive == "nom":
        return [f".lib {library} {process}"]
    if passive not in ("low", "high"):
        raise RunError(f"passive corner '{passive}' is not nom, low or high")
    found = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise RunError(f"{library}: no section {process}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    for name in ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"):
        if name not in text:
            raise RunError(f"{library}: section {process} names no {name} to replace")
    text = (text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
            .replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}"))
    return text.splitlines()


def reference_deck(process: str, passive: str, pnp: Subcircuit, string: Subcircuit | None) -> str:
    """EA and EB at 1 uA each from C and B at 0 V, and with string 10 uA from T0 to T8, body on 0 V."""
    lines = [f"Reference models at {process}, res {passive}, {TEMPERATURE} C", *corner_lines(process, passive),
             pnp.text(), f"XPNP 0 0 ea eb {pnp.name}",
             f"IEA 0 ea {EMITTER_CURRENT:g}", f"IEB 0 eb {EMITTER_CURRENT:g}"]
    prints = ['echo "veb = $&v(ea)"', 'echo "pair = $&pair"']
    if string is not None:
        taps = " ".join(f"t{index}" for index in range(SEGMENTS))
        lines += [string.text(), f"XRES {taps} 0 0 {string.name}", f"ISTRING 0 t0 {STRING_CURRENT:g}"]
        prints += ['echo "whole = $&v(t0)"', 'echo "segment = $&drop"']
    return "\n".join([
        *lines,
        ".control",
        ONE_THREAD,
        f"option temp={TEMPERATURE}",
        "op",
        "let pair = v(ea) - v(eb)",
        *(["let drop = v(t3) - v(t4)"] if string is not None else []),
        *prints,
        "echo reference.end",
        ".endc",
        ".end",
    ]) + "\n"


def reference_figures(log: str, string: bool) -> dict[str, float]:
    """V_EB and Delta V_EB in V and, with the string, its resistances in ohms, each positive."""
    names = ["veb", "pair"] + (["whole", "segment"] if string else [])
    figures = read_figures(log, names)
    for name in names:
        if figures[name] <= 0:
            raise OutputError(f"{name} = {figures[name]:g}: not positive, so a device is not in the circuit")
    if string:
        figures["whole"] /= STRING_CURRENT
        figures["segment"] /= STRING_CURRENT
    return figures


def timed_run(folder: Path, name: str, deck: str) -> tuple[str, float]:
    start = time.perf_counter()
    log = run_deck(folder, name, deck, "reference.end")
    return log, time.perf_counter() - start


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    pnp, string = sample_pnp(), sample_string()
    check_samples(pnp, string)
    print(f"samples: {pnp.title} and {string.title}")
    print(f"tt, {TEMPERATURE} C: EA and EB at 1 uA, the string at 10 uA: running", flush=True)
    log, seconds = timed_run(tmp_path_factory.mktemp("reference_tt"), "reference.sp",
                             reference_deck("tt", "nom", pnp, string))
    print(f"tt run took {seconds:.1f} s")
    return reference_figures(log, True)


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    pnp = sample_pnp()
    process, passive = SLOW
    print(f"{process} with res {passive}, {TEMPERATURE} C: EA and EB at 1 uA: running", flush=True)
    log, seconds = timed_run(tmp_path_factory.mktemp("reference_ss"), "reference.sp",
                             reference_deck(process, passive, pnp, None))
    print(f"{process} run took {seconds:.1f} s")
    return reference_figures(log, False)


# hand figures

def hand_voltage(card: PnpCard, current: float = EMITTER_CURRENT, saturation_current: float | None = None) -> float:
    return pnp_emitter_base_voltage(current, KELVIN, saturation_current or card.saturation_current,
                                    card.forward_beta, card.emission, card.temperature_exponent,
                                    card.energy_gap, card.reference_kelvin)


def hand_string(card: PolyResCard, segments: int, sheet: float | None = None) -> float:
    return poly_string_resistance(segments, SEGMENT.w.microns, SEGMENT.l.microns, sheet or card.sheet,
                                  card.head, card.body_offset, card.polycd)


# against ngspice

def test_emitter_base_voltage_against_the_card(typical):
    card = read_pnp()
    print(f"card at tt: IS {card.saturation_current:.5g} A, BF {card.forward_beta:.5g}, NF {card.emission:g}, "
          f"XTI {card.temperature_exponent:g}, EG {card.energy_gap:g} eV, tref {card.reference_temperature:g} C")
    print(agree("V_EB of EA at 1 uA (V)", typical["veb"], hand_voltage(card), VOLTAGE_TOLERANCE))


def test_pair_difference_against_the_card(typical):
    """1 uA into EA and 1 uA into EB's eight units, the bandgap's usual equal currents, so ln 8."""
    card = read_pnp()
    hand = pnp_pair_difference(RATIO, KELVIN, card.emission)
    print(agree("Delta V_EB of EA and EB at 1 uA each (V)", typical["pair"], hand, DIFFERENCE_TOLERANCE))


def test_string_resistance_against_the_card(typical):
    card = read_poly_res()
    print(f"card at tt: sheet {card.sheet:g} ohm/sq, head {card.head:g} ohm um, rbody_dw {card.body_offset:g} um, "
          f"sw_polycd {card.polycd:g}")
    print(agree("T0 to T8 (ohm)", typical["whole"], hand_string(card, SEGMENTS), RESISTANCE_TOLERANCE))
    print(agree("T3 to T4 (ohm)", typical["segment"], hand_string(card, 1), RESISTANCE_TOLERANCE))


@pytest.mark.parametrize("change", ["IS doubled", "IS halved", "ratio 4", "ratio 16", "sheet doubled",
                                    "sheet halved"])
def test_a_wrong_card_is_refused(typical, change):
    pnp, res = read_pnp(), read_poly_res()
    name, simulated, hand, tolerance = {
        "IS doubled": ("V_EB", typical["veb"], hand_voltage(pnp, saturation_current=2 * pnp.saturation_current),
                       VOLTAGE_TOLERANCE),
        "IS halved": ("V_EB", typical["veb"], hand_voltage(pnp, saturation_current=pnp.saturation_current / 2),
                      VOLTAGE_TOLERANCE),
        "ratio 4": ("Delta V_EB", typical["pair"], pnp_pair_difference(4, KELVIN, pnp.emission),
                    DIFFERENCE_TOLERANCE),
        "ratio 16": ("Delta V_EB", typical["pair"], pnp_pair_difference(16, KELVIN, pnp.emission),
                     DIFFERENCE_TOLERANCE),
        "sheet doubled": ("T3 to T4", typical["segment"], hand_string(res, 1, 2 * res.sheet),
                          RESISTANCE_TOLERANCE),
        "sheet halved": ("T3 to T4", typical["segment"], hand_string(res, 1, res.sheet / 2),
                         RESISTANCE_TOLERANCE),
    }[change]
    print(f"{change}: {name} simulated {simulated:.6g} against {hand:.6g} by hand")
    with pytest.raises(HandCalcError, match=f"tolerance {100 * tolerance:g} %"):
        agree(name, simulated, hand, tolerance)


def test_saturation_current_follows_the_resistor_corner(typical, slow):
    """V_EB of EA at ss with res high against tt, the card's IS divided by sw_func_rdp.

    The ss transistors also raise BF through sw_nw_rs_mult, which the hand shift takes from the card too.
    """
    process, passive = SLOW
    files = CardFiles.corner(process, models="bjt", res=passive)
    nominal, moved = read_pnp(), read_pnp(files=files)
    ratio = Scope(corner_parameters(files)).value("sw_func_rdp")
    typical_ratio = Scope(corner_parameters(CardFiles.corner("tt", models="bjt"))).value("sw_func_rdp")
    print(f"sw_func_rdp {ratio:.5g} at res {passive}, {typical_ratio:g} at nom; "
          f"BF {moved.forward_beta:.5g} at {process}, {nominal.forward_beta:.5g} at tt")
    assert typical_ratio == 1 and ratio > 1
    assert moved.saturation_current == pytest.approx(nominal.saturation_current / ratio, rel=1e-12)

    # split the hand shift
    hand = hand_voltage(moved) - hand_voltage(nominal)
    from_ratio = nominal.emission * thermal_voltage(KELVIN) * math.log(ratio)
    print(f"hand shift {hand * 1e3:.4f} mV, of which NF kT/q ln(sw_func_rdp) {from_ratio * 1e3:.4f} mV and BF "
          f"{(hand - from_ratio) * 1e3:.4f} mV")
    print(f"V_EB {slow['veb']:.6g} V at {process}, {typical['veb']:.6g} V at tt; Delta V_EB {slow['pair'] * 1e3:.4f} "
          f"mV at {process}")
    print(agree(f"V_EB shift from tt to {process} (V)", slow["veb"] - typical["veb"], hand, SHIFT_TOLERANCE))
    with pytest.raises(HandCalcError):
        agree("V_EB shift, IS left at nom", slow["veb"] - typical["veb"], hand - from_ratio, SHIFT_TOLERANCE)


# the extracted samples

class Extracted:
    """An extracted netlist as the deck takes it: its name and its text."""

    def __init__(self, path: Path, name: str, ports: list[str]):
        text = path.read_text()
        found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
        if len(found) != 1 or found[0].split() != ports:
            raise OutputError(f"{path}: subcircuit {name} with ports {' '.join(ports)} not found once")
        self.name = name
        self.body = text

    def text(self) -> str:
        return self.body


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The same figures on the netlists that signoff extract writes from the built samples."""
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    names = ["sample_pnp", "sample_res"]
    for name in names:
        (ROOT / "build/extracted" / f"{name}.spice").unlink(missing_ok=True)
    print("build: sample_pnp and sample_res into build/, then signoff extract", flush=True)
    assert build_main(["--out", str(ROOT / "build"), *names]) == 0
    run = subprocess.run(["signoff", "extract", "signoff/dblin_vga.toml", *names], cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    pnp = Extracted(ROOT / "build/extracted/sample_pnp.spice", "sample_pnp", PNP_PORTS)
    string = Extracted(ROOT / "build/extracted/sample_res.spice", "sample_res", STRING_PORTS)
    log, seconds = timed_run(tmp_path_factory.mktemp("reference_extracted"), "reference.sp",
                             reference_deck("tt", "nom", pnp, string))
    print(f"extracted samples at tt took {seconds:.1f} s")
    return reference_figures(log, True)


def test_extracted_samples_against_the_card(extracted, typical):
    """The layout's wiring adds its own resistance to the string's, and nothing else should move."""
    pnp, res = read_pnp(), read_poly_res()
    print(agree("extracted V_EB of EA at 1 uA (V)", extracted["veb"], hand_voltage(pnp), VOLTAGE_TOLERANCE))
    print(agree("extracted Delta V_EB (V)", extracted["pair"], pnp_pair_difference(RATIO, KELVIN, pnp.emission),
                DIFFERENCE_TOLERANCE))
    print(agree("extracted T0 to T8 (ohm)", extracted["whole"], hand_string(res, SEGMENTS), RESISTANCE_TOLERANCE))
    print(agree("extracted T3 to T4 (ohm)", extracted["segment"], hand_string(res, 1), RESISTANCE_TOLERANCE))
    wiring = extracted["whole"] - typical["whole"]
    print(f"wiring of the string: {wiring:.2f} ohm over the schematic's {typical['whole']:.1f} ohm")
    assert wiring >= 0, "the layout's wiring can only add resistance"


def test_a_netlist_without_the_sample_is_refused(tmp_path):
    path = tmp_path / "sample_pnp.spice"
    path.write_text(".subckt sample_pnp C B EB EA\n.ends\n")
    with pytest.raises(OutputError, match="ports C B EA EB not found once"):
        Extracted(path, "sample_pnp", PNP_PORTS)
    path.write_text("* nothing\n")
    with pytest.raises(OutputError, match="not found once"):
        Extracted(path, "sample_pnp", PNP_PORTS)


# samples and decks without ngspice

def test_samples_hold_what_the_hand_figures_take():
    pnp, string = sample_pnp(), sample_string()
    print(f"{pnp.name}: {pnp_units(pnp)}; {string.name}: {len(string_segments(string)[0])} segments")
    check_samples(pnp, string)


def pnp_with(emitters: list[str], ports: list[str] = PNP_PORTS) -> Subcircuit:
    subcircuit = Subcircuit("sample_pnp", list(ports))
    for index, emitter in enumerate(emitters):
        subcircuit.add(UNIT.spice_line(f"Q_{index}", "C", "B", emitter))
    return subcircuit


@pytest.mark.parametrize("emitters, ports, message", [
    (["EA"] + ["EB"] * 7 + ["B"] * 17, PNP_PORTS, "'EB': 7"),
    (["EA"] * 2 + ["EB"] * 8 + ["B"] * 15, PNP_PORTS, "'EA': 2"),
    (["EA"] + ["EB"] * 8 + ["B"] * 15, PNP_PORTS, "'B': 15"),
    (["EA"] + ["EB"] * 8 + ["B"] * 16, ["C", "B", "EB", "EA"], "ports C B EB EA"),
])
def test_a_wrong_sample_pnp_is_refused(emitters, ports, message):
    print(f"refused: {message}")
    with pytest.raises(OutputError, match=re.escape(message)):
        check_samples(pnp_with(emitters, ports), stand_in_string())


def test_a_garbled_pnp_line_is_refused():
    subcircuit = stand_in_pnp()
    subcircuit.lines[3] = subcircuit.lines[3].replace(" C B ", " B C ")
    with pytest.raises(OutputError, match="is not a unit"):
        pnp_units(subcircuit)


@pytest.mark.parametrize("change, message", [
    ("drop segment 3", "segments [0, 1, 2, 4, 5, 6, 7]"),
    ("segment 3 twice", "drawn twice"),
    ("segment 3 from T3 to T5", "joins T3 and T5"),
    ("segment 3 body on T0", "body on T0"),
    ("segment 3 of 0.69 um", "is not a res_high_po segment"),
    ("one dummy", "and 1 dummies"),
])
def test_a_wrong_sample_string_is_refused(change, message):
    subcircuit = stand_in_string()
    line = subcircuit.lines[3]
    if change == "drop segment 3":
        del subcircuit.lines[3]
    elif change == "segment 3 twice":
        subcircuit.lines.append(line.replace("R_3", "R_9"))
    elif change == "segment 3 from T3 to T5":
        subcircuit.lines[3] = line.replace(" T4 ", " T5 ")
    elif change == "segment 3 body on T0":
        subcircuit.lines[3] = line.replace(" B ", " T0 ")
    elif change == "segment 3 of 0.69 um":
        subcircuit.lines[3] = PolyRes(um(0.69), SEGMENT.l).spice_line("R_3", "T3", "T4", "B")
    else:
        subcircuit.lines.pop()
    print(f"{change}: refused with '{message}'")
    with pytest.raises(OutputError, match=re.escape(message)):
        check_samples(stand_in_pnp(), subcircuit)


def test_reversed_segment_is_taken():
    subcircuit = stand_in_string()
    subcircuit.lines[5] = SEGMENT.spice_line("R_5", "T6", "T5", "B")
    assert string_segments(subcircuit) == (set(range(SEGMENTS)), DUMMY_SEGMENTS)


def test_corner_lines_swap_the_passives_as_the_signoff_does():
    lines = corner_lines(*SLOW)
    text = "\n".join(lines)
    print(f"{SLOW[0]} with res {SLOW[1]}: {len(lines)} lines")
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "parameters_cap_high.spice" in text and "rescap/res_high__cap_high.spice" in text
    assert "_nom" not in text and "typical" not in text
    assert all(Path(line.split()[1]).is_file() for line in lines if line.startswith(".include"))
    assert corner_lines("tt") == [f".lib {library_path()} tt"]


@pytest.mark.parametrize("process, passive, message", [
    ("nokit", "high", "no section nokit"),
    ("hh", "low", "names no parameters_res_nom"),
    ("ss", "nokit", "is not nom, low or high"),
])
def test_corner_lines_refuse_what_they_cannot_swap(process, passive, message):
    print(f"{process}, res {passive}: refused")
    with pytest.raises(RunError, match=message):
        corner_lines(process, passive)


@pytest.mark.parametrize("log, message", [
    ("veb = 0.68\npair = 0.054\nwhole = 0.2\n", "segment: printed 0 times"),
    ("veb = 0.68\npair = 0.054\nwhole = 0.2\nsegment = abc\n", "'abc' is not a number"),
    ("veb = 0.68\npair = 0.054\nwhole = 0.2\nsegment = nan\n", "not finite"),
    ("veb = 0.68\npair = 0.054\nwhole = 0.2\nsegment = 0\n", "segment = 0: not positive"),
    ("veb = -1e-12\npair = 0.054\nwhole = 0.2\nsegment = 0.02\n", "veb = -1e-12: not positive"),
])
def test_a_missing_or_garbled_figure_fails(log, message):
    print(f"refused: {message}")
    with pytest.raises(OutputError, match=re.escape(message)):
        reference_figures(log, True)


def test_figures_are_read_in_their_units():
    figures = reference_figures("veb = 0.68\npair = 0.054\nwhole = 0.206\nsegment = 0.0258\n", True)
    assert figures == pytest.approx({"veb": 0.68, "pair": 0.054, "whole": 20600, "segment": 2580})


# tolerances

@pytest.mark.parametrize("name, tolerance", [("V_EB", VOLTAGE_TOLERANCE), ("Delta V_EB", DIFFERENCE_TOLERANCE),
                                             ("resistance", RESISTANCE_TOLERANCE), ("shift", SHIFT_TOLERANCE)])
@pytest.mark.parametrize("side", [1, -1])
def test_just_past_each_tolerance_is_refused(name, tolerance, side):
    hand = 0.6755
    inside, outside = hand * (1 + side * 0.999 * tolerance), hand * (1 + side * 1.001 * tolerance)
    print(agree(name, inside, hand, tolerance))
    with pytest.raises(HandCalcError, match=f"tolerance {100 * tolerance:g} %"):
        agree(name, outside, hand, tolerance)


def test_tolerances_catch_a_factor_of_2():
    pnp, res = read_pnp(), read_poly_res()
    voltage = hand_voltage(pnp)
    thermal = pnp.emission * thermal_voltage(KELVIN)
    print(f"IS off by 2: {thermal * math.log(2) * 1e3:.2f} mV against {VOLTAGE_TOLERANCE * voltage * 1e3:.2f} mV")
    assert VOLTAGE_TOLERANCE * voltage < thermal * math.log(2) / 2
    assert DIFFERENCE_TOLERANCE * thermal * math.log(RATIO) < thermal * math.log(2) / 2
    assert hand_string(res, 1, res.sheet / 2) < (1 - 4 * RESISTANCE_TOLERANCE) * hand_string(res, 1)


# hand calculations

def test_emitter_base_voltage_by_hand():
    # at its own tref IS is not scaled: I_C = 1 uA * 19/20 = 0.95 uA, V_T = 8.617333262e-5 * 303.15 = 26.1236 mV,
    # V_EB = 1.0009 * 26.1236 mV * ln(0.95e-6 / 1e-17) = 1.0009 * 26.1236 mV * 25.27720 = 660.92 mV
    voltage = pnp_emitter_base_voltage(1e-6, 303.15, 1e-17, 19, 1.0009, 5, 1.125, 303.15)
    print(f"at tref: {voltage * 1e3:.3f} mV")
    assert voltage == pytest.approx(1.0009 * 8.617333262e-5 * 303.15 * math.log(0.95e-6 / 1e-17), rel=1e-12)
    assert voltage == pytest.approx(0.66092, abs=2e-5)

    # 3 K colder: IS falls by (300.15/303.15)^5 exp(-1.125 * 3 / (8.617333262e-5 * 300.15 * 303.15)) = 0.95149 * 0.65022 = 0.61869
    colder = pnp_emitter_base_voltage(1e-6, 300.15, 1e-17, 19, 1.0, 5, 1.125, 303.15)
    factor = (300.15 / 303.15) ** 5 * math.exp(-1.125 * 3 / (8.617333262e-5 * 300.15 * 303.15))
    print(f"3 K below tref: IS times {factor:.5f}, {colder * 1e3:.3f} mV")
    assert factor == pytest.approx(0.61869, abs=1e-5)
    assert colder == pytest.approx(8.617333262e-5 * 300.15 * math.log(0.95e-6 / (1e-17 * factor)), rel=1e-12)


def test_emitter_base_voltage_follows_is_and_the_current():
    base = pnp_emitter_base_voltage(1e-6, 300.15, 1e-17, 19, 1.0, 5, 1.125, 303.15)
    doubled = pnp_emitter_base_voltage(1e-6, 300.15, 2e-17, 19, 1.0, 5, 1.125, 303.15)
    tenfold = pnp_emitter_base_voltage(10e-6, 300.15, 1e-17, 19, 1.0, 5, 1.125, 303.15)
    print(f"IS doubled: {(doubled - base) * 1e3:.3f} mV, current tenfold: {(tenfold - base) * 1e3:.3f} mV")
    assert base - doubled == pytest.approx(thermal_voltage(300.15) * math.log(2), rel=1e-12)
    assert tenfold - base == pytest.approx(thermal_voltage(300.15) * math.log(10), rel=1e-12)


def test_pair_difference_by_hand():
    # 8.617333262e-5 * 300.15 * ln 8 = 25.8650 mV * 2.07944 = 53.785 mV
    difference = pnp_pair_difference(8, 300.15, 1.0)
    print(f"1:8 at 27 C: {difference * 1e3:.3f} mV")
    assert difference == pytest.approx(0.053785, abs=1e-6)
    assert pnp_pair_difference(16, 300.15, 1.0) - difference == pytest.approx(thermal_voltage(300.15) * math.log(2))


def test_string_resistance_by_hand():
    # 1.41 um: w_eff 1.409 um, 325 * 10.247 / 1.409 + 345.8312 / 1.5648 = 2363.59 + 221.01 = 2584.58 ohm
    one = poly_string_resistance(1, 1.41, 10, 325, 345.8312, -0.001, 0)
    print(f"one 1.41 by 10 um segment: {one:.2f} ohm")
    assert one == pytest.approx(2584.58, abs=0.01)
    assert poly_string_resistance(8, 1.41, 10, 325, 345.8312, -0.001, 0) == pytest.approx(8 * one, rel=1e-12)

    # 0.35 um: w_eff 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152 um, 325 * 1.247 / 0.326152 + 345.8312 / 0.481952
    narrow = poly_string_resistance(1, 0.35, 1, 325, 345.8312, -0.001, 0)
    print(f"one 0.35 by 1 um segment: {narrow:.2f} ohm")
    assert narrow == pytest.approx(325 * 1.247 / 0.326152 + 345.8312 / 0.481952, rel=1e-9)

    # at ss: rbody_dw 0.01 um, and 2 sw_polycd adds 1.1e-8 to microns
    slow = poly_string_resistance(1, 1.41, 10, 370, 389.0601, 0.01, 5.5e-9)
    assert slow == pytest.approx(370 * 10.247 / (1.42 + 1.1e-8) + 389.0601 / (1.5758 + 1.1e-8), rel=1e-12)


PNP_ARGUMENTS = {"emitter_current": 1e-6, "temperature": 300.15, "saturation_current": 1e-17, "forward_beta": 19,
                 "emission": 1.0, "temperature_exponent": 5, "energy_gap": 1.125, "nominal_temperature": 303.15}
PAIR_ARGUMENTS = {"ratio": 8, "temperature": 300.15, "emission": 1.0}
STRING_ARGUMENTS = {"segments": 8, "width": 1.41, "length": 10, "sheet": 325, "head": 345.8312,
                    "body_offset": -0.001, "polycd": 0.0}
LABELS = {"emitter_current": "emitter current", "saturation_current": "IS", "forward_beta": "BF",
          "emission": "NF", "temperature_exponent": "XTI", "energy_gap": "EG",
          "nominal_temperature": "nominal temperature", "ratio": "N", "body_offset": "body offset"}
POSITIVE = [(pnp_emitter_base_voltage, PNP_ARGUMENTS, name) for name in PNP_ARGUMENTS if name != "temperature_exponent"]
POSITIVE += [(pnp_pair_difference, PAIR_ARGUMENTS, name) for name in PAIR_ARGUMENTS]
POSITIVE += [(poly_string_resistance, STRING_ARGUMENTS, name) for name in ("width", "length", "sheet", "head")]
FINITE = [(pnp_emitter_base_voltage, PNP_ARGUMENTS, "temperature_exponent")]
FINITE += [(poly_string_resistance, STRING_ARGUMENTS, name) for name in ("body_offset", "polycd")]


@pytest.mark.parametrize("function, arguments, name", POSITIVE, ids=lambda each: getattr(each, "__name__", None))
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, True, "1"])
def test_a_non_positive_input_is_refused(function, arguments, name, value):
    label = LABELS.get(name, name)
    print(f"{function.__name__}: {label} = {value!r} refused")
    with pytest.raises(HandCalcError, match=re.escape(f"{label} {value!r}")):
        function(**{**arguments, name: value})


@pytest.mark.parametrize("function, arguments, name", FINITE, ids=lambda each: getattr(each, "__name__", None))
@pytest.mark.parametrize("value", [math.nan, -math.inf, None])
def test_a_non_finite_input_is_refused(function, arguments, name, value):
    label = LABELS.get(name, name)
    print(f"{function.__name__}: {label} = {value!r} refused, 0 and negative taken")
    with pytest.raises(HandCalcError, match=re.escape(f"{label} {value!r}")):
        function(**{**arguments, name: value})
    function(**{**arguments, name: 0.0})
    function(**{**arguments, name: -1e-3})


@pytest.mark.parametrize("segments", [0, -1, 1.0, True, None])
def test_a_segment_count_that_is_not_whole_is_refused(segments):
    print(f"segments = {segments!r} refused")
    with pytest.raises(HandCalcError, match=re.escape(f"segments {segments!r}")):
        poly_string_resistance(**{**STRING_ARGUMENTS, "segments": segments})


def test_pair_ratio_just_above_1_is_taken():
    print("N 1 refused, N 1.001 taken")
    with pytest.raises(HandCalcError, match="N 1 is not above 1"):
        pnp_pair_difference(1, 300.15, 1.0)
    assert pnp_pair_difference(1.001, 300.15, 1.0) > 0


def test_effective_width_past_zero_is_refused():
    print("a body offset that leaves no width is refused, one just short of it is taken")
    with pytest.raises(HandCalcError, match="effective width"):
        poly_string_resistance(**{**STRING_ARGUMENTS, "body_offset": -1.41})
    assert poly_string_resistance(**{**STRING_ARGUMENTS, "body_offset": -1.4}) > 0


# card readers

def test_pnp_card_as_written():
    # models_bjt.spice: is 7.1190e-18 * dkispp5x 1.0046 / sw_func_rdp, bf 16.603 * dkbfpp5x 1.1288 *
    # sw_nw_rs_mult^0.95, nf 1.000 * dknfpp5x 1.0009, ise 1.0310e-15 * dkisepp5x 0.745
    card = read_pnp()
    print(card)
    assert card.saturation_current == pytest.approx(7.1190e-18 * 1.0046, rel=1e-12)
    assert card.forward_beta == pytest.approx(16.603 * 1.1288, rel=1e-12)
    assert card.emission == pytest.approx(1.0009, rel=1e-12)
    assert card.leakage_current == pytest.approx(1.0310e-15 * 0.745, rel=1e-12)
    assert (card.leakage_emission, card.temperature_exponent, card.energy_gap) == (1.64, 5.0, 1.125)
    assert card.reference_temperature == 30 and card.reference_kelvin == pytest.approx(303.15)


@pytest.mark.parametrize("process, passive, sheet, head, offset, polycd, rdp", [
    ("tt", "nom", 325, 345.8312, -0.001, 0.0, 1.0),
    ("ss", "high", 370, 345.8312 * 1.125, -0.001 + 5.5e-9 * 2e6, 5.5e-9, 228 / 197),
    ("ff", "low", 277, 345.8312 * 0.875, -0.001 - 5.5e-9 * 2e6, -5.5e-9, 166 / 197),
])
def test_cards_follow_the_corner(process, passive, sheet, head, offset, polycd, rdp):
    card = read_poly_res(CardFiles.corner(process, models="resistors", res=passive))
    pnp = read_pnp(files=CardFiles.corner(process, models="bjt", res=passive))
    print(f"{process}, res {passive}: {card}, IS {pnp.saturation_current:.5g} A")
    assert card.sheet == pytest.approx(sheet, rel=1e-12) and card.head == pytest.approx(head, rel=1e-12)
    assert card.body_offset == pytest.approx(offset, abs=1e-15) and card.polycd == pytest.approx(polycd, abs=1e-20)
    assert pnp.saturation_current == pytest.approx(7.1190e-18 * 1.0046 / rdp, rel=1e-12)


def edited_files(tmp_path: Path, models: str, old: str, new: str, parameters: bool = False) -> CardFiles:
    """The tt files with one text of the model file, or of the res parameters, replaced."""
    files = CardFiles.corner("tt", models=models)
    path = files.parameters[2][0] if parameters else files.models
    text = path.read_text()
    if old not in text:
        raise AssertionError(f"{path}: no '{old}' to replace")
    edited = tmp_path / path.name
    edited.write_text(text.replace(old, new, 1))
    if parameters:
        return CardFiles(files.models, tuple((edited, None) if index == 2 else each
                                             for index, each in enumerate(files.parameters)))
    return CardFiles(edited, files.parameters)


@pytest.mark.parametrize("old, new, message", [
    ("+ xti = '5.0*( 1+mm_is)'", "+ xtb0 = 1", "has no xti"),
    ("+ is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'", "+ is = '7.1190e-018*dkispp5x / / sw_func_rdp'",
     "is = '7.1190e-018*dkispp5x / / sw_func_rdp'"),
    ("dkispp5x = 1.0046e+00", "dkisxpp5x = 1.0046e+00", "dkispp5x is not set"),
    ("+ nf = '1.000*dknfpp5x'", "+ nf = '1.000*dknfpp5x' nf 2", "cannot read 'nf = '1.000*dknfpp5x' nf 2'"),
    ("_W0p68L0p68par5x_model pnp level", "_W0p68L0p68par5x_model npn level", "is a npn model, not pnp"),
    ("Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c", "* c b e c", "has 0 BJT lines"),
])
def test_a_missing_or_garbled_pnp_value_fails(tmp_path, old, new, message):
    print(f"PNP card: refused with '{message}'")
    with pytest.raises(ModelCardError, match=re.escape(message)):
        read_pnp(files=edited_files(tmp_path, "bjt", old, new))


@pytest.mark.parametrize("old, new, parameters, message", [
    ("+ rhead_ps = 345.8312", "+ rhead_xs = 345.8312", False, "rhead_ps is not set"),
    ("rbody_dw = {-0.001+sw_polycd*2e6}", "rbody_dw = {-0.001+sw_polycd*}", False, "rbody_dw = {-0.001+sw_polycd*}"),
    (".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}", ".param sw_nokit_rs = 1", True,
     "sw_sky130_fd_pr__res_high_po_rs is not set"),
    (".param sw_poly_head_res = {1.0+corner_factor*0.0}", ".param sw_poly_head_res = {1.0.0+corner_factor*0.0}",
     True, "sw_poly_head_res = {1.0.0+corner_factor*0.0}"),
])
def test_a_missing_or_garbled_resistor_value_fails(tmp_path, old, new, parameters, message):
    print(f"res_high_po card: refused with '{message}'")
    with pytest.raises(ModelCardError, match=re.escape(message)):
        read_poly_res(edited_files(tmp_path, "resistors", old, new, parameters))


def test_missing_files_and_unknown_names_fail(tmp_path):
    print("a missing model file, an unknown PNP, kind of card or passive corner fails")
    with pytest.raises(ModelCardError, match="no such file"):
        read_pnp(files=CardFiles(tmp_path / "nokit.spice", CardFiles.corner().parameters))
    with pytest.raises(ModelCardError, match="no subcircuit sky130_fd_pr__res_high_po"):
        read_poly_res(CardFiles.corner("tt", models="bjt"))
    with pytest.raises(KitError, match="nokit"):
        read_pnp("nokit")
    with pytest.raises(ModelCardError, match="models: 'nokit'"):
        CardFiles.corner("tt", models="nokit")
    with pytest.raises(ModelCardError, match="res: 'nokit'"):
        CardFiles.corner("tt", res="nokit")
