"""V_yx to V_cp and V_cn converter"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..layout.mosfet import finger_lines
from ..netlist import Subcircuit
from ..units import um

PORTS = ["VREG", "VSS", "VX", "VY", "VCN", "VCP"]


# Sizes of attempt a5 of the corner probe (doc/neg_probe.rst)
@dataclass(frozen=True)
class ConverterSizing:
    """M4 and M5 on the rail take V_x and V_y on their gates and feed the diodes M6 (V_cn) and M7 (V_cp)."""

    source_x: Mosfet = Mosfet("pfet_g5v0d10v5", um(0.7), um(4), 1)
    source_y: Mosfet = Mosfet("pfet_g5v0d10v5", um(0.7), um(4), 1)
    diode_n: Mosfet = Mosfet("nfet_g5v0d10v5", um(1), um(2), 1)
    diode_p: Mosfet = Mosfet("nfet_g5v0d10v5", um(1), um(2), 1)


def converter_subcircuit(sizing: ConverterSizing = ConverterSizing(), name: str = "converter") -> Subcircuit:
    subcircuit = Subcircuit(name, list(PORTS), title=f"{name}: V_yx to V_cp and V_cn converter")
    for device, prefix, nets in (
        (sizing.source_x, "M4", ("VCN", "VX", "VREG", "VREG")),
        (sizing.source_y, "M5", ("VCP", "VY", "VREG", "VREG")),
        (sizing.diode_n, "M6", ("VCN", "VCN", "VSS", "VSS")),
        (sizing.diode_p, "M7", ("VCP", "VCP", "VSS", "VSS")),
    ):
        for line in finger_lines(device, prefix, *nets):
            subcircuit.add(line)
    return subcircuit
