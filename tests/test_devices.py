import pytest

from segdblin.devices import Junctions, KitError, MimCap, Mosfet
from segdblin.units import UnitError, Voltage, nm, um


def mos(device="nfet_g5v0d10v5", w=um(1), l=um(1), fingers=1, kit="sky130"):
    return Mosfet(device, w, l, fingers, kit)


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_03v3_nvt"])
def test_kit_devices_accepted(device):
    print(f"device: {device} at 1 by 0.5 um")
    assert mos(device, l=um(0.5)).kind.model == f"sky130_fd_pr__{device}"


@pytest.mark.parametrize("device,low,high", [
    ("nfet_g5v0d10v5", 500, 20200),
    ("pfet_g5v0d10v5", 500, 20200),
    ("nfet_03v3_nvt", 500, 905),
])
def test_length_bins(device, low, high):
    mos(device, l=nm(low))
    mos(device, l=nm(high))
    with pytest.raises(ValueError, match=r"l: .* below .* smallest length"):
        mos(device, l=nm(low - 5))
    with pytest.raises(ValueError, match=r"l: .* above .* largest length"):
        mos(device, l=nm(high + 5))


@pytest.mark.parametrize("device,low,high", [
    ("nfet_g5v0d10v5", 420, 1010000),
    ("pfet_g5v0d10v5", 420, 1010000),
    ("nfet_03v3_nvt", 420, 101000),
])
def test_width_bins(device, low, high):
    mos(device, w=nm(low), l=um(0.5))
    mos(device, w=nm(high), l=um(0.5))
    with pytest.raises(ValueError, match=r"w: .* below .* smallest finger width"):
        mos(device, w=nm(low - 5), l=um(0.5))
    with pytest.raises(ValueError, match=r"w: .* above .* largest finger width"):
        mos(device, w=nm(high + 5), l=um(0.5))


def test_nvt_length_just_past_0p9_refused():
    print("nfet_03v3_nvt: bins end at L = 0.908 um")
    mos("nfet_03v3_nvt", l=um(0.9))
    with pytest.raises(ValueError, match="l:"):
        mos("nfet_03v3_nvt", l=um(0.91))


def test_wrong_unit_refused():
    with pytest.raises(UnitError, match="w: expected Length, got Voltage"):
        mos(w=Voltage(1.0))
    with pytest.raises(UnitError, match="l: expected Length, got float"):
        mos(l=0.5)


def test_off_grid_length_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        mos(l=um(0.502))


def test_made_up_kit_refused():
    with pytest.raises(KitError, match="kit: 'nokit'"):
        mos(kit="nokit")
    with pytest.raises(KitError, match="kit: 'nokit'"):
        MimCap(um(2), um(2), kit="nokit")


def test_made_up_device_refused():
    with pytest.raises(KitError, match="device: 'nokit_nfet'"):
        mos(device="nokit_nfet")
    with pytest.raises(KitError, match="device: 'nokit_mim'"):
        MimCap(um(2), um(2), device="nokit_mim")


@pytest.mark.parametrize("fingers", [0, -1])
def test_fingers_below_one_refused(fingers):
    with pytest.raises(ValueError, match="fingers"):
        mos(fingers=fingers)


def test_fingers_must_be_whole():
    with pytest.raises(TypeError, match="fingers"):
        mos(fingers=1.5)


def test_mim_sides():
    MimCap(um(1), um(20))
    with pytest.raises(ValueError, match=r"w: .* below"):
        MimCap(nm(995), um(2))
    with pytest.raises(ValueError, match=r"l: .* above"):
        MimCap(um(2), nm(20005))
    with pytest.raises(UnitError, match="w: expected Length"):
        MimCap(2.0, um(2))


def test_spice_line_has_no_multiplier():
    line = mos(fingers=4).spice_line("M1", "d", "g", "s", "b")
    assert "m=" not in line.lower()
    assert line == "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1"


def test_spice_line_carries_junctions():
    line = mos().spice_line("M1", "d", "g", "s", "b", Junctions(0.57, 0.28, 4.57, 2.28))
    assert line == "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.57 as=0.28 pd=4.57 ps=2.28"


@pytest.mark.parametrize("field, value", [("ad", -0.01), ("ps", "1"), ("pd", True)])
def test_junctions_refuse_a_negative_or_non_number(field, value):
    sizes = {"ad": 0.1, "as_": 0.1, "pd": 1.0, "ps": 1.0}
    sizes[field] = value
    with pytest.raises(ValueError, match=f"{field}: expected a size of at least 0"):
        Junctions(**sizes)
