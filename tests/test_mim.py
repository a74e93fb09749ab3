import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from drawn import gap, inside
from segdblin import build
from segdblin.devices import KitError, MimCap, Mosfet
from segdblin.handcalc import HandCalcError, agree
from segdblin.layout.lef import lef_text
from segdblin.layout.mim import BUS_GAP, PORTS, MimArray, strap_half
from segdblin.ngspice import RunError, read_figures, run_kept
from segdblin.tech.sky130 import rule
from segdblin.units import Capacitance, UnitError, nm, um

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT = MimCap(um(8), um(8))

# the smallest and largest sides, non-square units both ways, odd counts and an odd side
ARRAYS = [
    MimArray(MimCap(um(1), um(1)), 1, 1),
    MimArray(MimCap(um(20), um(20)), 1, 2),
    MimArray(MimCap(um(1), um(20)), 2, 3),
    MimArray(MimCap(um(20), um(1)), 3, 2),
    MimArray(MimCap(nm(1005), nm(7335)), 2, 2),
    build.SAMPLE_MIM,
]


def array_id(array: MimArray) -> str:
    return f"{array.unit.w.nm}x{array.unit.l.nm}nm_{array.columns}by{array.rows}"



# refusals

@pytest.mark.parametrize("field", ["columns", "rows"])
def test_counts_below_one_refused(field):
    counts = {"columns": 2, "rows": 2, field: 0}
    print(f"mim: {field} of 0 refused, 1 taken")
    with pytest.raises(ValueError, match=f"{field}: 0 is below 1"):
        MimArray(UNIT, **counts)
    MimArray(UNIT, **{**counts, field: 1})


@pytest.mark.parametrize("field", ["columns", "rows"])
@pytest.mark.parametrize("count", [1.5, True, 2.0, "2"])
def test_counts_that_are_not_whole_numbers_refused(field, count):
    counts = {"columns": 2, "rows": 2, field: count}
    print(f"mim: {field} of {count!r} refused")
    with pytest.raises(TypeError, match=f"{field}: expected a whole number"):
        MimArray(UNIT, **counts)


@pytest.mark.parametrize("side", ["w", "l"])
def test_unit_sides_just_past_the_kit_limits_refused(side):
    other = um(8)
    print(f"mim: {side} of 1 and 20 um taken, 0.995 and 20.005 um refused")
    for value in (um(1), um(20)):
        MimArray(MimCap(**{side: value, "l" if side == "w" else "w": other}), 1, 1)
    with pytest.raises(ValueError, match=rf"{side}: 0.995 um is below 1 um"):
        MimCap(**{side: nm(995), "l" if side == "w" else "w": other})
    with pytest.raises(ValueError, match=rf"{side}: 20.005 um is above 20 um"):
        MimCap(**{side: nm(20005), "l" if side == "w" else "w": other})


def test_wrong_device_kit_and_unit_refused():
    print("mim: cap_mim_m3_2, nokit and a MOSFET unit refused")
    with pytest.raises(KitError, match="device: 'cap_mim_m3_2' is not a MiM capacitor"):
        MimCap(um(8), um(8), device="cap_mim_m3_2")
    with pytest.raises(KitError, match="kit: 'nokit'"):
        MimCap(um(8), um(8), kit="nokit")
    with pytest.raises(UnitError, match="unit: expected MimCap, got Mosfet"):
        MimArray(Mosfet("nfet_g5v0d10v5", um(2), um(1)), 2, 2)


# netlist and drawing

@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_drawn_capm_equals_the_netlist_w_and_l(array):
    cell, subcircuit = array.draw("m")
    drawn = Counter((r.width, r.height) for r in cell.on("capm"))
    listed = Counter()
    for line in subcircuit.lines:
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        listed[(round(float(values["W"]) * 1000), round(float(values["L"]) * 1000))] += 1
    print(f"mim {array_id(array)}: drawn {dict(drawn)}, netlist {dict(listed)} (nm)")
    assert drawn == listed == Counter({(array.unit.w.nm, array.unit.l.nm): array.count})
    assert {r.net for r in cell.on("capm")} == {"TOP"}


@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_one_instance_a_unit_top_plate_first(array):
    _, subcircuit = array.draw("m")
    print("\n".join(subcircuit.lines))
    assert subcircuit.ports == PORTS == ["TOP", "BOT"]
    assert len(subcircuit.lines) == array.count == array.columns * array.rows
    for index, line in enumerate(subcircuit.lines):
        words = line.split()
        assert words[:4] == [f"XC_{index}", "TOP", "BOT", "sky130_fd_pr__cap_mim_m3_1"]
        assert "m=" not in line.lower()


@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_ports_agree_across_the_views(array):
    cell, subcircuit = array.draw("m")
    labels = {label.text: label for label in cell.labels}
    print(f"mim {array_id(array)}: labels {sorted(labels)}")
    assert cell.ports == subcircuit.ports
    assert sorted(labels) == sorted(PORTS)
    assert labels["TOP"].layer == "met4_label" and labels["BOT"].layer == "met3_label"
    assert re.findall(r"^  PIN (\S+)", lef_text(cell), re.M) == PORTS

    # each label sits on its own net's metal, and BOT clear of every capm
    for port, metal in (("TOP", "met4"), ("BOT", "met3")):
        point = labels[port]
        assert any(r.x0 <= point.x <= r.x1 and r.y0 <= point.y <= r.y1 for r in cell.on(metal, port))
    bottom = labels["BOT"]
    assert not any(r.x0 <= bottom.x <= r.x1 and r.y0 <= bottom.y <= r.y1 for r in cell.on("capm"))


@pytest.mark.parametrize("array", ARRAYS, ids=array_id)
def test_drawn_inside_the_mim_rules(array):
    cell, _ = array.draw("m")
    capms = cell.on("capm")
    vias = cell.on("via3")
    met3 = cell.on("met3")
    met4 = cell.on("met4")
    print(f"mim {array_id(array)}: {len(capms)} capm, {len(vias)} via3, {len(met3)} met3, {len(met4)} met4")

    # only the MiM layers, and no ring
    assert {r.layer for r in cell.rects} == {"capm", "via3", "met3", "met4", "met3_pin", "met4_pin"}
    assert cell.rings == {}

    # capm spacing (capm.2a) and met3 enclosure (capm.3), one plate on BOT
    for index, first in enumerate(capms):
        for second in capms[index + 1:]:
            assert gap(first, second) >= rule("capm.space")
    plate = max(met3, key=lambda r: r.width * r.height)
    assert all(inside(r, plate, 0) for r in met3)
    assert all(inside(r, plate, rule("met3.capm_enclosure")) for r in capms)
    assert {r.net for r in met3} == {"BOT"}

    # via3 on capm (capm.4), in met4 (m4.3) and over the plate (via3.4, via3.5)
    for via in vias:
        assert via.width == via.height == rule("via3.size")
        assert sum(inside(via, r, rule("capm.via3_enclosure")) for r in capms) == 1
        assert any(inside(via, r, rule("met4.via3_enclosure")) for r in met4)
        assert inside(via, plate, rule("met3.via3_enclosure_one_way"))
    for first in vias:
        assert all(gap(first, second) >= rule("via3.space") for second in vias if second is not first)
    for unit in capms:
        assert any(inside(via, unit, 0) for via in vias), f"capm {unit} has no via3"

    # met4 width and area, and the bus clear of the plate
    assert all(min(r.width, r.height) >= rule("met4.width") for r in met4)
    bus = max(met4, key=lambda r: r.width)
    assert bus.width * bus.height >= rule("met4.area")
    assert bus.y0 - plate.y1 == BUS_GAP
    assert all(r.width == 2 * strap_half() for r in met4 if r is not bus)
    assert {r.net for r in met4} == {"TOP"}


# capacitance against the hand calculation

# Each unit follows the kit's model C = ca (w + dw)(l + dw), with ca = 2e-15 F/um2 and dw = 0.15 um.
# An 8 by 8 um unit holds 2 fF * 64 = 128 fF of area, (8 + 8) * 0.15 * 2 fF = 4.8 fF of perimeter and
# 0.15 * 0.15 * 2 fF = 0.045 fF at the corners, 132.845 fF, so the 2 by 2 sample holds 531.38 fF.
HAND = Capacitance(4 * 2e-15 * (8 + 0.15) * (8 + 0.15))

# The extraction adds 5.76 fF (+1.1 %) of met4 strap over the bottom plate between the plates, so
# a 2 % band holds it and still refuses half or double, and the area term alone (-3.6 %).
TOLERANCE = 0.02
BENCH = ROOT / "benches/mim.sp"
INCLUDE = "build/extracted/sample_mim.spice"


def subcircuit_ports(netlist: Path, cell: str) -> list[str]:
    found = re.findall(rf"^\.subckt\s+{cell}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"{netlist}: {len(found)} subcircuits named {cell}")
    return found[0].split()


def plate_capacitance(netlist: Path, cell: str, workdir: Path) -> Capacitance:
    """Capacitance between TOP and BOT from benches/mim.sp, run on the given netlist of the sample."""
    ports = subcircuit_ports(netlist, cell)
    if ports != PORTS:
        raise ValueError(f"{cell}: ports {ports}, expected {PORTS}")
    output = run_kept(BENCH, workdir, {INCLUDE: netlist.resolve(), "top bot sample_mim": f"top bot {cell}"},
                      "plate_cap_f")
    return Capacitance(read_figures(output, ["plate_cap_f"])["plate_cap_f"])


def check_against_hand(measured: Capacitance, hand: Capacitance) -> float:
    print(agree("sample_mim plate-to-plate capacitance (F)", measured.value, hand.value, TOLERANCE))
    return measured.value / hand.value - 1


def spice_capacitors(netlist: Path) -> list[tuple[str, str, float]]:
    capacitors = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise ValueError(f"{netlist}: capacitor line '{line}'")
            capacitors.append((words[1], words[2], float(words[3])))
    return capacitors


def plate_of(node: str) -> str | None:
    for port in PORTS:
        if node == port or node.startswith(f"{port}__"):
            return port
    return None


def tools_present():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


@pytest.fixture(scope="module")
def extracted_sample():
    tools_present()
    netlist = ROOT / "build/extracted/sample_mim.spice"
    netlist.unlink(missing_ok=True)
    print("build: sample_mim into build/, then signoff extract")
    assert build.main(["--out", str(ROOT / "build"), "sample_mim"]) == 0
    run = subprocess.run(["signoff", "extract", "signoff/dblin_vga.toml", "sample_mim"], cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist


@pytest.fixture(scope="module")
def measured_sample(extracted_sample, pdk_root, tmp_path_factory):
    return plate_capacitance(extracted_sample, "sample_mim", tmp_path_factory.mktemp("mim"))


def test_sample_is_the_two_by_two_of_the_hand_figure():
    assert build.SAMPLE_MIM == MimArray(MimCap(um(8), um(8)), 2, 2)


def test_built_gds_keeps_every_capm_unit(extracted_sample):
    library = gdstk.read_gds(str(ROOT / "build/gds/sample_mim.gds"))
    (top,) = library.top_level()
    capm = [p for p in top.polygons if (p.layer, p.datatype) == (89, 44)]
    sizes = []
    for polygon in capm:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        sizes.append((round((x1 - x0) * 1000), round((y1 - y0) * 1000)))
    print(f"sample_mim GDS: capm polygons {sizes} nm")
    assert sorted(sizes) == [(8000, 8000)] * 4
    assert all(p.area() == pytest.approx(64.0) for p in capm)


def test_extracted_sample_holds_the_four_units(extracted_sample):
    units = [line for line in extracted_sample.read_text().splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line]
    print("\n".join(units))
    assert len(units) == 4
    for line in units:
        values = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
        assert float(values["w"]) == float(values["l"]) == 8


def test_sample_capacitance_against_hand_calculation(measured_sample):
    error = check_against_hand(measured_sample, HAND)
    assert error > 0, "the wiring between the plates can only add capacitance"


def test_measurement_holds_only_the_plate_to_plate_wiring(extracted_sample, measured_sample):
    capacitors = spice_capacitors(extracted_sample)
    between = sum(value for a, b, value in capacitors if {plate_of(a), plate_of(b)} == {"TOP", "BOT"})
    to_substrate = sum(value for a, b, value in capacitors if None in (plate_of(a), plate_of(b)))
    excess = measured_sample.value - HAND.value
    print(f"sample_mim: measured - hand = {excess * 1e15:.3f} fF, extracted between the plates "
          f"{between * 1e15:.3f} fF, to the substrate {to_substrate * 1e15:.3f} fF (left out)")
    assert between > 0 and to_substrate > 0

    # the substrate node reaches ground through a resistor of the extraction
    text = extracted_sample.read_text()
    for node in {n for a, b, _ in capacitors for n in (a, b) if plate_of(n) is None}:
        assert re.search(rf"^R\S*\s+(?:{node}\s+0|0\s+{node})\s", text, re.M), f"{node} is not tied to 0"
    assert excess == pytest.approx(between, abs=0.05e-15)


def test_half_the_units_is_refused(pdk_root, tmp_path):
    tools_present()
    half = plate_capacitance(CASES / "mim_half.spice", "sample_mim", tmp_path)
    assert half.value == pytest.approx(HAND.value / 2, rel=1e-4, abs=0)
    with pytest.raises(HandCalcError, match="tolerance 2 %"):
        check_against_hand(half, HAND)


@pytest.mark.parametrize("ratio,passes", [
    (1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False), (2.0, False), (0.5, False), (-1.0, False)])
def test_comparison_limits_on_both_sides(ratio, passes):
    measured = Capacitance(HAND.value * ratio)
    if passes:
        check_against_hand(measured, HAND)
    else:
        with pytest.raises(HandCalcError, match="tolerance 2 %"):
            check_against_hand(measured, HAND)


def test_ngspice_failure_refused(pdk_root, tmp_path):
    tools_present()
    with pytest.raises(RunError, match="mim.sp"):
        plate_capacitance(CASES / "mim_unknown_model.spice", "sample_mim", tmp_path)


def test_missing_netlist_or_wrong_ports_refused(pdk_root, tmp_path):
    with pytest.raises(FileNotFoundError):
        plate_capacitance(tmp_path / "nokit.spice", "sample_mim", tmp_path)
    other = tmp_path / "other.spice"
    other.write_text(".subckt sample_mim TOP BOT VSUBS\n.ends sample_mim\n")
    with pytest.raises(ValueError, match="expected"):
        plate_capacitance(other, "sample_mim", tmp_path)
    with pytest.raises(ValueError, match="0 subcircuits named nokit_cell"):
        plate_capacitance(other, "nokit_cell", tmp_path)
