"""Common-centroid pairs and quads"""

from __future__ import annotations

from dataclasses import dataclass, field, replace

from ..devices import Junctions, Mosfet
from ..netlist import Subcircuit
from ..views import Primitive
from ..tech.sky130 import rule
from .geometry import Cell, Rect, RingNeed
from .mosfet import GATE_CONTACT_GAP, Column, Fingers, mark_thick_oxide
from .ring import Box, RingDrawn, draw_guard_ring, ring_inner
from .route import STUB_HEIGHT, Terminal, route_trunks

# Gate rails this far apart leave their met1 pads and met2 stubs the metal spacing
RAIL_PITCH = 440
BUS_PITCH = STUB_HEIGHT + rule("met2.space")
ROW_GAP = 600
TRUNK_GAP = 1000


@dataclass(frozen=True)
class Side:
    """The nets of one device of a pair or quad."""

    drain: str
    gate: str
    source: str


@dataclass
class RowDrawn:
    """What a drawn row hands to the level above."""

    gates: dict[str, list[Rect]] = field(default_factory=dict)
    terminals: list[Terminal] = field(default_factory=list)
    dummy_straps: list[Rect] = field(default_factory=list)
    box: Box | None = None

    def moved(self, dx: int, dy: int) -> RowDrawn:
        box = self.box
        return RowDrawn(
            gates={key: [gate.moved(dx, dy) for gate in gates] for key, gates in self.gates.items()},
            terminals=[replace(t, x=t.x + dx, y=t.y + dy) for t in self.terminals],
            dummy_straps=[strap.moved(dx, dy) for strap in self.dummy_straps],
            box=Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy),
        )


def column_nets(order: list[str | None], sides: dict[str, Side]) -> list[str]:
    """Net of every diffusion column of a row, from a source at the left end to a source at the right.

    A dummy (None) at either end repeats the source column beside it on both its sides, so no dummy
    ever adds diffusion to a drain.
    """
    real = [key for key in order if key is not None]
    if not real:
        raise ValueError("row: no device in it")
    columns = [sides[real[0]].source]
    for key in real:
        side = sides[key]
        if columns[-1] == side.source:
            columns.append(side.drain)
        elif columns[-1] == side.drain:
            columns.append(side.source)
        else:
            raise ValueError(f"row {order}: neighbouring fingers share no net, so the diffusion can't run through")
    sources = {sides[key].source for key in real}
    if columns[-1] not in sources:
        raise ValueError(f"row {order}: the right end is on {columns[-1]}, not a source, so a dummy "
                         f"there would add diffusion to a drain")

    # dummies repeat the column next to them
    leading = order.index(real[0])
    trailing = len(order) - 1 - max(i for i, key in enumerate(order) if key is not None)
    if None in order[leading:len(order) - trailing]:
        raise ValueError(f"row {order}: a dummy between devices would sit on a drain or join two nets")
    return [columns[0]] * leading + columns + [columns[-1]] * trailing


def row_junctions(device: Mosfet, order: list[str | None], sides: dict[str, Side]) -> list[Junctions]:
    """ad, as, pd and ps of every finger of a row as draw_row draws it; a dummy's drain is its left column."""
    columns = column_nets(order, sides)
    drain_left = [key is None or columns[finger] == sides[key].drain for finger, key in enumerate(order)]
    return Fingers.contacted(device, len(order)).junctions(device.w.nm, drain_left)


def draw_row(cell: Cell, device: Mosfet, order: list[str | None], sides: dict[str, Side],
             body: str, y: int) -> RowDrawn:
    """One diffusion with the fingers in order, drains up to met2 buses, sources down to met2 buses.

    Each gate net has an li rail above the diffusion, which ends in a met1 pad at the right. Every
    finger runs in poly past the top rail and contacts its own, so all fingers carry the same poly.
    Dummy gates end in poly heads below the diffusion, strapped in li toward the body ring; the
    caller runs those straps on to the ring.
    """
    length, width = device.l.nm, device.w.nm
    contact = rule("licon.size")
    placed = Fingers.contacted(device, len(order))
    columns = column_nets(order, sides)
    drains = list(dict.fromkeys(sides[k].drain for k in order if k is not None))
    sources = list(dict.fromkeys(sides[k].source for k in order if k is not None))
    gate_nets = list(dict.fromkeys(sides[k].gate for k in order if k is not None))
    drawn = RowDrawn()

    # diffusion, implants and thick-oxide markers
    diff_right = placed.right
    cell.add("diff", 0, y, diff_right, y + width)
    implant = rule("implant.enclose_difftap")
    well_implant = "nsdm" if device.polarity == "n" else "psdm"
    cell.add(well_implant, -implant, y - implant, diff_right + implant, y + width + implant)
    mark_thick_oxide(cell, device.polarity, 0, y, diff_right, y + width, body)

    # rail and bus heights
    rail_licon = [y + width + GATE_CONTACT_GAP + index * RAIL_PITCH for index in range(len(gate_nets))]
    rail_centre = [level + contact // 2 for level in rail_licon]
    drain_bus = {net: rail_centre[-1] + (index + 1) * BUS_PITCH for index, net in enumerate(drains)}
    dummy_licon = y - GATE_CONTACT_GAP - contact
    source_bus = {net: dummy_licon - BUS_PITCH - index * BUS_PITCH for index, net in enumerate(sources)}

    # gate fingers: poly past the top rail whichever rail they contact, or down to a dummy head
    poly_one_way = rule("licon.poly_enclosure_one_way")
    gate_licons: dict[str, list[int]] = {net: [] for net in gate_nets}
    dummy_heads = []
    for key, x0 in zip(order, placed.gates):
        cx = x0 + (length - contact) // 2 // 5 * 5
        if key is None:
            cell.add("poly", x0, dummy_licon - poly_one_way, x0 + length, y + width + rule("poly.endcap"), body)
            cell.add("licon", cx, dummy_licon, cx + contact, dummy_licon + contact, body)
            dummy_heads.append(cx)
            continue
        rail = gate_nets.index(sides[key].gate)
        cell.add("poly", x0, y - rule("poly.endcap"), x0 + length, rail_licon[-1] + contact + poly_one_way,
                 sides[key].gate)
        cell.add("licon", cx, rail_licon[rail], cx + contact, rail_licon[rail] + contact, sides[key].gate)
        gate_licons[sides[key].gate].append(cx)
        drawn.gates.setdefault(key, []).append(Rect("poly", x0, y, x0 + length, y + width, sides[key].gate))

    # source and drain columns
    cuts = Column.on(y, y + width)
    mcon = rule("mcon.size")
    via_half = rule("via.size") // 2
    via_reach = via_half + rule("met1.via_enclosure_one_way")
    column_half = via_half + rule("met1.via_enclosure")
    top = max(drain_bus.values()) + via_reach
    bottom = min(source_bus.values()) - via_reach
    column_x = []
    for index, net in enumerate(columns):
        x0 = placed.contact_x(index)
        centre = x0 + contact // 2
        column_x.append(centre)
        cuts.draw(cell, x0, net)
        if net in drain_bus:
            cell.add("met1", centre - column_half, cuts.metal_y0, centre + column_half, top, net)
            bus_y = drain_bus[net]
        else:
            cell.add("met1", centre - column_half, bottom, centre + column_half, cuts.metal_y1, net)
            bus_y = source_bus[net]
        cell.add("via", centre - via_half, bus_y - via_half, centre + via_half, bus_y + via_half, net)

    # gate rails in li, each to a met1 pad at the right
    pad_half = via_half + rule("met1.via_enclosure_one_way")
    pad_x = column_x[-1] + column_half + rule("met1.space") + pad_half
    li_one_way = rule("li.licon_enclosure_one_way")
    npc_margin = rule("npc.enclose_poly_licon")
    for net, level in zip(gate_nets, rail_licon):
        first = min(gate_licons[net])
        cell.add("li", first - li_one_way, level, pad_x + mcon // 2 + li_one_way, level + contact, net)
        cell.add("mcon", pad_x - mcon // 2, level, pad_x + mcon // 2, level + contact, net)
        centre = level + contact // 2
        pad_rise = contact // 2 + rule("met1.mcon_enclosure_one_way")
        cell.add("met1", pad_x - pad_half, centre - pad_rise, pad_x + pad_half, centre + pad_rise, net)
        drawn.terminals.append(Terminal(net, pad_x, centre))
    all_heads = [x for xs in gate_licons.values() for x in xs]
    cell.add("npc", min(all_heads) - npc_margin, rail_licon[0] - npc_margin,
             max(all_heads) + contact + npc_margin, rail_licon[-1] + contact + npc_margin)

    # dummy heads with li straps toward the ring
    for cx in dummy_heads:
        cell.add("npc", cx - npc_margin, dummy_licon - npc_margin, cx + contact + npc_margin,
                 dummy_licon + contact + npc_margin)
        drawn.dummy_straps.append(cell.add("li", cx - li_one_way, dummy_licon, cx + contact + li_one_way,
                                           dummy_licon + contact, body))

    # met2 buses, each run right as a terminal for the trunks
    bus_right = pad_x + pad_half
    for net, bus_y in list(drain_bus.items()) + list(source_bus.items()):
        mine = [x for x, column in zip(column_x, columns) if column == net]
        cell.add("met2", min(mine) - via_half - rule("met2.via_enclosure_one_way"), bus_y - STUB_HEIGHT // 2,
                 bus_right, bus_y + STUB_HEIGHT // 2, net)
        drawn.terminals.append(Terminal(net, bus_right - via_half, bus_y, "met2"))

    drawn.box = Box(0, bottom, bus_right, top)
    return drawn


def place_row(cell: Cell, scratch: Cell, drawn: RowDrawn, dy: int, flip: bool) -> RowDrawn:
    """Copy a row drawn at y = 0 into cell, moved up by dy and first turned upside down if flip."""
    def moved(shape: Rect) -> Rect:
        if flip:
            return replace(shape, y0=dy - shape.y1, y1=dy - shape.y0)
        return shape.moved(0, dy)

    cell.rects.extend(moved(shape) for shape in scratch.rects)
    box = drawn.box
    return RowDrawn(
        gates={key: [moved(gate) for gate in gates] for key, gates in drawn.gates.items()},
        terminals=[replace(t, y=dy - t.y if flip else dy + t.y) for t in drawn.terminals],
        dummy_straps=[moved(strap) for strap in drawn.dummy_straps],
        box=Box(box.x0, dy - box.y1, box.x1, dy - box.y0) if flip else Box(box.x0, box.y0 + dy, box.x1, box.y1 + dy),
    )


@dataclass(frozen=True)
class DiffPair(Primitive):
    """Two matched devices A and B crossed on two rows, AB above BA, a dummy at each row end.

    device gives each side's finger width, length and finger count. Half of each side's fingers sit
    in each row, and the half must be even so that every row starts and ends on the source.
    """

    device: Mosfet

    def __post_init__(self):
        if self.device.fingers % 4:
            raise ValueError(f"fingers: {self.device.fingers} is not a multiple of 4, so a row would end on a drain "
                             f"or a side would not split into two equal halves")

    @property
    def rows(self) -> list[list[str | None]]:
        half = self.device.fingers // 2
        upper = ["A"] * half + ["B"] * half
        return [[None] + upper[::-1] + [None], [None] + upper + [None]]

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        device = self.device
        title = f"{name}: common-centroid pair, {device.fingers} fingers a side of {device.w} by {device.l}"
        return (draw_matched(name, device, self.rows, PAIR_SIDES, PAIR_PORTS),
                matched_subcircuit(name, device, self.rows, PAIR_SIDES, PAIR_PORTS, title))


@dataclass(frozen=True)
class Quad(Primitive):
    """Two pairs cross-coupled as in a Gilbert cell, on two rows with one common centroid.

    Pair 1 (1A, 1B) has source S1, pair 2 (2A, 2B) source S2. Gates: 1A and 2A on G1, 1B and
    2B on G2. Drains: 1A and 2B on D1, 1B and 2A on D2. The upper row holds 1B 2A 2B 1A and
    the lower row the same turned end for end, so every device has its centroid at the centre and
    both rows start and end on S1. Each device has device.fingers fingers, half in each row; the half
    must be odd so that neighbouring units share a column. With deep_nwell the quad sits in a p-well
    over deep n-well, whose n-well ring is the port NW.
    """

    device: Mosfet
    deep_nwell: bool = False

    def __post_init__(self):
        half, odd = divmod(self.device.fingers, 2)
        if odd or half % 2 == 0:
            raise ValueError(f"fingers: {self.device.fingers} is not twice an odd number")

    @property
    def rows(self) -> list[list[str | None]]:
        half = self.device.fingers // 2
        upper = ["1B"] * half + ["2A"] * half + ["2B"] * half + ["1A"] * half
        return [[None] + upper[::-1] + [None], [None] + upper + [None]]

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        device = self.device
        ports = QUAD_PORTS + (["NW"] if self.deep_nwell else [])
        title = f"{name}: cross-coupled quad, {device.fingers} fingers a device of {device.w} by {device.l}"
        return (draw_matched(name, device, self.rows, QUAD_SIDES, ports, self.deep_nwell),
                matched_subcircuit(name, device, self.rows, QUAD_SIDES, ports, title))


PAIR_SIDES = {"A": Side("DA", "GA", "S"), "B": Side("DB", "GB", "S")}
PAIR_PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
QUAD_SIDES = {"1A": Side("D1", "G1", "S1"), "1B": Side("D2", "G2", "S1"),
              "2A": Side("D2", "G1", "S2"), "2B": Side("D1", "G2", "S2")}
QUAD_PORTS = ["D1", "D2", "G1", "G2", "S1", "S2", "B"]


def matched_subcircuit(name: str, device: Mosfet, rows: list[list[str | None]], sides: dict[str, Side],
                       ports: list[str], title: str) -> Subcircuit:
    """One kit instance a finger with its share of the columns, dummies with drain and source on the source beside them."""
    subcircuit = Subcircuit(name, list(ports), title=title)
    for line in matched_lines(device, rows, sides, "B"):
        subcircuit.add(line)
    return subcircuit


def matched_lines(device: Mosfet, rows: list[list[str | None]], sides: dict[str, Side], body: str,
                  dummy: str = "DUM") -> list[str]:
    """The instance lines of matched_subcircuit, row by row, with the body on body and the dummies named dummy_n."""
    lines = []
    count: dict[str, int] = {}
    for order in rows:
        columns = column_nets(order, sides)
        for finger, (key, shares) in enumerate(zip(order, row_junctions(device, order, sides))):
            label = dummy if key is None else f"M{key}"
            index = count.get(label, 0)
            count[label] = index + 1
            if key is None:
                net = columns[finger]
                lines.append(device.spice_line(f"{label}_{index}", net, body, net, body, shares))
            else:
                side = sides[key]
                lines.append(device.spice_line(f"{label}_{index}", side.drain, side.gate, side.source, body, shares))
    return lines


def trunk_order(ports: list[str], sides: dict[str, Side]) -> tuple[list[str], tuple[str, ...]]:
    """Trunks left to right with the drains together between the gates, and the drains to match.

    With two drains each then has a gate trunk on its outer side, so both see the same neighbours.
    """
    drains = [port for port in ports if port in {side.drain for side in sides.values()}]
    gates = [port for port in ports if port in {side.gate for side in sides.values()} and port not in drains]
    rest = [port for port in ports if port not in drains + gates + ["B", "NW"]]
    split = (len(gates) + 1) // 2
    return gates[:split] + drains + gates[split:] + rest, tuple(drains) if len(drains) == 2 else ()


def draw_matched(name: str, device: Mosfet, rows: list[list[str | None]], sides: dict[str, Side],
                 ports: list[str], deep_nwell: bool = False) -> Cell:
    """Rows stacked upward in a guard ring on B, every other port on a met3 trunk at the right."""
    cell = Cell(name, list(ports))
    drawn_rows = stack_rows(cell, device, rows, sides, "B")

    # guard ring, and the dummy gate straps run on to it
    devices = device.polarity
    rings = draw_guard_ring(cell, ring_inner(cell, devices, "B"), devices, "B",
                            well_net="NW" if deep_nwell else None, deep_nwell=deep_nwell)
    ring = rings[0]
    strap_dummies(cell, drawn_rows, ring, "B")

    # trunks beyond the outermost ring
    right = max(r.outer.x1 for r in rings) + TRUNK_GAP
    if deep_nwell:
        right = max(r.x1 for r in cell.on("nwell")) + TRUNK_GAP
    terminals = [t for drawn in drawn_rows for t in drawn.terminals]
    trunk_nets, matched = trunk_order(ports, sides)
    trunks = route_trunks(cell, terminals, right, trunk_nets, matched)
    for port in trunk_nets:
        cell.label(port, trunks[port])
    cell.label("B", max(ring.metal, key=lambda r: r.x1))
    if deep_nwell:
        cell.label("NW", max(rings[1].metal, key=lambda r: r.x1))

    declare_rings(cell, device, drawn_rows)
    return cell.to_origin()


def stack_rows(cell: Cell, device: Mosfet, rows: list[list[str | None]], sides: dict[str, Side],
               body: str) -> list[RowDrawn]:
    """Rows stacked upward from a first diffusion at y = 0, without a ring; the caller draws the ring.

    Every second row is turned upside down, so two rows face each other with their drain buses and
    each drain bus has the same neighbours in its row as its partner has in the other.
    """
    drawn_rows = []
    for index, order in enumerate(rows):
        scratch = Cell("row")
        drawn = draw_row(scratch, device, order, sides, body, 0)
        flip = index % 2 == 1
        bottom = -drawn.box.y1 if flip else drawn.box.y0
        y = drawn_rows[-1].box.y1 + ROW_GAP - bottom if index else 0
        drawn_rows.append(place_row(cell, scratch, drawn, y, flip))
    return drawn_rows


def strap_dummies(cell: Cell, drawn_rows: list[RowDrawn], ring: RingDrawn, net: str):
    """Run every dummy gate strap in li to the nearer side of the ring."""
    li_inside = ring.outer.x0 + rule("met1.mcon_enclosure_one_way")
    li_inside_right = ring.outer.x1 - rule("met1.mcon_enclosure_one_way")
    for drawn in drawn_rows:
        for strap in drawn.dummy_straps:
            if strap.x0 - ring.inner.x0 < ring.inner.x1 - strap.x1:
                cell.add("li", li_inside, strap.y0, strap.x1, strap.y1, net)
            else:
                cell.add("li", strap.x0, strap.y0, li_inside_right, strap.y1, net)


def declare_rings(cell: Cell, device: Mosfet, drawn_rows: list[RowDrawn]):
    """Declare that every device of the rows, named M and its key, needs a ring around all its gates."""
    for drawn in drawn_rows:
        for key, gates in drawn.gates.items():
            need = cell.rings.get(f"M{key}")
            earlier = need.gates if need else ()
            cell.rings[f"M{key}"] = RingNeed(device.polarity, earlier + tuple(gates))


def centroids(cell: Cell) -> dict[str, tuple[float, float]]:
    """Drawn centroid of each ringed device, the mean of its gate centres, in um."""
    result = {}
    for device, need in sorted(cell.rings.items()):
        xs = [gate.centre[0] for gate in need.gates]
        ys = [gate.centre[1] for gate in need.gates]
        result[device] = (sum(xs) / len(xs) / 1000, sum(ys) / len(ys) / 1000)
    return result
