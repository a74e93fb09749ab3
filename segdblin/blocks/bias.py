"""Constant-gm bias with its temperature branch"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..layout.geometry import Cell
from ..layout.mirror import Mirror
from ..layout.mosfet import Device
from ..layout.place import Part, parts_subcircuit, two_row_layout
from ..layout.stack import TriodeStack
from ..netlist import Subcircuit
from ..units import um
from ..views import Primitive

PORTS = ["VDD", "VSS", "VBIAS", "VCORE", "IREF"]

PAIRS = ("MN", "RS", "RC")
UPPER = ("MP", "MM", "MC", "MR", "MQ", "MB", "MU", "MK")
TRACKS = ["VSS", "RS", "CS", "NG", "SU", "PG", "VBIAS", "MRS", "VCORE", "IREF", "VDD"]


# Sizes of attempt b3 of the bias landing study (doc/bias.rst)
@dataclass(frozen=True)
class BiasSizing(Primitive):
    """A beta multiplier whose resistor is a triode stack, with the core voltage, V_bias and IREF drawn from it.

    MN's diode and MM (four times its size, source on RS) form the core, with the triode stack RS from RS to VSS as
    its resistor. The core runs near moderate inversion, so its current falls less with temperature than the
    mobility does. The PMOS mirror MP closes the loop and feeds the core voltage branch, the node MRS and the
    reference current out of IREF. The core voltage is the V_GS of the diode MC over the triode stack RC, whose
    drop rises with temperature as MC's V_GS falls, so VCORE is nearly flat. MR, a PMOS with its gate on VCORE,
    holds MRS at VCORE plus its V_SG, as the rail's replica holds V_reg, and MRS drives the gates of both stacks.
    MQ, a PMOS with its gate on VSS and its source on MRS, feeds the diode MB, a replica of M1 of the NEG at a
    quarter of its width over length, whose gate is V_bias. MQ's current follows the PMOS, so V_bias rises where
    the PMOS is strong against the NMOS. MU pulls SU up unless MN's second output holds it low, and SU turns MK on
    to draw current out of PG while the core carries none.
    """

    source: Mirror = Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(8), 2), (2, 2, 6, 4, 2))
    sink: Mirror = Mirror(Mosfet("nfet_g5v0d10v5", um(5), um(1), 2), (1, 4))
    wide: Mosfet = Mosfet("nfet_g5v0d10v5", um(5), um(1), 8)
    resistor: TriodeStack = TriodeStack(Mosfet("nfet_g5v0d10v5", um(1.5), um(4)), 2)
    core: Mosfet = Mosfet("nfet_g5v0d10v5", um(8), um(2), 1)
    core_resistor: TriodeStack = TriodeStack(Mosfet("nfet_g5v0d10v5", um(1.5), um(4)), 2)
    replica: Mosfet = Mosfet("pfet_g5v0d10v5", um(1.45), um(2), 2)
    branch: Mosfet = Mosfet("pfet_g5v0d10v5", um(0.42), um(4), 1)
    diode: Mosfet = Mosfet("nfet_g5v0d10v5", um(1), um(2.9), 1)
    pull_up: Mosfet = Mosfet("pfet_g5v0d10v5", um(0.42), um(15), 1)
    kick: Mosfet = Mosfet("nfet_g5v0d10v5", um(1), um(1), 1)

    def parts(self) -> list[Part]:
        return [
            Part("MP", self.source, {"IN": "PG", "OUT1": "NG", "OUT2": "VCORE", "OUT3": "MRS", "OUT4": "IREF",
                                     "S": "VDD", "B": "VDD"}),
            Part("MN", self.sink, {"IN": "NG", "OUT": "SU", "S": "VSS", "B": "VSS"}),
            Part("MM", Device(self.wide), {"D": "PG", "G": "NG", "S": "RS", "B": "VSS"}),
            Part("RS", self.resistor, {"R1": "RS", "R2": "VSS", "G": "MRS", "B": "VSS"}),
            Part("MC", Device(self.core), {"D": "VCORE", "G": "VCORE", "S": "CS", "B": "VSS"}),
            Part("RC", self.core_resistor, {"R1": "CS", "R2": "VSS", "G": "MRS", "B": "VSS"}),
            Part("MR", Device(self.replica), {"D": "VSS", "G": "VCORE", "S": "MRS", "B": "MRS"}),
            Part("MQ", Device(self.branch), {"D": "VBIAS", "G": "VSS", "S": "MRS", "B": "MRS"}),
            Part("MB", Device(self.diode), {"D": "VBIAS", "G": "VBIAS", "S": "VSS", "B": "VSS"}),
            Part("MU", Device(self.pull_up), {"D": "SU", "G": "VSS", "S": "VDD", "B": "VDD"}),
            Part("MK", Device(self.kick), {"D": "PG", "G": "SU", "S": "VSS", "B": "VSS"}),
        ]

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return bias_layout(self, name), bias_subcircuit(self, name)


def bias_subcircuit(sizing: BiasSizing = BiasSizing(), name: str = "bias") -> Subcircuit:
    return parts_subcircuit(name, PORTS, f"{name}: constant-gm bias with its temperature branch", sizing.parts())


def bias_layout(sizing: BiasSizing = BiasSizing(), name: str = "bias") -> Cell:
    """The NMOS mirror and the stacks in the lower row, the rest in the upper row, on met2 tracks between."""
    return two_row_layout(name, PORTS, sizing.parts(), (), PAIRS, UPPER, TRACKS)
