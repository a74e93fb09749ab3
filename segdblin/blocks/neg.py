"""Negative exponential generator"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..layout.geometry import Cell
from ..layout.mosfet import draw_mosfet, finger_lines
from ..layout.route import Terminal, landing, route_trunks
from ..netlist import Subcircuit
from ..units import Voltage, um
from ..views import Primitive

PORTS = ["VREG", "VSS", "VCTRL", "VBIAS", "VX", "VY"]
GAP = 1000

# control window of attempt a5 of the corner probe, over which span and error are taken
WINDOW = (Voltage(1.38), Voltage(2.23))


# Sizes of attempt a5 of the corner probe (doc/neg_probe.rst)
@dataclass(frozen=True)
class NegSizing(Primitive):
    bias: Mosfet = Mosfet("nfet_g5v0d10v5", um(2), um(1.45), 1)
    control: Mosfet = Mosfet("nfet_g5v0d10v5", um(1.4), um(2), 2)
    load: Mosfet = Mosfet("pfet_g5v0d10v5", um(1.45), um(2), 2)

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return neg_layout(self, name), neg_subcircuit(self, name)


def neg_subcircuit(sizing: NegSizing = NegSizing(), name: str = "neg") -> Subcircuit:
    subcircuit = Subcircuit(name, list(PORTS), title=f"{name}: negative exponential generator")
    for line in finger_lines(sizing.bias, "M1", "VX", "VBIAS", "VSS", "VSS"):
        subcircuit.add(line)
    for line in finger_lines(sizing.control, "M2", "VY", "VCTRL", "VX", "VSS"):
        subcircuit.add(line)
    for line in finger_lines(sizing.load, "M3", "VY", "VY", "VREG", "VREG"):
        subcircuit.add(line)
    return subcircuit


def neg_layout(sizing: NegSizing = NegSizing(), name: str = "neg") -> Cell:
    """M1 at the bottom, M2 above it and M3 in its n-well on top, routed to trunks on the right."""
    cell = Cell(name, ports=list(PORTS))
    bias = draw_mosfet(sizing.bias, "M1").cell.to_origin()
    control = draw_mosfet(sizing.control, "M2").cell.to_origin()
    load = draw_mosfet(sizing.load, "M3").cell.to_origin()

    # stack the devices
    placed = []
    y = 0
    for prefix, device, nets in (
        ("M1", bias, {"D": "VX", "G": "VBIAS", "S": "VSS", "B": "VSS"}),
        ("M2", control, {"D": "VY", "G": "VCTRL", "S": "VX", "B": "VSS"}),
        ("M3", load, {"D": "VY", "G": "VY", "S": "VREG", "B": "VREG"}),
    ):
        cell.place(device, 0, y, nets, prefix)
        placed.append((device, nets, y))
        y += device.bbox()[3] + GAP

    # collect the landings of every terminal
    terminals = []
    for device, nets, offset in placed:
        for port in ("D", "G", "S", "B"):
            pin = next(r for r in device.rects if r.layer == "met1_pin" and r.net == port)
            x, y = landing(pin)
            terminals.append(Terminal(nets[port], x, y + offset))

    # route to trunks at the right
    right = max(device.bbox()[2] for device, _, _ in placed) + GAP
    trunks = route_trunks(cell, terminals, right, ["VSS", "VBIAS", "VX", "VCTRL", "VY", "VREG"])
    for port in PORTS:
        cell.label(port, trunks[port])
    return cell.to_origin()
