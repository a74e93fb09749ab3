"""V_yx to V_cp and V_cn converter netlist"""

import re

from segdblin.blocks.converter import PORTS, ConverterSizing, converter_subcircuit
from segdblin.devices import Mosfet
from segdblin.netlist import Subcircuit
from segdblin.units import um


def instances(subcircuit):
    """Drain, gate, source, body and model of every instance, by device name M4 to M7."""
    found = {}
    for line in subcircuit.lines:
        words = line.split()
        name = re.match(r"X(M\d)_\d+$", words[0]).group(1)
        found.setdefault(name, []).append(tuple(words[1:6]))
    return found


def test_each_device_sits_on_the_nets_of_the_thesis_converter():
    print("converter: M4 and M5 from VREG on V_x and V_y into the diodes M6 (V_cn) and M7 (V_cp)")
    found = instances(converter_subcircuit())
    pfet, nfet = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"
    assert found == {
        "M4": [("VCN", "VX", "VREG", "VREG", pfet)],
        "M5": [("VCP", "VY", "VREG", "VREG", pfet)],
        "M6": [("VCN", "VCN", "VSS", "VSS", nfet)],
        "M7": [("VCP", "VCP", "VSS", "VSS", nfet)],
    }


def test_fingers_are_repeated_instances():
    print("converter: a device of three fingers is three instances, none with m=")
    sizing = ConverterSizing(diode_n=Mosfet("nfet_g5v0d10v5", um(1), um(2), 3))
    subcircuit = converter_subcircuit(sizing)
    assert len(instances(subcircuit)["M6"]) == 3
    assert not any(" m=" in line.lower() for line in subcircuit.lines)


def test_body_is_the_text_without_its_title():
    print("netlist: body() is text() less its title line")
    subcircuit = converter_subcircuit(name="conv")
    text, body = subcircuit.text(), subcircuit.body()
    assert text == "* conv: V_yx to V_cp and V_cn converter\n" + body
    assert body.startswith(f".subckt conv {' '.join(PORTS)}\n") and body.endswith(".ends conv\n")
    assert Subcircuit("x", ["A"]).body() == ".subckt x A\n.ends x\n"

