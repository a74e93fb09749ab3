"""Poly resistor strings"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import PolyRes
from ..netlist import Subcircuit
from ..tech.sky130 import rule
from ..units import require, require_count
from ..views import Primitive
from .geometry import Cell
from .mosfet import cut_row
from .ring import Box, draw_tap_ring

BODY = "B"


def segment_gap() -> int:
    return max(rule("res.space"), rule("li.space"), rule("met1.space"))


@dataclass(frozen=True)
class ResString(Primitive):
    """segments res_high_po units in series, with dummies at both ends, in a p-tap ring on B."""

    unit: PolyRes
    segments: int
    dummies: int = 1

    def __post_init__(self):
        require("unit", self.unit, PolyRes)
        require_count("segments", self.segments)
        require_count("dummies", self.dummies)

    @property
    def ports(self) -> list[str]:
        return [f"T{index}" for index in range(self.segments + 1)] + [BODY]

    @property
    def pitch(self) -> int:
        return self.unit.w.nm + segment_gap()

    @property
    def columns(self) -> int:
        return self.segments + 2 * self.dummies

    def head_nets(self, column: int) -> tuple[str, str]:
        """Nets of a column's lower and upper heads; even segments run upward from T0."""
        index = column - self.dummies
        if not 0 <= index < self.segments:
            return BODY, BODY
        first, second = f"T{index}", f"T{index + 1}"
        return (first, second) if index % 2 == 0 else (second, first)

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return draw_string(name, self), string_subcircuit(name, self)


def draw_head(cell: Cell, x0: int, x1: int, y0: int, y1: int, net: str):
    """Licon slots, li and mcons over one head; the head's met1 is drawn with its terminal."""
    border = rule("res.slot_border")
    slot = rule("res.slot_length")
    slot_y0 = y0 + (y1 - y0 - slot) // 2 // 5 * 5
    for x in cut_row(x0 + border, x1 - border, rule("res.slot_width"), rule("res.slot_space")):
        cell.add("licon", x, slot_y0, x + rule("res.slot_width"), slot_y0 + slot, net)
    cell.add("li", x0, y0, x1, y1, net)

    size = rule("mcon.size")
    margin = rule("met1.mcon_enclosure_one_way")
    for x in cut_row(x0 + margin, x1 - margin, size, rule("mcon.space")):
        for y in cut_row(y0 + margin, y1 - margin, size, rule("mcon.space")):
            cell.add("mcon", x, y, x + size, y + size, net)


def draw_string(name: str, string: ResString) -> Cell:
    """Vertical segments side by side, joined in met1 at alternate ends, in one RPM, PSDM and NPC.

    The poly_res marker of each segment is exactly the model's l, so the heads start at the
    marker's ends and reach res.head beyond it. Each head's met1 spans every head of its net,
    which makes the joints, and the dummies' heads run out in met1 to the ring.
    """
    cell = Cell(name, string.ports)
    width, length = string.unit.w.nm, string.unit.l.nm
    head = rule("res.head")
    ends = ((-head, 0), (length, length + head))

    # segment bodies and heads
    heads: dict[str, list[Box]] = {}
    for column in range(string.columns):
        x0 = column * string.pitch
        cell.add("poly", x0, -head, x0 + width, length + head)
        cell.add("poly_res", x0, 0, x0 + width, length)
        for (y0, y1), net in zip(ends, string.head_nets(column)):
            draw_head(cell, x0, x0 + width, y0, y1, net)
            heads.setdefault(net, []).append(Box(x0, y0, x0 + width, y1))

    # resistor implants
    poly = Box(*cell.bbox(("poly",)))
    rpm = poly.grown(rule("rpm.enclose_res_poly"))
    rpm = Box(rpm.x0, rpm.y0, max(rpm.x1, rpm.x0 + rule("rpm.width")), max(rpm.y1, rpm.y0 + rule("rpm.width")))
    cell.add("rpm", rpm.x0, rpm.y0, rpm.x1, rpm.y1)
    npc = poly.grown(rule("npc.enclose_res_poly"))
    cell.add("npc", npc.x0, npc.y0, npc.x1, npc.y1)

    # p-tap ring on the body
    # The resistor's PSDM fills the ring's opening, because on its own it would stand closer than
    # psdm.1 to the ring's implant.
    ring = draw_tap_ring(cell, poly.grown(rule("res.space_diff")), "p", BODY)
    cell.add("psdm", ring.inner.x0, ring.inner.y0, ring.inner.x1, ring.inner.y1, BODY)

    # terminal met1, joints included
    metal = {}
    for net, boxes in heads.items():
        if net != BODY:
            metal[net] = cell.add("met1", min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                                  max(b.x1 for b in boxes), max(b.y1 for b in boxes), net)

    # dummy heads out to the ring
    left_x1 = string.dummies * string.pitch - segment_gap()
    right_x0 = (string.dummies + string.segments) * string.pitch
    for y0, y1 in ends:
        cell.add("met1", ring.outer.x0, y0, left_x1, y1, BODY)
        cell.add("met1", right_x0, y0, ring.outer.x1, y1, BODY)

    # port labels
    for port in string.ports[:-1]:
        cell.label(port, metal[port])
    cell.label(BODY, min(ring.metal, key=lambda r: r.y0))
    return cell.to_origin()


def string_subcircuit(name: str, string: ResString) -> Subcircuit:
    """One kit instance a segment in drawing order, the dummies wholly on B."""
    unit = string.unit
    title = f"{name}: res_high_po string, {string.segments} segments of {unit.w} by {unit.l}"
    subcircuit = Subcircuit(name, string.ports, title=title)
    dummy = 0
    for column in range(string.columns):
        index = column - string.dummies
        if 0 <= index < string.segments:
            subcircuit.add(unit.spice_line(f"R_{index}", f"T{index}", f"T{index + 1}", BODY))
        else:
            subcircuit.add(unit.spice_line(f"RD_{dummy}", BODY, BODY, BODY))
            dummy += 1
    return subcircuit
