"""V_yx to V_cp and V_cn converter netlist"""

import re

from segdblin.blocks.converter import PORTS, ConverterSizing, converter_subcircuit
from segdblin.devices import Mosfet
from segdblin.netlist import Subcircuit
from segdblin.units import um


def instances(subcircuit):
    """Drain, gate, source, body and model of every instance, by device name M4 to M7 or a pair's dummies."""
    found = {}
    for line in subcircuit.lines:
        words = line.split()
        name = re.match(r"X(M\d|DUM\d\d)_\d+$", words[0]).group(1)
        found.setdefault(name, []).append(tuple(words[1:6]))
    return found


PFET, NFET = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"
NETS = {
    "M4": ("VCN", "VX", "VREG", "VREG", PFET),
    "M5": ("VCP", "VY", "VREG", "VREG", PFET),
    "M6": ("VCN", "VCN", "VSS", "VSS", NFET),
    "M7": ("VCP", "VCP", "VSS", "VSS", NFET),
}


def test_each_device_sits_on_the_nets_of_the_thesis_converter():
    print("converter: M4 and M5 from VREG on V_x and V_y into the diodes M6 (V_cn) and M7 (V_cp), "
          "each pair of 4 fingers a side with a dummy at each end of its two rows")
    found = instances(converter_subcircuit())
    assert found == {
        **{device: [nets] * 4 for device, nets in NETS.items()},
        "DUM45": [("VREG", "VREG", "VREG", "VREG", PFET)] * 4,
        "DUM67": [("VSS", "VSS", "VSS", "VSS", NFET)] * 4,
    }


def test_single_finger_devices_of_the_early_attempts_are_one_line_each():
    print("converter: the one-finger devices of attempt a4 give one instance each and no dummies")
    pfet, nfet = Mosfet("pfet_g5v0d10v5", um(0.7), um(4), 1), Mosfet("nfet_g5v0d10v5", um(1), um(2), 1)
    found = instances(converter_subcircuit(ConverterSizing(pfet, pfet, nfet, nfet)))
    assert found == {device: [nets] for device, nets in NETS.items()}


def test_fingers_are_repeated_instances():
    print("converter: a device of three fingers is three instances, none with m=, and its pair has no rows")
    sizing = ConverterSizing(diode_n=Mosfet("nfet_g5v0d10v5", um(1), um(2), 3))
    subcircuit = converter_subcircuit(sizing)
    found = instances(subcircuit)
    assert len(found["M6"]) == 3 and len(found["M7"]) == 4
    assert "DUM67" not in found and len(found["DUM45"]) == 4
    assert not any(" m=" in line.lower() for line in subcircuit.lines)


def test_body_is_the_text_without_its_title():
    print("netlist: body() is text() less its title line")
    subcircuit = converter_subcircuit(name="conv")
    text, body = subcircuit.text(), subcircuit.body()
    assert text == "* conv: V_yx to V_cp and V_cn converter\n" + body
    assert body.startswith(f".subckt conv {' '.join(PORTS)}\n") and body.endswith(".ends conv\n")
    assert Subcircuit("x", ["A"]).body() == ".subckt x A\n.ends x\n"

