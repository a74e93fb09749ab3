"""MiM capacitor arrays"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import MimCap
from ..netlist import Subcircuit
from ..tech.sky130 import rule
from ..units import require, require_count
from ..views import Primitive
from .geometry import Cell
from .mosfet import cut_row

PORTS = ["TOP", "BOT"]

# The top-plate bus stays this far above the bottom plate, so that it adds no met4-over-met3 overlap
BUS_GAP = 1000


@dataclass(frozen=True)
class MimArray(Primitive):
    """columns by rows cap_mim_m3_1 units on one met3 bottom plate, top plates strapped in met4."""

    unit: MimCap
    columns: int
    rows: int

    def __post_init__(self):
        require("unit", self.unit, MimCap)
        require_count("columns", self.columns)
        require_count("rows", self.rows)

    @property
    def count(self) -> int:
        return self.columns * self.rows

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return draw_mim(name, self), mim_subcircuit(name, self)


def strap_half() -> int:
    return rule("via3.size") // 2 + rule("met4.via3_enclosure")


def draw_mim(name: str, array: MimArray) -> Cell:
    """Units in a grid at the capm spacing, each contacted by a via3 column down its middle.

    One met3 plate under the whole array is the bottom plate, with a band along its lower edge
    for the BOT label. A met4 strap over each via3 column runs up to a met4 bus above the plate.
    """
    cell = Cell(name, list(PORTS))
    width, length = array.unit.w.nm, array.unit.l.nm
    space = rule("capm.space")
    via = rule("via3.size")
    half = strap_half()

    # capm units and their via3 columns
    strap_x = []
    lowest_via = None
    for column in range(array.columns):
        x0 = column * (width + space)
        via_x0 = x0 + (width - via) // 2 // 5 * 5
        strap_x.append(via_x0 + via // 2)
        for row in range(array.rows):
            y0 = row * (length + space)
            cell.add("capm", x0, y0, x0 + width, y0 + length, "TOP")
            inset = rule("capm.via3_enclosure")
            rows = cut_row(y0 + inset, y0 + length - inset, via, rule("via3.space"))
            for via_y0 in rows:
                cell.add("via3", via_x0, via_y0, via_x0 + via, via_y0 + via, "TOP")
            lowest_via = rows[0] if lowest_via is None else min(lowest_via, rows[0])

    # bottom plate with its label band below the units
    enclosure = rule("met3.capm_enclosure")
    array_x1 = array.columns * width + (array.columns - 1) * space
    array_y1 = array.rows * length + (array.rows - 1) * space
    band = rule("met3.width")
    plate = cell.add("met3", -enclosure, -enclosure - band, array_x1 + enclosure, array_y1 + enclosure, "BOT")
    label_band = cell.add("met3", plate.x0, plate.y0, plate.x1, plate.y0 + band, "BOT")

    # met4 straps up to the top-plate bus
    bus_y0 = plate.y1 + BUS_GAP
    bus = cell.add("met4", plate.x0, bus_y0, plate.x1, bus_y0 + 2 * half, "TOP")
    strap_y0 = lowest_via - rule("met4.via3_enclosure")
    for x in strap_x:
        cell.add("met4", x - half, strap_y0, x + half, bus.y1, "TOP")

    cell.label("TOP", bus)
    cell.label("BOT", label_band)
    return cell.to_origin()


def mim_subcircuit(name: str, array: MimArray) -> Subcircuit:
    """One kit instance a unit, top plate first, in the order the units are drawn."""
    unit = array.unit
    title = f"{name}: MiM array, {array.columns} by {array.rows} units of {unit.w} by {unit.l}"
    subcircuit = Subcircuit(name, list(PORTS), title=title)
    for index in range(array.count):
        subcircuit.add(unit.spice_line(f"C_{index}", "TOP", "BOT"))
    return subcircuit
