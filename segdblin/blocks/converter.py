"""V_yx to V_cp and V_cn converter"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..layout.mosfet import finger_lines
from ..layout.pair import DiffPair, Side, matched_lines
from ..netlist import Subcircuit
from ..units import um

PORTS = ["VREG", "VSS", "VX", "VY", "VCN", "VCP"]

# the two pairs, each keyed by the digit of its devices' names
SOURCE_SIDES = {"4": Side("VCN", "VX", "VREG"), "5": Side("VCP", "VY", "VREG")}
DIODE_SIDES = {"6": Side("VCN", "VCN", "VSS"), "7": Side("VCP", "VCP", "VSS")}


# Sizes of attempt c6 of the converter's mismatch study (doc/converter.rst), at the W/L of the corner probe's a5
@dataclass(frozen=True)
class ConverterSizing:
    """M4 and M5 on the rail take V_x and V_y on their gates and feed the diodes M6 (V_cn) and M7 (V_cp)."""

    source_x: Mosfet = Mosfet("pfet_g5v0d10v5", um(0.875), um(20), 4)
    source_y: Mosfet = Mosfet("pfet_g5v0d10v5", um(0.875), um(20), 4)
    diode_n: Mosfet = Mosfet("nfet_g5v0d10v5", um(1.5), um(12), 4)
    diode_p: Mosfet = Mosfet("nfet_g5v0d10v5", um(1.5), um(12), 4)

    def pairs(self) -> list[tuple[Mosfet, Mosfet, dict[str, Side], str]]:
        """Each pair's two devices, its sides and its body net, M4 and M5 first."""
        return [(self.source_x, self.source_y, SOURCE_SIDES, "VREG"),
                (self.diode_n, self.diode_p, DIODE_SIDES, "VSS")]


def drawn_as_pair(first: Mosfet, second: Mosfet) -> bool:
    """Whether two devices are equal and can share the rows of one common-centroid pair."""
    return first == second and first.fingers % 4 == 0


def pair_rows(device: Mosfet, sides: dict[str, Side]) -> list[list[str | None]]:
    """The rows of DiffPair, with its sides A and B named by the keys of sides."""
    first, second = sides
    names = {"A": first, "B": second, None: None}
    return [[names[key] for key in order] for order in DiffPair(device).rows]


def converter_subcircuit(sizing: ConverterSizing = ConverterSizing(), name: str = "converter") -> Subcircuit:
    """The four devices, each pair in the rows that the cell neg_converter draws, dummies included.

    A pair of unequal devices, or of a finger count that is no multiple of 4, as in the early attempts of
    the corner probe, has no drawing, and gets one line a finger for each device instead.
    """
    subcircuit = Subcircuit(name, list(PORTS), title=f"{name}: V_yx to V_cp and V_cn converter")
    for first, second, sides, body in sizing.pairs():
        if drawn_as_pair(first, second):
            dummy = "DUM" + "".join(sides)
            lines = matched_lines(first, pair_rows(first, sides), sides, body, dummy)
        else:
            lines = [line for device, (key, side) in zip((first, second), sides.items())
                     for line in finger_lines(device, f"M{key}", side.drain, side.gate, side.source, body)]
        for line in lines:
            subcircuit.add(line)
    return subcircuit
