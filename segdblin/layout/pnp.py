"""Vertical PNP arrays"""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..devices import Pnp
from ..netlist import Subcircuit
from ..tech.sky130 import rule
from ..units import require
from ..views import Primitive
from .geometry import Cell
from .mosfet import cut_row
from .ring import Box, draw_tap_grid, draw_tap_ring, strip_width

PORTS = ["C", "B", "EA", "EB"]

# met2 tracks over each column of units, one a net, and the met3 buses that join them above the array
TRACK_WIDTH = 600
TRACK_SPACE = 500
BUS_WIDTH = 800
BUS_SPACE = 500
TRACK_ORDER = ("B", "EA", "EB")
BUS_ORDER = ("B", "EB", "EA")


@dataclass(frozen=True)
class UnitFrame:
    """Where the parts of one unit lie, the emitter's lower left corner at the origin."""

    emitter: Box
    base_inner: Box
    well: Box
    pitch: int

    @classmethod
    def of(cls, unit: Pnp) -> UnitFrame:
        emitter = Box(0, 0, unit.emitter_w.nm, unit.emitter_l.nm)
        base_inner = emitter.grown(base_gap())
        well = base_inner.grown(strip_width() + rule("nwell.enclose_ntap"))

        # Neighbouring wells share one collector strip between them, so they keep nwell.2a across it
        gap = max(rule("nwell.space_lv"), 2 * rule("nwell.space_ptap") + strip_width())
        return cls(emitter, base_inner, well, well.x1 - well.x0 + gap)

    @property
    def collector_offset(self) -> int:
        """How far the collector strip's inner edge lies outside the well."""
        return (self.pitch - (self.well.x1 - self.well.x0) - strip_width()) // 2 // 5 * 5


@dataclass(frozen=True)
class PnpArray(Primitive):
    """A square of PNP units in common-centroid order: one unit EA at the centre, ratio units EB round it.

    With dummies, a ring of dummy units (emitter on the base) surrounds them. Every unit has its own
    n-well base with a ring of n-taps, and the units share one grid of p-taps, the collector C.
    """

    unit: Pnp
    ratio: int
    dummies: bool = True

    def __post_init__(self):
        require("unit", self.unit, Pnp)
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, int):
            raise TypeError(f"ratio: expected a whole number, got {self.ratio!r}")
        side = math.isqrt(self.ratio + 1) if self.ratio >= 0 else 0
        if self.ratio < 0 or side * side != self.ratio + 1 or side % 2 == 0:
            raise ValueError(f"ratio: {self.ratio} units round one do not fill an odd square "
                             "(0, 8, 24, 48 and so on)")
        if not isinstance(self.dummies, bool):
            raise TypeError(f"dummies: expected True or False, got {self.dummies!r}")

    @property
    def core_side(self) -> int:
        return math.isqrt(self.ratio + 1)

    @property
    def side(self) -> int:
        return self.core_side + (2 if self.dummies else 0)

    def emitter_net(self, column: int, row: int) -> str:
        """EA at the centre, EB in the core, B for a dummy."""
        ring = 1 if self.dummies else 0
        core = (column - ring, row - ring)
        if not all(0 <= index < self.core_side for index in core):
            return "B"
        centre = self.core_side // 2
        return "EA" if core == (centre, centre) else "EB"

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return draw_pnp(name, self), pnp_subcircuit(name, self)


def draw_emitter(cell: Cell, emitter: Box, net: str):
    """The p+ emitter, contacted over its whole area in li and met1."""
    cell.add("diff", emitter.x0, emitter.y0, emitter.x1, emitter.y1, net)
    implant = emitter.grown(rule("implant.enclose_difftap"))
    cell.add("psdm", implant.x0, implant.y0, implant.x1, implant.y1)
    licon, mcon = rule("licon.size"), rule("mcon.size")
    margin = rule("licon.diff_enclosure_one_way")
    for x in cut_row(emitter.x0 + margin, emitter.x1 - margin, licon, rule("licon.space")):
        for y in cut_row(emitter.y0 + margin, emitter.y1 - margin, licon, rule("licon.space")):
            cell.add("licon", x, y, x + licon, y + licon, net)
    cell.add("li", emitter.x0, emitter.y0, emitter.x1, emitter.y1, net)
    margin = rule("met1.mcon_enclosure_one_way")
    for x in cut_row(emitter.x0 + margin, emitter.x1 - margin, mcon, rule("mcon.space")):
        for y in cut_row(emitter.y0 + margin, emitter.y1 - margin, mcon, rule("mcon.space")):
            cell.add("mcon", x, y, x + mcon, y + mcon, net)
    return cell.add("met1", emitter.x0, emitter.y0, emitter.x1, emitter.y1, net)


def base_gap() -> int:
    """From the emitter to the base ring, whose met1 keeps m1.3ab from the emitter's plate, wider than 3 um."""
    return max(rule("diff.space"), rule("met1.space_wide"))


def draw_unit(cell: Cell, frame: UnitFrame, dx: int, dy: int, emitter_net: str):
    """One unit: emitter, its n-tap base ring on B, the n-well and the PNP marker."""
    emitter = Box(frame.emitter.x0 + dx, frame.emitter.y0 + dy, frame.emitter.x1 + dx, frame.emitter.y1 + dy)
    draw_emitter(cell, emitter, emitter_net)
    base = draw_tap_ring(cell, emitter.grown(base_gap()), "n", "B")
    well = base.outer.grown(rule("nwell.enclose_ntap"))
    cell.add("nwell", well.x0, well.y0, well.x1, well.y1, "B")
    cell.add("pnp", well.x0, well.y0, well.x1, well.y1)
    return base


def track_x(frame: UnitFrame, net: str) -> int:
    """Left edge of a net's met2 track over a column, relative to the emitter."""
    used = len(TRACK_ORDER) * TRACK_WIDTH + (len(TRACK_ORDER) - 1) * TRACK_SPACE
    left = frame.emitter.x0 + (frame.emitter.x1 - frame.emitter.x0 - used) // 2 // 5 * 5
    return left + TRACK_ORDER.index(net) * (TRACK_WIDTH + TRACK_SPACE)


def via_column(cell: Cell, x0: int, x1: int, y0: int, y1: int, net: str, y_margin: int | None = None):
    """Via1 cuts between met1 and a met2 track over the overlap (x0, y0)-(x1, y1).

    y_margin is the met1's enclosure across a strip that runs on past the track, where the
    one-way enclosure lies along the strip.
    """
    size = rule("via.size")
    margin = max(rule("met1.via_enclosure_one_way"), rule("met2.via_enclosure_one_way"))
    y_margin = margin if y_margin is None else y_margin
    for x in cut_row(x0 + margin, x1 - margin, size, rule("via.space")):
        for y in cut_row(y0 + y_margin, y1 - y_margin, size, rule("via.space")):
            cell.add("via", x, y, x + size, y + size, net)


def draw_pnp(name: str, array: PnpArray) -> Cell:
    cell = Cell(name, list(PORTS))
    frame = UnitFrame.of(array.unit)
    pitch = frame.pitch
    side = array.side

    # units and their base rings
    bases = {}
    for column in range(side):
        for row in range(side):
            net = array.emitter_net(column, row)
            bases[column, row] = draw_unit(cell, frame, column * pitch, row * pitch, net)

    # collector grid between the wells, and round the outside
    offset = frame.collector_offset
    strip = strip_width()
    first = frame.well.x0 - offset - strip
    edges = [first + index * pitch for index in range(side + 1)]
    first_y = frame.well.y0 - offset - strip
    edges_y = [first_y + index * pitch for index in range(side + 1)]
    grid = draw_tap_grid(cell, edges, edges_y, "p", "C")

    # met2 tracks, one a net over each column, up to the buses
    bus_y0 = {}
    y = edges_y[-1] + strip + BUS_SPACE
    for net in BUS_ORDER:
        bus_y0[net] = y
        y += BUS_WIDTH + BUS_SPACE
    track_y0 = edges_y[0]
    for column in range(side):
        for net in TRACK_ORDER:
            x0 = column * pitch + track_x(frame, net)
            x1 = x0 + TRACK_WIDTH
            cell.add("met2", x0, track_y0, x1, bus_y0[net] + BUS_WIDTH, net)
            size = rule("via2.size")
            via_x = x0 + (TRACK_WIDTH - size) // 2 // 5 * 5
            via_y = bus_y0[net] + (BUS_WIDTH - size) // 2 // 5 * 5
            cell.add("via2", via_x, via_y, via_x + size, via_y + size, net)
            for row in range(side):
                base = bases[column, row]
                if net == array.emitter_net(column, row):
                    emitter_y0 = frame.emitter.y0 + row * pitch
                    via_column(cell, x0, x1, emitter_y0, emitter_y0 + frame.emitter.y1 - frame.emitter.y0, net)
                if net == "B":
                    for y0, y1 in ((base.outer.y0, base.inner.y0), (base.inner.y1, base.outer.y1)):
                        via_column(cell, x0, x1, y0, y1, net, rule("met1.via_enclosure"))

    # met3 buses
    bus_x0, bus_x1 = edges[0], edges[-1] + strip
    for net in BUS_ORDER:
        bus = cell.add("met3", bus_x0, bus_y0[net], bus_x1, bus_y0[net] + BUS_WIDTH, net)
        cell.label(net, bus)
    cell.label("C", grid[0])
    return cell.to_origin()


def pnp_subcircuit(name: str, array: PnpArray) -> Subcircuit:
    """One kit instance a unit, collector, base and emitter, in the order the units are drawn."""
    title = (f"{name}: PNP array, 1 and {array.ratio} units of {array.unit.device} in common centroid"
             f"{', with a ring of dummies' if array.dummies else ''}")
    subcircuit = Subcircuit(name, list(PORTS), title=title)
    index = 0
    for column in range(array.side):
        for row in range(array.side):
            subcircuit.add(array.unit.spice_line(f"Q_{index}", "C", "B", array.emitter_net(column, row)))
            index += 1
    return subcircuit
