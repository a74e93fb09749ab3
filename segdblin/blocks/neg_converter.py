"""NEG and converter in one guard ring"""

from __future__ import annotations

from dataclasses import dataclass, replace

from ..devices import Mosfet
from ..layout.geometry import Cell, Rect, RingNeed
from ..layout.mosfet import draw_mosfet
from ..layout.pair import TRUNK_GAP, RowDrawn, declare_rings, stack_rows, strap_dummies, trunk_order
from ..layout.place import RING_INSET, check_wells
from ..layout.ring import RingDrawn, draw_guard_ring, ring_inner
from ..layout.route import Terminal, landing, route_trunks
from ..netlist import Subcircuit
from ..views import Primitive
from .converter import DIODE_SIDES, SOURCE_SIDES, ConverterSizing, converter_subcircuit, pair_rows
from .neg import NegSizing, neg_subcircuit

PORTS = ["VREG", "VSS", "VCTRL", "VBIAS", "VX", "VY", "VCN", "VCP"]
GAP = 1000

BIAS_NETS = {"D": "VX", "G": "VBIAS", "S": "VSS", "B": "VSS"}
CONTROL_NETS = {"D": "VY", "G": "VCTRL", "S": "VX", "B": "VSS"}
LOAD_NETS = {"D": "VY", "G": "VY", "S": "VREG", "B": "VREG"}


@dataclass(frozen=True)
class NegConverterSizing(Primitive):
    """The NEG (M1, M2, M3) and the converter (M4 to M7) in one p-tap ring on VSS.

    M4 and M5 are one common-centroid pair and M6 and M7 another, so each pair's two devices must be
    equal, with a finger count that is a multiple of 4.
    """

    neg: NegSizing = NegSizing()
    converter: ConverterSizing = ConverterSizing()

    def __post_init__(self):
        converter = self.converter
        for first, second, devices in (("source_x", "source_y", "M4 and M5"), ("diode_n", "diode_p", "M6 and M7")):
            for field in (first, second):
                fingers = getattr(converter, field).fingers
                if fingers % 4:
                    raise ValueError(f"converter.{field}: {fingers} fingers is not a multiple of 4, so a row of "
                                     f"{devices} would end on a drain or a side would not split into two halves")
            if getattr(converter, first) != getattr(converter, second):
                raise ValueError(f"converter.{second}: {described(getattr(converter, second))} differs from "
                                 f"{first} ({described(getattr(converter, first))}), but {devices} are one pair "
                                 f"of equal devices")

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        return neg_converter_layout(self, name), neg_converter_subcircuit(self, name)


def described(device: Mosfet) -> str:
    return f"{device.fingers} fingers of {device.device} {device.w} by {device.l}"


def neg_converter_subcircuit(sizing: NegConverterSizing, name: str = "neg_converter") -> Subcircuit:
    title = f"{name}: negative exponential generator and V_yx to V_cp and V_cn converter"
    subcircuit = Subcircuit(name, list(PORTS), title=title)
    for line in neg_subcircuit(sizing.neg).lines + converter_subcircuit(sizing.converter).lines:
        subcircuit.add(line)
    return subcircuit


def place_device(cell: Cell, device: Mosfet, prefix: str, nets: dict[str, str], right: int,
                 bottom: int) -> list[Terminal]:
    """Draw one NEG device as neg does, with its right edge at right and its bottom at bottom.

    Declares its ring and returns a terminal on each of its pins.
    """
    layout = draw_mosfet(device, prefix)
    x0, y0, x1, _ = layout.cell.bbox()
    dx, dy = right - x1, bottom - y0
    cell.place(layout.cell, dx, dy, nets, prefix)

    # declare the ring of its gates
    length, width = device.l.nm, device.w.nm
    gates = tuple(Rect("poly", x + dx, dy, x + length + dx, width + dy, nets["G"]) for x in layout.gate_x)
    cell.rings[prefix] = RingNeed(device.polarity, gates)

    # collect a landing on every pin
    terminals = []
    for port in ("D", "G", "S", "B"):
        pin = next(r for r in layout.cell.rects if r.layer == "met1_pin" and r.net == port)
        x, y = landing(pin)
        terminals.append(Terminal(nets[port], x + dx, y + dy))
    return terminals


def ring_landing(ring: RingDrawn, net: str) -> Terminal:
    """A landing on the top side of a ring, near its right end."""
    strip = max(ring.metal, key=lambda r: r.y1)
    return Terminal(net, strip.x1 - RING_INSET, (strip.y0 + strip.y1) // 2 // 5 * 5)


def shifted(cell: Cell, part: Cell, dx: int, dy: int):
    """Copy a part's shapes and ring needs into cell, moved by dx and dy."""
    cell.rects.extend(shape.moved(dx, dy) for shape in part.rects)
    cell.rings.update({device: need.moved(dx, dy) for device, need in part.rings.items()})


def draw_well(sizing: NegConverterSizing, rows: Cell, drawn: list[RowDrawn],
              width: int) -> tuple[Cell, list[Terminal]]:
    """M4 and M5's rows centred on width, M3 above their right end, in an n-tap ring on VREG with its n-well."""
    block = Cell("well")
    dx = (width - drawn[0].box.x1) // 2 // 5 * 5
    shifted(block, rows, dx, 0)
    drawn = [row.moved(dx, 0) for row in drawn]
    declare_rings(block, sizing.converter.source_x, drawn)
    terminals = [terminal for row in drawn for terminal in row.terminals]

    # place the load above the rows
    top = max(row.box.y1 for row in drawn)
    terminals += place_device(block, sizing.neg.load, "M3", LOAD_NETS, drawn[0].box.x1, top + GAP)

    # ring the well and run the dummy straps to it
    ring = draw_guard_ring(block, ring_inner(block, "p", "VREG"), "p", "VREG")[0]
    strap_dummies(block, drawn, ring, "VREG")
    terminals.append(ring_landing(ring, "VREG"))
    return block, terminals


def neg_converter_layout(sizing: NegConverterSizing, name: str = "neg_converter") -> Cell:
    """M6 and M7's rows at the bottom, the n-well of M4, M5 and M3 above them, then M1 and M2, in a p-tap ring.

    The two pairs' rows are centred on one another. Every port runs to a met3 trunk beyond the ring, where
    it is labelled, and the drain trunks VCN and VCP are matched between the gate trunks VX and VY.
    """
    cell = Cell(name, list(PORTS))
    converter = sizing.converter

    # draw both pairs' rows apart, to centre them on one another
    source_rows, diode_rows = Cell("sources"), Cell("diodes")
    source, diode = converter.source_x, converter.diode_n
    sources = stack_rows(source_rows, source, pair_rows(source, SOURCE_SIDES), SOURCE_SIDES, "VREG")
    diodes = stack_rows(diode_rows, diode, pair_rows(diode, DIODE_SIDES), DIODE_SIDES, "VSS")
    width = max(sources[0].box.x1, diodes[0].box.x1)

    # place the diode pair at the bottom
    dx = (width - diodes[0].box.x1) // 2 // 5 * 5
    shifted(cell, diode_rows, dx, 0)
    diodes = [row.moved(dx, 0) for row in diodes]
    declare_rings(cell, diode, diodes)
    terminals = [terminal for row in diodes for terminal in row.terminals]

    # stack the well above the diodes
    block, well_terminals = draw_well(sizing, source_rows, sources, width)
    dy = cell.bbox()[3] + GAP - block.bbox()[1]
    shifted(cell, block, 0, dy)
    terminals += [replace(terminal, y=terminal.y + dy) for terminal in well_terminals]

    # stack M1 and M2 above the well, flush with the right edge of what lies below
    right = cell.bbox()[2]
    for device, prefix, nets in ((sizing.neg.bias, "M1", BIAS_NETS), (sizing.neg.control, "M2", CONTROL_NETS)):
        terminals += place_device(cell, device, prefix, nets, right, cell.bbox()[3] + GAP)

    # ring everything on VSS and run the diode pair's dummy straps to it
    ring = draw_guard_ring(cell, ring_inner(cell, "n", "VSS"), "n", "VSS")[0]
    strap_dummies(cell, diodes, ring, "VSS")
    terminals.append(ring_landing(ring, "VSS"))

    # route to trunks beyond the ring, the pairs' drains matched
    order, matched = trunk_order(PORTS, {**SOURCE_SIDES, **DIODE_SIDES})
    trunks = route_trunks(cell, terminals, ring.outer.x1 + TRUNK_GAP, order, matched)
    for port in PORTS:
        cell.label(port, trunks[port])
    check_wells(cell)
    return cell.to_origin()
