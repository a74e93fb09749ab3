"""Guard rings"""

from __future__ import annotations

from dataclasses import dataclass

from ..tech.sky130 import rule
from .geometry import Cell, Rect
from .mosfet import cut_row


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def grown(self, margin: int) -> Box:
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


@dataclass(frozen=True)
class RingDrawn:
    """The tap loop's inner and outer edges, and its metal for labels."""

    inner: Box
    outer: Box
    metal: tuple[Rect, ...]


def strip_width() -> int:
    return rule("licon.size") + 2 * rule("met1.mcon_enclosure_one_way")


def _frame(cell: Cell, layer_name: str, outer: Box, width: int, net: str | None = None) -> list[Rect]:
    """Four rectangles forming a closed frame of the given width inside outer."""
    return [
        cell.add(layer_name, outer.x0, outer.y0, outer.x1, outer.y0 + width, net),
        cell.add(layer_name, outer.x0, outer.y1 - width, outer.x1, outer.y1, net),
        cell.add(layer_name, outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width, net),
        cell.add(layer_name, outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width, net),
    ]


def draw_tap_ring(cell: Cell, inner: Box, tap_type: str, net: str) -> RingDrawn:
    """A closed loop of tap, contacted in li and strapped in met1, whose inner edge is inner.

    tap_type is "p" for a p-tap ring (psdm) and "n" for an n-tap ring (nsdm); the n-well
    that an n-tap needs is the caller's.
    """
    if tap_type not in ("n", "p"):
        raise ValueError(f"tap_type: '{tap_type}' is neither n nor p")
    width = strip_width()
    contact = rule("licon.size")
    side_margin = rule("met1.mcon_enclosure_one_way")
    outer = inner.grown(width)
    if min(inner.x1 - inner.x0, inner.y1 - inner.y0) < 2 * contact:
        raise ValueError(f"ring: inner edge {inner} is too small to hold anything")

    # tap, its implant and the li and met1 straps
    _frame(cell, "tap", outer, width)
    implant = rule("implant.enclose_difftap")
    _frame(cell, "psdm" if tap_type == "p" else "nsdm", outer.grown(implant), width + 2 * implant)
    li_outer = outer.grown(-side_margin)
    _frame(cell, "li", li_outer, contact, net)
    metal = _frame(cell, "met1", outer, width, net)

    # licon and mcon rows, the side rows kept clear of the corner rows
    # The end licons of a row also need li.5 from the frame's corner, so their margin takes both.
    licon_end = max(rule("licon.tap_enclosure_one_way"), side_margin + rule("li.licon_enclosure_one_way"))
    cuts = (
        ("licon", contact, rule("licon.space"), licon_end, rule("licon.tap_enclosure_one_way")),
        ("mcon", rule("mcon.size"), rule("mcon.space"), rule("licon.tap_enclosure_one_way"),
         rule("mcon.space") - side_margin),
    )
    for cut, size, space, end_margin, corner_margin in cuts:
        for x in cut_row(outer.x0 + end_margin, outer.x1 - end_margin, size, space):
            for y in (li_outer.y0, li_outer.y1 - size):
                cell.add(cut, x, y, x + size, y + size, net)
        for y in cut_row(inner.y0 + corner_margin, inner.y1 - corner_margin, size, space):
            for x in (li_outer.x0, li_outer.x1 - size):
                cell.add(cut, x, y, x + size, y + size, net)
    return RingDrawn(inner, outer, tuple(metal))


def draw_tap_grid(cell: Cell, xs: list[int], ys: list[int], tap_type: str, net: str) -> list[Rect]:
    """A grid of tap strips: one across the whole width at each of ys, and one up each of xs between them.

    xs and ys are the left and lower edges of the strips, which are as wide as a ring's and cut the
    same way, so a grid of two by two is a ring. The met1 of the strips across is returned, lowest first.
    """
    if tap_type not in ("n", "p"):
        raise ValueError(f"tap_type: '{tap_type}' is neither n nor p")
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError(f"tap grid: {len(xs)} columns and {len(ys)} rows of strips, at least 2 of each needed")
    width = strip_width()
    contact = rule("licon.size")
    side_margin = rule("met1.mcon_enclosure_one_way")
    implant = rule("implant.enclose_difftap")
    implant_layer = "psdm" if tap_type == "p" else "nsdm"
    x_low, x_high = xs[0], xs[-1] + width
    licon_end = max(rule("licon.tap_enclosure_one_way"), side_margin + rule("li.licon_enclosure_one_way"))
    cuts = (
        ("licon", contact, rule("licon.space"), licon_end, rule("licon.tap_enclosure_one_way")),
        ("mcon", rule("mcon.size"), rule("mcon.space"), rule("licon.tap_enclosure_one_way"),
         rule("mcon.space") - side_margin),
    )

    # strips across, with their cut rows end to end
    across = []
    for y in ys:
        cell.add("tap", x_low, y, x_high, y + width)
        cell.add(implant_layer, x_low - implant, y - implant, x_high + implant, y + width + implant)
        cell.add("li", x_low + side_margin, y + side_margin, x_high - side_margin, y + side_margin + contact, net)
        across.append(cell.add("met1", x_low, y, x_high, y + width, net))
        for cut, size, space, end_margin, _ in cuts:
            for x in cut_row(x_low + end_margin, x_high - end_margin, size, space):
                cell.add(cut, x, y + side_margin, x + size, y + side_margin + size, net)

    # strips up, between those across, their rows clear of the crossings
    for low, high in zip(ys, ys[1:]):
        for x in xs:
            cell.add("tap", x, low + width, x + width, high)
            cell.add(implant_layer, x - implant, low + width, x + width + implant, high)
            cell.add("li", x + side_margin, low + side_margin, x + side_margin + contact, high + width - side_margin, net)
            cell.add("met1", x, low + width, x + width, high, net)
            for cut, size, space, _, corner_margin in cuts:
                for y in cut_row(low + width + corner_margin, high - corner_margin, size, space):
                    cell.add(cut, x + side_margin, y, x + side_margin + size, y + size, net)
    return across


def draw_guard_ring(cell: Cell, content: Box, devices: str, net: str, well_net: str | None = None,
                    deep_nwell: bool = False, hvi: bool = True) -> list[RingDrawn]:
    """A guard ring around content, whose shapes must clear its inner edge by their own rules.

    devices is "n" (p-tap ring) or "p" (n-tap ring in an n-well on net). With deep_nwell an
    n-device ring sits in a p-well isolated by deep n-well, with the n-well ring on well_net
    that it needs. The first ring returned is the device ring.
    """
    if devices not in ("n", "p"):
        raise ValueError(f"devices: '{devices}' is neither n nor p")
    if deep_nwell and devices != "n":
        raise ValueError("deep n-well: only an n-device ring sits in an isolated p-well")
    if deep_nwell and not well_net:
        raise ValueError("deep n-well: the n-well ring needs a net")
    rings = [draw_tap_ring(cell, content, "p" if devices == "n" else "n", net)]
    outermost = rings[0].outer

    # n-well over a p-device ring
    difftap_in_well = max(rule("nwell.enclose_mv_ntap"), rule("nwell.enclose_mv_pdiff"))
    if devices == "p":
        well = rings[0].outer.grown(difftap_in_well)
        cell.add("nwell", well.x0, well.y0, well.x1, well.y1, net)
        outermost = well

    # n-well ring on the deep n-well's edge
    if deep_nwell:
        ring_width = rule("nwell.enclose_dnwell") + rule("dnwell.enclose_nwell_hole")
        tap_offset = (ring_width - strip_width()) // 2 // 5 * 5
        gap = max(rule("nwell.space_mv_ptap"), rule("nwell.space_mv_pdiff_to_ptap") - tap_offset)
        hole = rings[0].outer.grown(gap)
        well_outer = hole.grown(ring_width)
        _frame(cell, "nwell", well_outer, ring_width, well_net)
        deep = well_outer.grown(-rule("nwell.enclose_dnwell"))
        cell.add("dnwell", deep.x0, deep.y0, deep.x1, deep.y1, well_net)
        tap_inner = hole.grown(tap_offset)
        rings.append(draw_tap_ring(cell, tap_inner, "n", well_net))
        outermost = well_outer

    # thick-oxide marker over all of it
    if hvi:
        margin = rule("hvi.enclose_mv_difftap") if outermost is rings[-1].outer else 0
        marked = outermost.grown(margin)
        cell.add("hvi", marked.x0, marked.y0, marked.x1, marked.y1)
    return rings


def clearance(devices: str) -> dict[str, int]:
    """How far each layer inside a ring must stay from the tap's inner edge."""
    diff = rule("diff.space_mv_ndiff_ptap") if devices == "n" else rule("diff.space_tap_mv")
    spaces = {
        "diff": diff,
        # a tap inside may carry the ring's own implant, which keeps nsdm.1 or psdm.1 from the ring's
        "tap": max(rule("tap.space"), rule("implant.space") + 2 * rule("implant.enclose_difftap")),
        "poly": rule("poly.space_tap"),
        "li": rule("li.space") - rule("met1.mcon_enclosure_one_way"),
        "met1": rule("met1.space"),
        "hvntm": rule("hvntm.space_mv_ptap"),
    }

    # An n-well inside a p-tap ring holds its tap and diffusion at least 0.33 um inside its edge
    # (diff/tap.17, 19), and they keep 0.76 um from the p-tap (diff/tap.20), so the well keeps the rest.
    if devices == "n":
        inset = min(rule("nwell.enclose_mv_ntap"), rule("nwell.enclose_mv_pdiff"))
        spaces["nwell"] = max(rule("nwell.space_mv_ptap"), rule("nwell.space_mv_pdiff_to_ptap") - inset)
    return spaces


def ring_inner(cell: Cell, devices: str, joined: str) -> Box:
    """The smallest inner edge of a ring around what cell holds, apart from li on the ring's own net."""
    edges = []
    for layer_name, space in clearance(devices).items():
        shapes = [r for r in cell.on(layer_name) if not (layer_name == "li" and r.net == joined)]
        if shapes:
            edges.append(Box(min(r.x0 for r in shapes), min(r.y0 for r in shapes),
                             max(r.x1 for r in shapes), max(r.y1 for r in shapes)).grown(space))
    if not edges:
        raise ValueError(f"cell {cell.name}: nothing to put a ring around")
    return Box(min(e.x0 for e in edges), min(e.y0 for e in edges),
               max(e.x1 for e in edges), max(e.y1 for e in edges))
