"""Regulated generator rail"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import MimCap, Mosfet
from ..layout.geometry import Cell
from ..layout.mim import MimArray
from ..layout.mirror import Mirror
from ..layout.mosfet import Device
from ..layout.pair import DiffPair
from ..layout.place import Part, parts_subcircuit, two_row_layout
from ..netlist import Subcircuit
from ..units import Current, Voltage, um
from ..views import Primitive

PORTS = ["VDD", "VSS", "VCORE", "IREF", "VREG"]

# The corner probe's attempt a5 found the best V_bias on an ideal follower, the replica at the reference
# current with its gate and drain on a 1.2 V core. MR's drain is on VSS here, so VCORE is re-centred to give
# the same V_reg, to 0.2 mV on average and 1.1 mV at worst over the five corners at -40, 27 and 125 C and
# 3.3 V (doc/rail.rst).
FOLLOWER_CORE = Voltage(1.2)
CORE_VOLTAGE = Voltage(1.206)
REFERENCE_CURRENT = Current(1.5e-6)

MIMS = ("CL", "CC", "CG", "CN")
PAIRS = ("MA", "MB")
UPPER = ("MN", "MS", "MR", "MC", "MF", "MK", "MJ", "MD", "MV", "MW", "MP")
TRACKS = ["VSS", "VREG", "GP", "YA", "YB", "NB", "VCN", "VM", "TAIL", "REP", "CA", "CB", "VCP", "PB", "IREF",
          "VCORE", "VDD"]


# Sizes of attempt r6 of the rail's supply-rejection study and m4 of its mismatch study (doc/rail.rst). The replica is four copies of M3
# of the NEG (NegSizing.load) at four times the corner probe's 1.5 uA, so V_reg is the probe's rail.
@dataclass(frozen=True)
class RailSizing(Primitive):
    """A PMOS-pass regulator that holds VREG at VCORE plus the V_SG of a replica of M3.

    IREF takes the reference current in. An NMOS mirror copies it to the pair's tail, to the PMOS
    mirror's input and to the PMOS cascode bias, and the PMOS mirror feeds the replica, the two fold
    nodes CA and CB and the NMOS cascode bias from VDD. The NMOS pair compares the replica's source REP
    with VREG in a folded cascode, whose output GP drives the gate of the pass device. CC goes from VREG
    to YA, the source of the NMOS cascode on the output side, and CG holds GP to VDD, so that above the
    loop's crossover the pass gate follows the supply. CN holds the NMOS cascodes' gate VCN to VSS, because the
    wiring couples it to nets that follow VDD, and YA, which follows VCN, would carry that through CC into VREG.
    CL decouples VREG to VSS.
    """

    reference: Mirror = Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(4), 2), (1, 4, 1, 1))
    source: Mirror = Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(4), 2), (1, 4, 8, 8, 1))
    replica: Mosfet = Mosfet("pfet_g5v0d10v5", um(1.45), um(2), 8)
    pair: DiffPair = DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(2), 8))
    fold: Mosfet = Mosfet("pfet_g5v0d10v5", um(2), um(1), 4)
    cascode: Mosfet = Mosfet("nfet_g5v0d10v5", um(2), um(1), 2)
    load: DiffPair = DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(4), 4))
    fold_bias: Mosfet = Mosfet("pfet_g5v0d10v5", um(1), um(4), 1)
    cascode_bias: Mosfet = Mosfet("nfet_g5v0d10v5", um(2), um(2), 1)
    pass_device: Mosfet = Mosfet("pfet_g5v0d10v5", um(4), um(0.5), 4)
    miller: MimArray = MimArray(MimCap(um(20), um(20)), 2, 2)
    decoupling: MimArray = MimArray(MimCap(um(20), um(20)), 3, 2)
    gate: MimArray = MimArray(MimCap(um(20), um(20)), 1, 1)
    cascode_decoupling: MimArray = MimArray(MimCap(um(20), um(20)), 2, 1)

    def parts(self) -> list[Part]:
        return [
            Part("MN", self.reference, {"IN": "IREF", "OUT1": "TAIL", "OUT2": "PB", "OUT3": "VCP", "S": "VSS",
                                        "B": "VSS"}),
            Part("MS", self.source, {"IN": "PB", "OUT1": "REP", "OUT2": "CA", "OUT3": "CB", "OUT4": "VCN",
                                     "S": "VDD", "B": "VDD"}),
            Part("MR", Device(self.replica), {"D": "VSS", "G": "VCORE", "S": "REP", "B": "REP"}),
            Part("MA", self.pair, {"DA": "CA", "DB": "CB", "GA": "REP", "GB": "VREG", "S": "TAIL", "B": "VSS"}),
            Part("MC", Device(self.fold), {"D": "GP", "G": "VCP", "S": "CA", "B": "VDD"}),
            Part("MF", Device(self.fold), {"D": "NB", "G": "VCP", "S": "CB", "B": "VDD"}),
            Part("MK", Device(self.cascode), {"D": "GP", "G": "VCN", "S": "YA", "B": "VSS"}),
            Part("MJ", Device(self.cascode), {"D": "NB", "G": "VCN", "S": "YB", "B": "VSS"}),
            Part("MB", self.load, {"DA": "YA", "DB": "YB", "GA": "NB", "GB": "NB", "S": "VSS", "B": "VSS"}),
            Part("MD", Device(self.fold_bias), {"D": "VCP", "G": "VCP", "S": "VDD", "B": "VDD"}),
            Part("MV", Device(self.cascode_bias), {"D": "VCN", "G": "VCN", "S": "VM", "B": "VSS"}),
            Part("MW", Device(self.cascode_bias), {"D": "VM", "G": "VM", "S": "VSS", "B": "VSS"}),
            Part("MP", Device(self.pass_device), {"D": "VREG", "G": "GP", "S": "VDD", "B": "VDD"}),
            Part("CC", self.miller, {"TOP": "YA", "BOT": "VREG"}),
            Part("CL", self.decoupling, {"TOP": "VREG", "BOT": "VSS"}),
            Part("CG", self.gate, {"TOP": "GP", "BOT": "VDD"}),
            Part("CN", self.cascode_decoupling, {"TOP": "VCN", "BOT": "VSS"}),
        ]

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return rail_layout(self, name), rail_subcircuit(self, name)


def rail_subcircuit(sizing: RailSizing = RailSizing(), name: str = "rail", feedback: str = "VREG") -> Subcircuit:
    """The rail's netlist; a feedback net other than VREG opens the loop at the pair's gate and adds it as a port."""
    ports = list(PORTS) + ([] if feedback == "VREG" else [feedback])
    moved = {(part.prefix, "GB"): feedback for part in sizing.parts() if part.nets.get("GB") == "VREG"}
    return parts_subcircuit(name, ports, f"{name}: regulated generator rail", sizing.parts(), moved)


def rail_layout(sizing: RailSizing = RailSizing(), name: str = "rail") -> Cell:
    """The MiM arrays and both pairs in the lower row, the mirrors and the single devices in the upper row."""
    return two_row_layout(name, PORTS, sizing.parts(), MIMS, PAIRS, UPPER, TRACKS)
