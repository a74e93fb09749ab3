"""Triode MOS resistor stack"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..netlist import Subcircuit
from ..tech.sky130 import rule
from ..units import require, require_count
from ..views import Primitive
from .geometry import Cell, Rect, RingNeed
from .mosfet import GATE_CONTACT_GAP, Column, Fingers, mark_thick_oxide
from .pair import BUS_PITCH, TRUNK_GAP
from .ring import Box, draw_guard_ring, ring_inner
from .route import STUB_HEIGHT, Terminal, route_trunks

PORTS = ["R1", "R2", "G", "B"]

# Leave the nodes between gates uncontacted, the gates at poly spacing. Magic's full rules
# and the KLayout deck both accept thick-oxide gates this close on one diffusion.
GATE_GAP = rule("poly.space")


@dataclass(frozen=True)
class TriodeStack(Primitive):
    """count devices in series on one diffusion, every gate on G, used as a resistor from R1 to R2.

    device gives the width and length of each device, and has one finger.
    """

    device: Mosfet
    count: int

    def __post_init__(self):
        require("device", self.device, Mosfet)
        if self.device.fingers != 1:
            raise ValueError(f"device.fingers: {self.device.fingers}, but each device of a stack has one "
                             f"finger; set count for more devices in series")
        require_count("count", self.count)

    @property
    def nodes(self) -> list[str]:
        """R1, the inner nodes from R1's side, then R2."""
        return ["R1", *(f"N{index}" for index in range(1, self.count)), "R2"]

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return draw_stack(name, self), stack_subcircuit(name, self)


def stack_fingers(stack: TriodeStack) -> Fingers:
    """The gates at the poly spacing, between a contacted column at each end."""
    contact = rule("licon.size")
    gate_space = rule("licon.space_gate")
    end_enclosure = rule("licon.diff_enclosure_one_way")
    length = stack.device.l.nm
    gates = tuple(end_enclosure + contact + gate_space + index * (length + GATE_GAP) for index in range(stack.count))
    return Fingers(gates, length, gates[-1] + length + gate_space + contact + end_enclosure)


def stack_subcircuit(name: str, stack: TriodeStack) -> Subcircuit:
    """One kit instance a device, each from one node of the chain to the next, drain toward R1."""
    device = stack.device
    subcircuit = Subcircuit(name, list(PORTS),
                            title=f"{name}: triode stack of {stack.count} {device.device} of {device.w} by {device.l}")
    nodes = stack.nodes
    junctions = stack_fingers(stack).junctions(device.w.nm, [True] * stack.count)
    for index, shares in enumerate(junctions):
        subcircuit.add(device.spice_line(f"M_{index}", nodes[index], "G", nodes[index + 1], "B", shares))
    return subcircuit


def farthest_from_ring(diff: Rect, inner: Box) -> int:
    """Largest distance from a point of the diffusion to the nearest side of the ring around it."""
    reach = []
    for low, high, ring_low, ring_high in ((diff.x0, diff.x1, inner.x0, inner.x1),
                                           (diff.y0, diff.y1, inner.y0, inner.y1)):
        middle = min(max((ring_low + ring_high) // 2, low), high)
        reach.append(min(middle - ring_low, ring_high - middle))
    return min(reach)


def draw_stack(name: str, stack: TriodeStack) -> Cell:
    """The devices in a row on one diffusion, contacted at the two ends only, in a guard ring on B.

    The gates meet in a poly bus above the diffusion, with an li rail to a met1 pad at the right.
    R1's column runs down to a met2 bus below the diffusion and R2's up to one above the rail, at
    the same distance, and the buses and the pad run right to met3 trunks.
    """
    device = stack.device
    length, width = device.l.nm, device.w.nm
    contact = rule("licon.size")
    cell = Cell(name, list(PORTS))

    # diffusion, implant and thick-oxide markers
    placed = stack_fingers(stack)
    gate_x = list(placed.gates)
    diff_right = placed.right
    diff = cell.add("diff", 0, 0, diff_right, width)
    implant = rule("implant.enclose_difftap")
    cell.add("nsdm" if device.polarity == "n" else "psdm", -implant, -implant, diff_right + implant, width + implant)
    mark_thick_oxide(cell, device.polarity, 0, 0, diff_right, width, "B")

    # gates and the poly bus over them
    licon_y0 = width + GATE_CONTACT_GAP
    poly_one_way = rule("licon.poly_enclosure_one_way")
    bus_y1 = licon_y0 + contact + poly_one_way
    for x0 in gate_x:
        cell.add("poly", x0, -rule("poly.endcap"), x0 + length, bus_y1, "G")
    cell.add("poly", gate_x[0], licon_y0 - poly_one_way, gate_x[-1] + length, bus_y1, "G")
    heads = [x0 + (length - contact) // 2 // 5 * 5 for x0 in gate_x]
    for cx in heads:
        cell.add("licon", cx, licon_y0, cx + contact, licon_y0 + contact, "G")
    npc_margin = rule("npc.enclose_poly_licon")
    cell.add("npc", heads[0] - npc_margin, licon_y0 - npc_margin, heads[-1] + contact + npc_margin,
             licon_y0 + contact + npc_margin)

    # end columns, R1 down and R2 up in met1
    cuts = Column.on(0, width)
    via_half = rule("via.size") // 2
    via_reach = via_half + rule("met1.via_enclosure_one_way")
    column_half = via_half + rule("met1.via_enclosure")
    rail_centre = licon_y0 + contact // 2
    bus_y = {"R1": -(GATE_CONTACT_GAP + contact // 2) - BUS_PITCH, "R2": rail_centre + BUS_PITCH}
    centres = {}
    for net, x0 in (("R1", placed.contact_x(0)), ("R2", placed.contact_x(stack.count))):
        cuts.draw(cell, x0, net)
        centre = x0 + contact // 2
        centres[net] = centre
        if net == "R1":
            cell.add("met1", centre - column_half, bus_y[net] - via_reach, centre + column_half, cuts.metal_y1, net)
        else:
            cell.add("met1", centre - column_half, cuts.metal_y0, centre + column_half, bus_y[net] + via_reach, net)
        cell.add("via", centre - via_half, bus_y[net] - via_half, centre + via_half, bus_y[net] + via_half, net)

    # li rail to the gate pad right of R2's column
    mcon = rule("mcon.size")
    pad_half = via_half + rule("met1.via_enclosure_one_way")
    pad_x = centres["R2"] + column_half + rule("met1.space") + pad_half
    li_one_way = rule("li.licon_enclosure_one_way")
    cell.add("li", heads[0] - li_one_way, licon_y0, pad_x + mcon // 2 + li_one_way, licon_y0 + contact, "G")
    cell.add("mcon", pad_x - mcon // 2, licon_y0, pad_x + mcon // 2, licon_y0 + contact, "G")
    pad_rise = contact // 2 + rule("met1.mcon_enclosure_one_way")
    cell.add("met1", pad_x - pad_half, rail_centre - pad_rise, pad_x + pad_half, rail_centre + pad_rise, "G")
    terminals = [Terminal("G", pad_x, rail_centre)]

    # met2 buses of the two ends, run right as terminals
    bus_right = pad_x + pad_half
    for net in ("R1", "R2"):
        cell.add("met2", centres[net] - via_half - rule("met2.via_enclosure_one_way"), bus_y[net] - STUB_HEIGHT // 2,
                 bus_right, bus_y[net] + STUB_HEIGHT // 2, net)
        terminals.append(Terminal(net, bus_right - via_half, bus_y[net], "met2"))

    # guard ring on B, checked against the latch-up reach
    rings = draw_guard_ring(cell, ring_inner(cell, device.polarity, "B"), device.polarity, "B")
    ring = rings[0]
    farthest = farthest_from_ring(diff, ring.inner)
    if farthest > rule("tap.distance"):
        raise ValueError(f"w: {device.w} puts diffusion {farthest / 1000:g} um from the ring, more than "
                         f"{rule('tap.distance') / 1000:g} um (LU.2, LU.3)")

    # trunks beyond the ring
    trunk_nets = [port for port in PORTS if port != "B"]
    trunks = route_trunks(cell, terminals, ring.outer.x1 + TRUNK_GAP, trunk_nets)
    for port in trunk_nets:
        cell.label(port, trunks[port])
    cell.label("B", max(ring.metal, key=lambda r: r.x1))

    cell.rings["M"] = RingNeed(device.polarity,
                               tuple(Rect("poly", x0, 0, x0 + length, width, "G") for x0 in gate_x))
    return cell.to_origin()
