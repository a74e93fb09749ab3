"""Pseudo-folded Gilbert cell with its common-mode feedback"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import MimCap, Mosfet
from ..layout.mim import MimArray
from ..layout.mosfet import Device
from ..layout.pair import DiffPair, Quad
from ..layout.place import Part, parts_subcircuit
from ..layout.stack import TriodeStack
from ..netlist import Subcircuit
from ..units import um

PORTS = ["VDD", "VSS", "VREG", "VBIAS", "VCN", "VCP", "INP", "INN", "OUTP", "OUTN"]

# the load pair's prefix, whose gates the loop bench moves onto a net of its own
LOAD_PREFIX = "ML"


# Sizes of cell 2 in attempt g4 of the cells' sizing (doc/gilbert.rst)
@dataclass(frozen=True)
class GilbertSizing:
    """Two NMOS pairs cross-coupled onto one pair of PMOS loads, each pair on its own tail.

    Tail A (gate V_cn) feeds pair A, the quad's 1A and 1B, and tail B (gate V_cp) pair B, 2A and 2B, so the
    differential gain is (g_mA - g_mB) times the load. The loads are current sources whose common gate GL is
    driven by the error amplifier, and the differential load is the triode stack RL between the outputs. Two
    high-value stacks RS sense the output common mode on CMS, and the amplifier compares it with VREG. The
    amplifier's pair is long and starved, about 1 uS, so that the MiM array CG from GL to VDD is the loop's
    dominant pole while the outputs' common-mode pole sits near 2 MHz (R20). Every stack is a pfet with its
    gate on VSS and its body on VREG, so no stack sits in a well on VDD (R10).
    """

    quad: Quad = Quad(Mosfet("nfet_g5v0d10v5", um(0.6), um(0.5), 10))
    tail: Mosfet = Mosfet("nfet_g5v0d10v5", um(1.5), um(3), 32)
    load: Mosfet = Mosfet("pfet_g5v0d10v5", um(5), um(0.5), 4)
    resistor: TriodeStack = TriodeStack(Mosfet("pfet_g5v0d10v5", um(16), um(2)), 2)
    sense: TriodeStack = TriodeStack(Mosfet("pfet_g5v0d10v5", um(0.42), um(4)), 2)
    amplifier: Mosfet = Mosfet("nfet_g5v0d10v5", um(0.42), um(20), 1)
    amplifier_tail: Mosfet = Mosfet("nfet_g5v0d10v5", um(1), um(6), 1)
    amplifier_load: Mosfet = Mosfet("pfet_g5v0d10v5", um(1), um(4), 1)
    gate_cap: MimArray = MimArray(MimCap(um(20), um(20)), 5, 1)

    def parts(self) -> list[Part]:
        return [
            Part("MQ", self.quad, {"D1": "OUTN", "D2": "OUTP", "G1": "INP", "G2": "INN", "S1": "SA", "S2": "SB",
                                   "B": "VSS"}),
            Part("MT", DiffPair(self.tail), {"DA": "SA", "DB": "SB", "GA": "VCN", "GB": "VCP", "S": "VSS",
                                             "B": "VSS"}),
            Part(LOAD_PREFIX, DiffPair(self.load), {"DA": "OUTP", "DB": "OUTN", "GA": "GL", "GB": "GL",
                                                    "S": "VDD", "B": "VDD"}),
            Part("RL", self.resistor, {"R1": "OUTP", "R2": "OUTN", "G": "VSS", "B": "VREG"}),
            Part("RP", self.sense, {"R1": "OUTP", "R2": "CMS", "G": "VSS", "B": "VREG"}),
            Part("RN", self.sense, {"R1": "OUTN", "R2": "CMS", "G": "VSS", "B": "VREG"}),
            Part("ME", Device(self.amplifier), {"D": "EA", "G": "CMS", "S": "ET", "B": "VSS"}),
            Part("MF", Device(self.amplifier), {"D": "GL", "G": "VREG", "S": "ET", "B": "VSS"}),
            Part("MS", Device(self.amplifier_tail), {"D": "ET", "G": "VBIAS", "S": "VSS", "B": "VSS"}),
            Part("MD", Device(self.amplifier_load), {"D": "EA", "G": "EA", "S": "VDD", "B": "VDD"}),
            Part("MM", Device(self.amplifier_load), {"D": "GL", "G": "EA", "S": "VDD", "B": "VDD"}),
            Part("CG", self.gate_cap, {"TOP": "GL", "BOT": "VDD"}),
        ]


def gilbert_subcircuit(sizing: GilbertSizing = GilbertSizing(), name: str = "gilbert",
                       load_gate: str = "GL") -> Subcircuit:
    """The cell's netlist; a load gate other than GL opens the loop there and adds it as a port.

    With the loop open, the amplifier and CG stay on GL and only the loads' gates move.
    """
    ports = list(PORTS) + ([] if load_gate == "GL" else ["GL", load_gate])
    moved = {(LOAD_PREFIX, port): load_gate for port in ("GA", "GB")}
    return parts_subcircuit(name, ports, f"{name}: pseudo-folded Gilbert cell with common-mode feedback",
                            sizing.parts(), moved)
