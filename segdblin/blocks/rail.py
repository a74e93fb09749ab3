"""Regulated generator rail"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import MimCap, Mosfet
from ..layout.mim import MimArray
from ..layout.mirror import Mirror
from ..layout.pair import DiffPair
from ..netlist import Subcircuit
from ..units import um
from ..views import Primitive

PORTS = ["VDD", "VSS", "VCORE", "IREF", "VREG"]


@dataclass(frozen=True)
class Part:
    """One primitive of the rail, its prefix, and the rail's net on each of its ports."""

    prefix: str
    primitive: Primitive
    nets: dict[str, str]


# Sizes of attempt m2 of the rail's mismatch study (doc/rail.rst). The replica is four copies of M3 of the
# NEG (NegSizing.load) at four times the corner probe's 1.5 uA, so V_reg is the probe's rail.
@dataclass(frozen=True)
class RailSizing(Primitive):
    """A PMOS-pass regulator that holds VREG at VCORE plus the V_SG of a replica of M3.

    IREF takes the reference current in; an NMOS mirror copies it twice to the amplifier's tail and
    once to a PMOS mirror, which feeds the replica from VDD at four times the reference. The NMOS pair compares the replica's
    source REP with VREG, and its PMOS mirror load drives the gate GP of the pass device. CC from GP
    to VREG splits the poles, and CL decouples VREG to VSS.
    """

    reference: Mirror = Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(4), 2), (1, 2, 1))
    source: Mirror = Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(4), 2), (1, 4))
    replica: Mosfet = Mosfet("pfet_g5v0d10v5", um(1.45), um(2), 8)
    pair: DiffPair = DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(2), 8))
    load: Mirror = Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(2), 2), (1, 1))
    pass_device: Mosfet = Mosfet("pfet_g5v0d10v5", um(4), um(0.5), 4)
    miller: MimArray = MimArray(MimCap(um(20), um(20)), 2, 2)
    decoupling: MimArray = MimArray(MimCap(um(20), um(20)), 3, 2)

    def parts(self) -> list[Part]:
        return [
            Part("MN", self.reference, {"IN": "IREF", "OUT1": "TAIL", "OUT2": "PB", "S": "VSS", "B": "VSS"}),
            Part("MS", self.source, {"IN": "PB", "OUT": "REP", "S": "VDD", "B": "VDD"}),
            Part("MR", self.replica, {"D": "VCORE", "G": "VCORE", "S": "REP", "B": "REP"}),
            Part("MA", self.pair, {"DA": "GP", "DB": "DB", "GA": "REP", "GB": "VREG", "S": "TAIL", "B": "VSS"}),
            Part("ML", self.load, {"IN": "DB", "OUT": "GP", "S": "VDD", "B": "VDD"}),
            Part("MP", self.pass_device, {"D": "VREG", "G": "GP", "S": "VDD", "B": "VDD"}),
            Part("CC", self.miller, {"TOP": "GP", "BOT": "VREG"}),
            Part("CL", self.decoupling, {"TOP": "VREG", "BOT": "VSS"}),
        ]

    def draw(self, name: str):
        from ..layout.rail import rail_layout

        return rail_layout(self, name), rail_subcircuit(self, name)


def rail_subcircuit(sizing: RailSizing = RailSizing(), name: str = "rail", feedback: str = "VREG") -> Subcircuit:
    """The rail's netlist; a feedback net other than VREG opens the loop at the pair's gate and adds it as a port."""
    ports = list(PORTS) + ([] if feedback == "VREG" else [feedback])
    subcircuit = Subcircuit(name, ports, title=f"{name}: regulated generator rail")
    for part in sizing.parts():
        _, child = part.primitive.draw(f"{name}_{part.prefix.lower()}")
        nets = {port: feedback if net == "VREG" and port == "GB" else net for port, net in part.nets.items()}
        for line in child.renamed(part.prefix, nets):
            subcircuit.add(line)
    return subcircuit
