"""Placing primitives in a block"""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

from ..netlist import Subcircuit
from ..tech.sky130 import rule
from ..views import Primitive
from .geometry import Cell
from .mim import MimArray
from .mosfet import Device
from .route import STUB_HEIGHT, TRUNK_WIDTH, Terminal, landing, route_tracks, route_trunks

GAP = 1000
RING_INSET = 1000
CHANNEL_GAP = 500

# Each bottom plate keeps 1.34 um from the other array's capm (capm.11), and so more than capm.2b from its plate
MIM_GAP = 2000


@dataclass(frozen=True)
class Part:
    """One primitive of a block, its prefix, and the block's net on each of its ports."""

    prefix: str
    primitive: Primitive
    nets: dict[str, str]


def parts_subcircuit(name: str, ports: Sequence[str], title: str, parts: Sequence[Part],
                     moved: dict[tuple[str, str], str] | None = None) -> Subcircuit:
    """A block's netlist: each part's own netlist with its ports on the block's nets and its inner nets under its prefix.

    moved takes a part's prefix and port to another net than the part's own, to open a loop at that port.
    """
    subcircuit = Subcircuit(name, list(ports), title=title)
    moved = moved or {}
    for part in parts:
        _, child = part.primitive.draw(f"{name}_{part.prefix.lower()}")
        nets = {port: moved.get((part.prefix, port), net) for port, net in part.nets.items()}
        for line in child.renamed(part.prefix, nets):
            subcircuit.add(line)
    return subcircuit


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
    """Refuse n-wells that touch on two nets, or that neither touch nor keep nwell.space (Magic's nwell.8).

    Wells that touch merge into one, so two that are joined through a third are not refused.
    """
    wells = cell.on("nwell")
    pairs = []
    for index, first in enumerate(wells):
        for other, second in enumerate(wells[index + 1:], index + 1):
            dx = max(second.x0 - first.x1, first.x0 - second.x1, 0)
            dy = max(second.y0 - first.y1, first.y0 - second.y1, 0)
            pairs.append((index, other, math.hypot(dx, dy)))

    # merge the wells that touch
    merged = list(range(len(wells)))

    def root(index: int) -> int:
        while merged[index] != index:
            index = merged[index]
        return index

    for index, other, gap in pairs:
        if gap == 0:
            if wells[index].net != wells[other].net:
                raise ValueError(f"n-wells of {wells[index].net} and {wells[other].net} touch")
            merged[root(other)] = root(index)

    # check the space between the merged wells
    for index, other, gap in pairs:
        if gap and root(index) != root(other) and gap < rule("nwell.space"):
            raise ValueError(f"n-wells of {wells[index].net} and {wells[other].net} are {gap / 1000:.3f} um "
                             f"apart, less than {rule('nwell.space') / 1000:g} um")


def check_rows(parts: dict[str, Part], mims: Sequence[str], pairs: Sequence[str], upper: Sequence[str]):
    """Refuse rows that leave a part out, place one twice, name one that isn't there or hold one of the wrong kind."""
    placed = [*mims, *pairs, *upper]
    twice = sorted({prefix for prefix in placed if placed.count(prefix) > 1})
    if twice:
        raise ValueError(f"rows: {', '.join(twice)} placed more than once")
    unknown = sorted(set(placed) - set(parts))
    if unknown:
        raise ValueError(f"rows: no part {', '.join(unknown)}")
    left_out = sorted(set(parts) - set(placed))
    if left_out:
        raise ValueError(f"rows: {', '.join(left_out)} placed in neither row")

    # check each part against its row
    for prefix in mims:
        if not isinstance(parts[prefix].primitive, MimArray):
            raise ValueError(f"{prefix}: a {type(parts[prefix].primitive).__name__} among the MiM arrays")
    for prefix in [*pairs, *upper]:
        if isinstance(parts[prefix].primitive, MimArray):
            raise ValueError(f"{prefix}: a MimArray belongs with the MiM arrays")
    for prefix in pairs:
        if isinstance(parts[prefix].primitive, Device):
            raise ValueError(f"{prefix}: a single Device is routed to trunks that end below it, so it belongs "
                             f"in the upper row")


def check_tracks(parts: dict[str, Part], ports: Sequence[str], tracks: Sequence[str]):
    """Refuse tracks that leave out a net of the parts or a port."""
    owners: dict[str, list[str]] = {}
    for prefix, part in parts.items():
        for net in dict.fromkeys(part.nets.values()):
            owners.setdefault(net, []).append(prefix)
    missing = [f"{net} ({', '.join(prefixes)})" for net, prefixes in owners.items() if net not in tracks]
    missing += [f"port {port}" for port in ports if port not in tracks]
    if missing:
        raise ValueError(f"tracks: no track for {', '.join(missing)}")


def two_row_layout(name: str, ports: Sequence[str], parts: Sequence[Part], mims: Sequence[str],
                   pairs: Sequence[str], upper: Sequence[str], tracks: Sequence[str], mim_gap: int = MIM_GAP,
                   channel_gap: int = CHANNEL_GAP) -> Cell:
    """A block in two rows joined on met2 tracks between them, one track a net, upward in the order of tracks.

    The lower row holds the MiM arrays in mims from x = 0, mim_gap apart, then the parts in pairs
    level with the arrays' tops, or with each other's where there is no array. The upper row holds
    the parts in upper: mirrors, pairs, triode stacks and single devices. Each row lists the parts'
    prefixes from left to right, and every part is its own primitive's cell. The trunks of the
    mirrors, pairs and stacks, the trunks that each single device is routed to, a landing on each
    guard ring and the two plates of each MiM array run in met3 columns to the tracks, where the
    ports are labelled.

    Only the MiM columns are kept clear of the others. A column of the lower row can fall on one of
    the upper row, which route_tracks refuses, naming the two nets; another order of a row clears it.
    """
    cell = Cell(name, ports=list(ports))
    parts = {part.prefix: part for part in parts}
    check_rows(parts, mims, pairs, upper)
    check_tracks(parts, ports, tracks)
    drawn = {prefix: part.primitive.draw(f"{name}_{prefix.lower()}")[0] for prefix, part in parts.items()}
    terminals: list[Terminal] = []

    # place the MiM arrays, then the pairs level with their tops
    origin = {}
    x = 0
    for prefix in mims:
        origin[prefix] = (x, 0)
        cell.place(drawn[prefix], x, 0, parts[prefix].nets, prefix)
        x += drawn[prefix].bbox()[2] + mim_gap
    top = max((drawn[prefix].bbox()[3] for prefix in mims or pairs), default=0)
    dx = x - mim_gap + GAP if mims else 0
    for prefix in pairs:
        pair = drawn[prefix]
        dy = top - pair.bbox()[3]
        cell.place(pair, dx, dy, parts[prefix].nets, prefix)
        terminals += trunk_terminals(pair, parts[prefix].nets, dx, dy, upward=True)
        terminals.append(ring_terminal(pair, parts[prefix].nets, dx, dy, upward=True))
        dx += pair.bbox()[2] + GAP

    # lay the tracks above the top plates' tabs
    tabs = max((mim_levels(drawn[prefix])[2] for prefix in mims), default=top)
    y0 = max(top, tabs) + channel_gap + STUB_HEIGHT // 2
    upper_y = y0 + (len(tracks) - 1) * (STUB_HEIGHT + rule("met2.space")) + STUB_HEIGHT // 2 + channel_gap

    # place the upper row above the tracks
    x = 0
    for prefix in upper:
        child, part = drawn[prefix], parts[prefix]
        cell.place(child, x, upper_y, part.nets, prefix)
        if isinstance(part.primitive, Device):
            ends, x = mosfet_terminals(cell, child, part.nets, x, upper_y)
            terminals += ends
        else:
            terminals += trunk_terminals(child, part.nets, x, upper_y, upward=False)
            terminals.append(ring_terminal(child, part.nets, x, upper_y, upward=False))
            x += child.bbox()[2]
        x += GAP

    # pick MiM columns clear of every other column
    taken = [terminal.x for terminal in terminals]
    for prefix in mims:
        found = mim_terminals(cell, drawn[prefix], parts[prefix].nets, *origin[prefix], taken)
        taken += [terminal.x for terminal in found]
        terminals += found

    # route to the tracks, label the ports and check the wells
    routed = route_tracks(cell, terminals, y0, tracks)
    for port in ports:
        cell.label(port, routed[port])
    check_wells(cell)
    return cell.to_origin()
