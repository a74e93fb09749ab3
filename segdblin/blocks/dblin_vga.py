"""The dB-linear VGA"""

from __future__ import annotations

from dataclasses import dataclass, replace

from ..devices import Mosfet
from ..layout.stack import TriodeStack
from ..netlist import Subcircuit
from ..units import Voltage, um
from .bias import BiasSizing, bias_subcircuit
from .gilbert import GilbertSizing, gilbert_subcircuit
from .neg_converter import NegConverterSizing, neg_converter_subcircuit
from .rail import RailSizing, rail_subcircuit

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCTRL"]

# input common-mode range at every supply, from the gain bench's saturation margins (doc/gilbert.rst)
INPUT_RANGE = (Voltage(2.1), Voltage(2.4))

# Cell 1 drives only cell 2's inputs, so it runs on less current than cell 2, which drives the outputs, and its
# stack between the outputs is about three times cell 2's (attempt g4, doc/gilbert.rst)
FIRST_CELL = replace(GilbertSizing(), tail=Mosfet("nfet_g5v0d10v5", um(1.5), um(3), 20),
                     load=Mosfet("pfet_g5v0d10v5", um(3), um(0.5), 4),
                     resistor=TriodeStack(Mosfet("pfet_g5v0d10v5", um(5), um(2)), 2))


@dataclass(frozen=True)
class VgaSizing:
    """The bias, the rail, the NEG with its converter, and the two Gilbert cells in cascade."""

    bias: BiasSizing = BiasSizing()
    rail: RailSizing = RailSizing()
    generator: NegConverterSizing = NegConverterSizing()
    first: GilbertSizing = FIRST_CELL
    second: GilbertSizing = GilbertSizing()


CELL_NAMES = {"bias": "bias", "rail": "rail", "generator": "neg_converter", "first": "gilbert_1",
              "second": "gilbert_2"}


def instances() -> list[str]:
    """The top's instance lines; the cells' outputs in the middle are MIDP and MIDN."""
    return [
        "XBIAS VDD VSS VBIAS VCORE IREF bias",
        "XRAIL VDD VSS VCORE IREF VREG rail",
        "XGENERATOR VREG VSS VCTRL VBIAS VX VY VCN VCP neg_converter",
        "XCELL1 VDD VSS VREG VBIAS VCN VCP INP INN MIDP MIDN gilbert_1",
        "XCELL2 VDD VSS VREG VBIAS VCN VCP MIDP MIDN OUTP OUTN gilbert_2",
    ]


def children(sizing: VgaSizing = VgaSizing()) -> list[Subcircuit]:
    return [
        bias_subcircuit(sizing.bias, CELL_NAMES["bias"]),
        rail_subcircuit(sizing.rail, CELL_NAMES["rail"]),
        neg_converter_subcircuit(sizing.generator, CELL_NAMES["generator"]),
        gilbert_subcircuit(sizing.first, CELL_NAMES["first"]),
        gilbert_subcircuit(sizing.second, CELL_NAMES["second"]),
    ]


def vga_subcircuit(name: str = "dblin_vga") -> Subcircuit:
    """The top alone, its lines instances of the part cells."""
    subcircuit = Subcircuit(name, list(PORTS), title=f"{name}: dB-linear variable gain amplifier")
    for line in instances():
        subcircuit.add(line)
    return subcircuit


def vga_netlist(sizing: VgaSizing = VgaSizing(), name: str = "dblin_vga") -> str:
    """The top and every part cell in one file, the parts first."""
    parts = [child.text() for child in children(sizing)]
    return "\n".join([*parts, vga_subcircuit(name).text()])
