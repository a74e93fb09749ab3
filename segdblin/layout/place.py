"""Placing primitives in a block"""

from __future__ import annotations

import math

from ..tech.sky130 import rule
from .geometry import Cell
from .route import TRUNK_WIDTH, Terminal, landing, route_trunks

GAP = 1000
RING_INSET = 1000


def trunk_terminals(child: Cell, nets: dict[str, str], dx: int, dy: int, upward: bool) -> list[Terminal]:
    """The end of every met3 trunk of a placed primitive that faces the tracks."""
    terminals = []
    for shape in child.on("met3"):
        if shape.net in nets:
            y = shape.y1 if upward else shape.y0
            terminals.append(Terminal(nets[shape.net], (shape.x0 + shape.x1) // 2 + dx, y + dy, "met3"))
    return terminals


def ring_terminal(child: Cell, nets: dict[str, str], dx: int, dy: int, upward: bool) -> Terminal:
    """A landing on the side of a primitive's guard ring that faces the tracks, near its right end."""
    strips = child.on("met1", "B")
    if not strips:
        raise ValueError(f"cell {child.name}: no ring metal on B")
    strip = max(strips, key=lambda r: r.y1) if upward else min(strips, key=lambda r: r.y0)
    y = (strip.y0 + strip.y1) // 2 // 5 * 5
    return Terminal(nets["B"], strip.x1 - RING_INSET + dx, y + dy)


def mosfet_terminals(cell: Cell, child: Cell, nets: dict[str, str], dx: int,
                     dy: int) -> tuple[list[Terminal], int]:
    """Route a placed device's ports to met3 trunks at its right as neg does.

    Returns the trunks' lower ends and the right edge of the last trunk.
    """
    terminals = []
    for port in ("D", "G", "S", "B"):
        pin = next(r for r in child.rects if r.layer == "met1_pin" and r.net == port)
        x, y = landing(pin)
        terminals.append(Terminal(nets[port], x + dx, y + dy))
    order = list(dict.fromkeys(nets[port] for port in ("D", "G", "S", "B")))
    trunks = route_trunks(cell, terminals, child.bbox()[2] + dx + GAP, order)
    ends = [Terminal(net, trunk.x0 + TRUNK_WIDTH // 2, trunk.y0, "met3") for net, trunk in trunks.items()]
    return ends, max(trunk.x1 for trunk in trunks.values())


def free_x(taken: list[int], start: int) -> int:
    """The first column centre from start rightward that clears every column centred in taken."""
    pitch = TRUNK_WIDTH + rule("met3.space")
    x = start
    for other in sorted(taken):
        if abs(x - other) < pitch:
            x = other + pitch
    return x


def mim_levels(child: Cell) -> tuple[int, int, int]:
    """Bottom of a top-plate column, bottom of its via3 and top of its met4 tab, clear of capm by capm.11."""
    column = max(r.y1 for r in child.on("capm")) + rule("capm.space_unrelated_met3")
    via = column + rule("met3.via3_enclosure_one_way")
    return column, via, via + rule("via3.size") + rule("met4.via3_enclosure")


def mim_terminals(cell: Cell, child: Cell, nets: dict[str, str], dx: int, dy: int,
                  taken: list[int]) -> list[Terminal]:
    """A column up from the bottom plate's top edge, and one from a via3 on a met4 tab above the top-plate bus."""
    plate = max(child.on("met3", "BOT"), key=lambda r: r.width * r.height)
    bus = max(child.on("met4", "TOP"), key=lambda r: r.width)
    centre = (plate.x0 + plate.x1) // 2 // 5 * 5 + dx
    bottom = free_x(taken, centre)
    top = free_x(taken + [bottom], bottom)
    if top + TRUNK_WIDTH > plate.x1 + dx:
        raise ValueError(f"cell {child.name}: no room for its columns between the others")

    # draw the tab and via3 on the top-plate bus
    column, via, tab = mim_levels(child)
    half = rule("via3.size") // 2
    tab_half = half + rule("met4.via3_enclosure")
    cell.add("met4", top - tab_half, bus.y0 + dy, top + tab_half, tab + dy, nets["TOP"])
    cell.add("via3", top - half, via + dy, top + half, via + 2 * half + dy, nets["TOP"])
    return [Terminal(nets["BOT"], bottom, plate.y1 + dy, "met3"), Terminal(nets["TOP"], top, column + dy, "met3")]


def check_wells(cell: Cell):
    """Refuse n-wells that touch on two nets, or that neither touch nor keep nwell.space (Magic's nwell.8)."""
    wells = cell.on("nwell")
    for index, first in enumerate(wells):
        for second in wells[index + 1:]:
            dx = max(second.x0 - first.x1, first.x0 - second.x1, 0)
            dy = max(second.y0 - first.y1, first.y0 - second.y1, 0)
            if dx == 0 and dy == 0:
                if first.net != second.net:
                    raise ValueError(f"n-wells of {first.net} and {second.net} touch")
            elif math.hypot(dx, dy) < rule("nwell.space"):
                raise ValueError(f"n-wells of {first.net} and {second.net} are {math.hypot(dx, dy) / 1000:.3f} um "
                                 f"apart, less than {rule('nwell.space') / 1000:g} um")
