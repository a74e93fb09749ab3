from fractions import Fraction
from pathlib import Path

import pytest

from segdblin import build
from segdblin.devices import KitError, Mosfet
from segdblin.handcalc import agree
from segdblin.layout.mirror import Mirror
from segdblin.layout.pair import centroids
from segdblin.ngspice import read_figures, run_kept
from segdblin.tech.sky130 import rule
from segdblin.units import um

ROOT = Path(__file__).resolve().parents[1]
UNIT = Mosfet("nfet_g5v0d10v5", um(2), um(1), 2)


@pytest.mark.parametrize("ratio, says", [
    ((1, 2.5), "2.5 units can't be built from whole unit devices"),
    ((1, Fraction(3, 2)), "3/2 units can't be built"),
    ((1, 0), "below 1 unit"),
    ((-1, 2), "below 1 unit"),
    ((4,), "needs a reference and an output"),
])
def test_ratios_that_are_not_whole_units_are_refused(ratio, says):
    with pytest.raises(ValueError, match=says):
        Mirror(UNIT, ratio)


@pytest.mark.parametrize("ratio", [(1, True), (1, "2"), "1:4", 4])
def test_ratios_that_are_not_numbers_are_refused(ratio):
    with pytest.raises(TypeError):
        Mirror(UNIT, ratio)


def test_whole_ratio_given_as_other_numbers_is_kept_as_integers():
    mirror = Mirror(UNIT, [2.0, Fraction(6, 2)])
    print(f"mirror ratio {mirror.ratio}")
    assert mirror.ratio == (2, 3) and all(type(count) is int for count in mirror.ratio)


def test_odd_unit_and_wrong_kit_are_refused():
    with pytest.raises(ValueError, match="even number"):
        Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(1), 3), (1, 2))
    with pytest.raises(KitError):
        Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(1), 2, kit="nokit"), (1, 2))


@pytest.mark.parametrize("ratio, order", [
    ((1, 4), "OUT OUT REF OUT OUT"),
    ((2, 3), "REF OUT OUT OUT REF"),
    ((2, 2), "REF OUT OUT REF"),
    ((4, 2), "REF OUT REF REF OUT REF"),
    ((1, 2, 2), "OUT1 OUT2 REF OUT2 OUT1"),
])
def test_units_are_interleaved_about_the_centre(ratio, order):
    mirror = Mirror(UNIT, ratio)
    print(f"{ratio}: {' '.join(mirror.units)}")
    assert " ".join(mirror.units) == order


@pytest.mark.parametrize("ratio", [(1, 4), (2, 3), (3, 6), (2, 4, 6), (1, 8)])
def test_every_device_gets_its_units_and_one_centroid(ratio):
    mirror = Mirror(UNIT, ratio)
    cell, subcircuit = mirror.draw("m")
    found = centroids(cell)
    print(f"{ratio}: {' '.join(mirror.units)}, centroids {found}")
    for device, count in zip(["REF", *mirror.outputs], ratio):
        assert mirror.units.count(device) == count
        assert len(cell.rings[f"M{device}"].gates) == count * UNIT.fingers
        assert sum(line.startswith(f"XM{device}_") for line in subcircuit.lines) == count * UNIT.fingers
    # at most one device has an odd count here, so the order is a palindrome
    assert len(set(found.values())) == 1


def test_uneven_pair_centroids_against_hand_calculation():
    # (1, 1) can only be OUT REF: two fingers of each, so the centroids are two finger pitches apart
    cell, _ = Mirror(UNIT, (1, 1)).draw("m")
    pitch = UNIT.l.nm + 2 * rule("licon.space_gate") + rule("licon.size")
    found = centroids(cell)
    apart = found["MREF"][0] - found["MOUT"][0]
    print(f"(1, 1): REF - OUT = {apart:.3f} um, hand 2 x {pitch / 1000:.3f} um")
    assert apart == pytest.approx(2 * pitch / 1000, abs=1e-6)


def test_netlist_is_diode_connected_with_shorted_dummies():
    _, subcircuit = Mirror(UNIT, (1, 2, 3)).draw("m")
    print(subcircuit.text())
    assert subcircuit.ports == ["IN", "OUT1", "OUT2", "S", "B"]
    for line in subcircuit.lines:
        name, drain, gate, source, body = line.split()[:5]
        if name.startswith("XDUM_"):
            assert (drain, gate, source, body) == ("S", "B", "S", "B")
            continue
        assert (gate, source, body) == ("IN", "S", "B")
        assert drain == {"XMREF": "IN", "XMOUT1": "OUT1", "XMOUT2": "OUT2"}[name.split("_")[0]]
    assert sum(line.startswith("XDUM_") for line in subcircuit.lines) == 2
    assert " m=" not in subcircuit.text().lower()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror")
    assert build.main(["--out", str(out), "sample_mirror", "sample_mirror_p"]) == 0
    return out


@pytest.mark.parametrize("bench, cell, sample", [
    ("mirror.sp", "sample_mirror", build.SAMPLE_MIRROR),
    ("mirror_p.sp", "sample_mirror_p", build.SAMPLE_MIRROR_P),
])
def test_current_ratio_at_tt_against_finger_ratio(built, bench, cell, sample):
    # Every finger is the same kit instance and the output is held at the input's voltage, so only
    # the solver separates the ratio from the finger count; 1 % still catches a unit too many (25 %).
    include = f"build/spice/{cell}.spice"
    output = run_kept(ROOT / "benches" / bench, built, {include: built / "spice" / f"{cell}.spice"}, "ratio")
    figures = read_figures(output, ["vin", "iout", "ratio"])
    fingers = [count * sample.unit.fingers for count in sample.ratio]
    print(f"{cell}: V_in {figures['vin']:.4f} V, I_out {figures['iout']:.4g} A, fingers {fingers}")
    print(agree(f"{cell} ratio", figures["ratio"], fingers[1] / fingers[0], 0.01))
