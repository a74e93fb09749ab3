"""Stubs and tracks on met2, trunks and columns on met3"""

from __future__ import annotations

from dataclasses import dataclass

from ..tech.sky130 import rule
from .geometry import Cell, Rect

STUB_HEIGHT = 280
TRUNK_WIDTH = 330


@dataclass(frozen=True)
class Terminal:
    """Where a net leaves a device: a met1 landing with its via's centre, or the end of a met2 bus or a met3 trunk."""

    net: str
    x: int
    y: int
    layer: str = "met1"


def via1(cell: Cell, x: int, y: int, net: str):
    half = rule("via.size") // 2
    cell.add("via", x - half, y - half, x + half, y + half, net)


def via2(cell: Cell, x: int, y: int, net: str):
    half = rule("via2.size") // 2
    cell.add("via2", x - half, y - half, x + half, y + half, net)


def landing(shape: Rect) -> tuple[int, int]:
    """Centre of a via1 at the right end of a met1 bus or pad, with the one-way enclosure."""
    inset = rule("via.size") // 2 + rule("met1.via_enclosure_one_way")
    y = (shape.y0 + shape.y1) // 2 // 5 * 5
    if shape.height < rule("via.size") + 2 * rule("met1.via_enclosure"):
        raise ValueError(f"{shape.net}: met1 {shape.height} nm high is too thin for a via")
    x = shape.x1 - inset
    if shape.width < 2 * inset:
        x = (shape.x0 + shape.x1) // 2 // 5 * 5
    return x, y


def stretched(low: int, high: int, width: int, area: int) -> tuple[int, int]:
    """Widen low to high about its centre, on the 5 nm grid, until a wire of width holds area."""
    least = -(-area // width)
    if high - low < least:
        pad = (least - (high - low) + 9) // 10 * 5
        low, high = low - pad, high + pad
    return low, high


def route_trunks(cell: Cell, terminals: list[Terminal], x0: int, order: list[str],
                 matched: tuple[str, ...] = ()) -> dict[str, Rect]:
    """Run each terminal right on met2 to its net's met3 trunk, trunks left to right in order.

    The trunks of the matched nets all run over the span of the longest of them, so the stubs of
    other nets cross each of them alike.
    """
    pitch = TRUNK_WIDTH + rule("met3.space")
    trunk_x = {net: x0 + index * pitch for index, net in enumerate(order)}
    missing = {t.net for t in terminals} - set(order)
    if missing:
        raise ValueError(f"no trunk for {', '.join(sorted(missing))}")
    if set(matched) - set(order):
        raise ValueError(f"matched trunks {', '.join(sorted(set(matched) - set(order)))} are not in the order")

    ys = sorted(t.y for t in terminals)
    for lower, upper in zip(ys, ys[1:]):
        if upper - lower < STUB_HEIGHT + rule("met2.space"):
            clash = [t for t in terminals if t.y in (lower, upper)]
            raise ValueError(f"stubs too close: {clash}")

    via_half = rule("via.size") // 2
    via2_half = rule("via2.size") // 2
    trunks = {}
    for net in order:
        mine = [t for t in terminals if t.net == net]
        if not mine:
            raise ValueError(f"trunk {net} has no terminal")
        centre = trunk_x[net] + TRUNK_WIDTH // 2 // 5 * 5
        for terminal in mine:
            if terminal.layer == "met1":
                via1(cell, terminal.x, terminal.y, net)
            elif terminal.layer != "met2":
                raise ValueError(f"terminal {terminal}: neither on met1 nor on met2")
            left = terminal.x - via_half - rule("met2.via_enclosure_one_way")
            right = centre + via2_half + rule("met2.via2_enclosure_one_way")
            cell.add("met2", left, terminal.y - STUB_HEIGHT // 2, right, terminal.y + STUB_HEIGHT // 2, net)
            via2(cell, centre, terminal.y, net)
        reach = via2_half + rule("met3.via2_enclosure")
        spanned = [t for t in terminals if t.net in matched] if net in matched else mine
        low, high = stretched(min(t.y for t in spanned) - reach, max(t.y for t in spanned) + reach,
                              TRUNK_WIDTH, rule("met3.area"))
        trunks[net] = cell.add("met3", trunk_x[net], low, trunk_x[net] + TRUNK_WIDTH, high, net)
    return trunks


def route_tracks(cell: Cell, terminals: list[Terminal], y0: int, order: list[str]) -> dict[str, Rect]:
    """Run each terminal up or down on met3 to its net's met2 track, tracks from y0 upward in order.

    A met3 terminal is the end of a met3 shape, which its column continues. A met1 terminal gets a
    via1 and a via2 stacked on a met2 pad, which must stay clear of the tracks.
    """
    pitch = STUB_HEIGHT + rule("met2.space")
    track_y = {net: y0 + index * pitch for index, net in enumerate(order)}
    missing = {t.net for t in terminals} - set(order)
    if missing:
        raise ValueError(f"no track for {', '.join(sorted(missing))}")

    # run a column from every terminal to its track
    half = TRUNK_WIDTH // 2
    reach = rule("via2.size") // 2 + rule("met3.via2_enclosure")
    pad_half = rule("via2.size") // 2 + rule("met2.via2_enclosure_one_way")
    band_low = y0 - STUB_HEIGHT // 2 - rule("met2.space")
    band_high = y0 + (len(order) - 1) * pitch + STUB_HEIGHT // 2 + rule("met2.space")
    columns = []
    for terminal in terminals:
        track = track_y[terminal.net]
        if terminal.layer == "met1":
            if terminal.y - STUB_HEIGHT // 2 < band_high and terminal.y + STUB_HEIGHT // 2 > band_low:
                raise ValueError(f"terminal {terminal}: its met2 pad would touch the tracks")
            via1(cell, terminal.x, terminal.y, terminal.net)
            cell.add("met2", terminal.x - pad_half, terminal.y - STUB_HEIGHT // 2, terminal.x + pad_half,
                     terminal.y + STUB_HEIGHT // 2, terminal.net)
            via2(cell, terminal.x, terminal.y, terminal.net)
            low, high = min(terminal.y, track) - reach, max(terminal.y, track) + reach
        elif terminal.layer == "met3":
            low, high = min(terminal.y, track - reach), max(terminal.y, track + reach)
        else:
            raise ValueError(f"terminal {terminal}: neither on met1 nor on met3")
        columns.append(Rect("met3", terminal.x - half, low, terminal.x + half, high, terminal.net))
        via2(cell, terminal.x, track, terminal.net)

    # refuse columns of two nets that come too close
    space = rule("met3.space")
    for index, first in enumerate(columns):
        for second in columns[index + 1:]:
            if first.net == second.net:
                continue
            if (first.x0 < second.x1 + space and second.x0 < first.x1 + space
                    and first.y0 < second.y1 + space and second.y0 < first.y1 + space):
                where = first.centre[0] / 1000
                raise ValueError(f"columns of {first.net} and {second.net} clash near x = {where:g} um")
    cell.rects.extend(columns)

    # lay one track a net over the span of its columns
    end = rule("via2.size") // 2 + rule("met2.via2_enclosure_one_way")
    tracks = {}
    for net in order:
        xs = [t.x for t in terminals if t.net == net]
        if not xs:
            raise ValueError(f"track {net} has no terminal")
        left, right = stretched(min(xs) - end, max(xs) + end, STUB_HEIGHT, rule("met2.area"))
        y = track_y[net]
        tracks[net] = cell.add("met2", left, y - STUB_HEIGHT // 2, right, y + STUB_HEIGHT // 2, net)
    return tracks
