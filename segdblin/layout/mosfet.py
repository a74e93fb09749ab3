"""Multi-finger thick-oxide MOSFET"""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Junctions, Mosfet
from ..netlist import Subcircuit
from ..tech.sky130 import rule
from ..views import Primitive
from .geometry import Cell

BUS_WIDTH = 290
PAD_WIDTH = 320

# Gate contacts sit this far above the diffusion, clear of licon.poly_space_diff (235 nm)
GATE_CONTACT_GAP = 250


def cut_row(start: int, stop: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit between start and stop, centred."""
    room = stop - start
    if room < size:
        raise ValueError(f"no room for a {size} nm cut in {room} nm")
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    offset = (room - used) // 2 // 5 * 5
    return [start + offset + index * (size + space) for index in range(count)]


@dataclass(frozen=True)
class Fingers:
    """Gate positions along one diffusion that runs from 0 to right, in nm."""

    gates: tuple[int, ...]
    length: int
    right: int

    @classmethod
    def contacted(cls, device: Mosfet, count: int) -> Fingers:
        """count gates with a contacted column between each two and at both ends."""
        contact = rule("licon.size")
        gate_space = rule("licon.space_gate")
        end_enclosure = rule("licon.diff_enclosure_one_way")
        pitch = device.l.nm + 2 * gate_space + contact
        gates = tuple(end_enclosure + contact + gate_space + index * pitch for index in range(count))
        return cls(gates, device.l.nm, 2 * end_enclosure + contact + count * pitch)

    def contact_x(self, region: int) -> int:
        """Left edge of the contacts of a diffusion region, region 0 left of the first gate."""
        if region == 0:
            return rule("licon.diff_enclosure_one_way")
        return self.gates[region - 1] + self.length + rule("licon.space_gate")

    def junctions(self, width: int, drain_left: list[bool]) -> list[Junctions]:
        """ad, as, pd and ps of every finger, each diffusion region split equally between the fingers beside it.

        A region's perimeter takes its gate edges, and at the ends of the diffusion its end edge too.
        """
        if len(drain_left) != len(self.gates):
            raise ValueError(f"drain_left: {len(drain_left)} entries for {len(self.gates)} fingers")
        edges = [0, *(x for gate in self.gates for x in (gate, gate + self.length)), self.right]
        regions = []
        for index in range(len(self.gates) + 1):
            span = edges[2 * index + 1] - edges[2 * index]
            end = index in (0, len(self.gates))
            sharing = 1 if end else 2
            perimeter = 2 * span + sharing * width + (width if end else 0)
            regions.append((span * width / 1e6 / sharing, perimeter / 1e3 / sharing))
        result = []
        for finger, left_is_drain in enumerate(drain_left):
            left, right = regions[finger], regions[finger + 1]
            drain, source = (left, right) if left_is_drain else (right, left)
            result.append(Junctions(drain[0], source[0], drain[1], source[1]))
        return result


@dataclass(frozen=True)
class Column:
    """Cut rows of a source or drain column on a diffusion from y0 to y1."""

    licon_rows: tuple[int, ...]
    mcon_rows: tuple[int, ...]
    li_y0: int
    li_y1: int

    @classmethod
    def on(cls, y0: int, y1: int) -> Column:
        contact = rule("licon.size")
        end_enclosure = rule("licon.diff_enclosure_one_way")
        licon_rows = cut_row(y0 + end_enclosure, y1 - end_enclosure, contact, rule("licon.space"))
        li_y0 = licon_rows[0] - rule("li.licon_enclosure_one_way")
        li_y1 = licon_rows[-1] + contact + rule("li.licon_enclosure_one_way")
        mcon_rows = cut_row(li_y0, li_y1, rule("mcon.size"), rule("mcon.space"))
        return cls(tuple(licon_rows), tuple(mcon_rows), li_y0, li_y1)

    def draw(self, cell: Cell, x0: int, net: str):
        """Licons, the li strip and mcons of one column whose left edge is x0."""
        contact, mcon = rule("licon.size"), rule("mcon.size")
        for y0 in self.licon_rows:
            cell.add("licon", x0, y0, x0 + contact, y0 + contact, net)
        cell.add("li", x0, self.li_y0, x0 + contact, self.li_y1, net)
        for y0 in self.mcon_rows:
            cell.add("mcon", x0, y0, x0 + mcon, y0 + mcon, net)

    @property
    def metal_y0(self) -> int:
        return self.mcon_rows[0] - rule("met1.mcon_enclosure_one_way")

    @property
    def metal_y1(self) -> int:
        return self.mcon_rows[-1] + rule("mcon.size") + rule("met1.mcon_enclosure_one_way")


def mark_thick_oxide(cell: Cell, polarity: str, x0: int, y0: int, x1: int, y1: int, body: str):
    """Implant markers, HVI and for a p device its n-well, over a diffusion from (x0, y0) to (x1, y1).

    They go with the devices, so a device drawn without its ring is still the thick-oxide device that
    the netlist names.
    """
    margin = rule("hvi.enclose_mv_difftap")
    cell.add("hvi", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    if polarity == "n":
        margin = rule("hvntm.enclose_mv_ndiff")
        cell.add("hvntm", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    else:
        margin = rule("nwell.enclose_mv_pdiff")
        cell.add("nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin, body)


@dataclass(frozen=True)
class MosfetLayout:
    """Drawn positions of one device, for routing at the level above."""

    cell: Cell
    device: Mosfet
    gate_x: tuple[int, ...]
    column_x: tuple[int, ...]


def draw_mosfet(device: Mosfet, name: str, nets: dict[str, str] | None = None) -> MosfetLayout:
    """Draw fingers side by side, source columns down to a bus, drain columns up to one.

    The gate fingers meet in a poly bus above the diffusion, strapped in li to a met1
    pad on the left. The body tap runs under the source bus: p tap for an nfet, and n tap
    in the same n-well for a pfet.
    """
    nets = {"D": "D", "G": "G", "S": "S", "B": "B", **(nets or {})}
    drain, gate, source, body = nets["D"], nets["G"], nets["S"], nets["B"]
    cell = Cell(name, ports=[drain, gate, source, body] if len({drain, gate, source, body}) == 4
                else list(dict.fromkeys([drain, gate, source, body])))

    length, width, fingers = device.l.nm, device.w.nm, device.fingers
    contact = rule("licon.size")
    end_enclosure = rule("licon.diff_enclosure_one_way")
    placed = Fingers.contacted(device, fingers)
    diff_right = placed.right

    # diffusion and gates
    cell.add("diff", 0, 0, diff_right, width)
    licon_y0 = width + GATE_CONTACT_GAP
    poly_bus_y0 = licon_y0 - rule("licon.poly_enclosure_one_way")
    poly_bus_y1 = licon_y0 + contact + rule("licon.poly_enclosure_one_way")
    gate_x = list(placed.gates)
    for x0 in gate_x:
        cell.add("poly", x0, -rule("poly.endcap"), x0 + length, poly_bus_y0, gate)
    cell.add("poly", gate_x[0], poly_bus_y0, gate_x[-1] + length, poly_bus_y1, gate)

    # gate contacts, strap and pad
    gate_licons = []
    for x0 in gate_x:
        cx = x0 + (length - contact) // 2 // 5 * 5
        gate_licons.append(cx)
        cell.add("licon", cx, licon_y0, cx + contact, licon_y0 + contact, gate)
    npc_margin = rule("npc.enclose_poly_licon")
    cell.add("npc", gate_licons[0] - npc_margin, licon_y0 - npc_margin,
             gate_licons[-1] + contact + npc_margin, licon_y0 + contact + npc_margin)
    mcon = rule("mcon.size")
    pad_x1 = end_enclosure - rule("met1.mcon_enclosure") - 2 * rule("met1.space")
    pad_x0 = pad_x1 - PAD_WIDTH
    pad_mcon_x0 = pad_x0 + (PAD_WIDTH - mcon) // 2 // 5 * 5
    cell.add("li", pad_mcon_x0 - 40, licon_y0, gate_licons[-1] + contact + rule("li.licon_enclosure_one_way"),
             licon_y0 + contact, gate)
    cell.add("mcon", pad_mcon_x0, licon_y0, pad_mcon_x0 + mcon, licon_y0 + contact, gate)
    one_way = rule("met1.mcon_enclosure_one_way")
    pad = cell.add("met1", pad_x0, licon_y0 - one_way, pad_x1, licon_y0 + contact + one_way, gate)

    # source and drain columns
    cuts = Column.on(0, width)
    column_top = cuts.metal_y1
    column_bottom = cuts.metal_y0
    drain_bus_y0 = pad.y1 + rule("met1.space")
    source_bus_y1 = column_bottom - rule("met1.space")
    column_x = []
    for column in range(fingers + 1):
        x0 = placed.contact_x(column)
        column_x.append(x0)
        net = source if column % 2 == 0 else drain
        cuts.draw(cell, x0, net)
        m1_x0, m1_x1 = x0 - rule("met1.mcon_enclosure"), x0 + contact + rule("met1.mcon_enclosure")
        if net == source:
            cell.add("met1", m1_x0, source_bus_y1 - BUS_WIDTH, m1_x1, column_top, net)
        else:
            cell.add("met1", m1_x0, column_bottom, m1_x1, drain_bus_y0 + BUS_WIDTH, net)

    # buses
    enclosure = rule("met1.mcon_enclosure")
    source_columns = column_x[0::2]
    drain_columns = column_x[1::2]
    bus_length = PAD_WIDTH - contact - 2 * enclosure
    source_bus = cell.add("met1", source_columns[0] - enclosure, source_bus_y1 - BUS_WIDTH,
                          max(source_columns[-1], source_columns[0] + bus_length) + contact + enclosure,
                          source_bus_y1, source)
    drain_bus = cell.add("met1", drain_columns[0] - enclosure, drain_bus_y0,
                         max(drain_columns[-1], drain_columns[0] + bus_length) + contact + enclosure,
                         drain_bus_y0 + BUS_WIDTH, drain)

    # body tap under the source bus
    tap_height = contact + 2 * one_way
    implant = rule("implant.enclose_difftap")
    tap_y1 = min(source_bus_y1 - BUS_WIDTH - rule("met1.space"), -rule("diff.space_mv_ndiff_ptap"))
    tap_y0 = tap_y1 - tap_height
    if width - tap_y1 > rule("tap.distance"):
        raise ValueError(f"w: {device.w} puts the far diffusion edge more than "
                         f"{rule('tap.distance') / 1000:g} um from the tap (LU.2, LU.3)")
    tap_x0, tap_x1 = pad_x0, diff_right
    cell.add("tap", tap_x0, tap_y0, tap_x1, tap_y1)
    tap_licon_y = tap_y0 + one_way
    tap_cut_margin = rule("licon.tap_enclosure_one_way")
    for x0 in cut_row(tap_x0 + tap_cut_margin, tap_x1 - tap_cut_margin, contact, rule("licon.space")):
        cell.add("licon", x0, tap_licon_y, x0 + contact, tap_licon_y + contact, body)
    cell.add("li", tap_x0 + tap_cut_margin - rule("li.licon_enclosure_one_way"), tap_licon_y,
             tap_x1 - tap_cut_margin + rule("li.licon_enclosure_one_way"), tap_licon_y + contact, body)
    mcon_margin = tap_cut_margin
    mcon_xs = cut_row(tap_x0 + mcon_margin, tap_x1 - mcon_margin, mcon, rule("mcon.space"))
    for x0 in mcon_xs:
        cell.add("mcon", x0, tap_licon_y, x0 + mcon, tap_licon_y + contact, body)
    tap_strap = cell.add("met1", mcon_xs[0] - one_way, tap_y0, mcon_xs[-1] + mcon + one_way, tap_y1, body)

    # implants, wells and thick-oxide markers
    diff_implant, tap_implant = ("nsdm", "psdm") if device.polarity == "n" else ("psdm", "nsdm")
    cell.add(diff_implant, -implant, -implant, diff_right + implant, width + implant)
    cell.add(tap_implant, tap_x0 - implant, tap_y0 - implant, tap_x1 + implant, tap_y1 + implant)
    hvi = rule("hvi.enclose_mv_difftap")
    if device.polarity == "n":
        margin = rule("hvntm.enclose_mv_ndiff")
        cell.add("hvntm", -margin, -margin, diff_right + margin, width + margin)
        cell.add("hvi", tap_x0 - hvi, tap_y0 - hvi, diff_right + hvi, width + hvi)
    else:
        well = rule("nwell.enclose_mv_pdiff")
        well_rect = cell.add("nwell", tap_x0 - well, tap_y0 - well, diff_right + well, width + well, body)
        cell.add("hvi", well_rect.x0, well_rect.y0, well_rect.x1, well_rect.y1)

    for port, shape in ((drain, drain_bus), (gate, pad), (source, source_bus), (body, tap_strap)):
        if port in cell.ports and not any(lb.text == port for lb in cell.labels):
            cell.label(port, shape)
    return MosfetLayout(cell, device, tuple(gate_x), tuple(column_x))


def finger_lines(device: Mosfet, name: str, drain: str, gate: str, source: str, body: str) -> list[str]:
    """One kit instance a finger, in the order draw_mosfet draws them, with its share of the columns.

    Columns alternate source and drain from a source at the left.
    """
    junctions = Fingers.contacted(device, device.fingers).junctions(
        device.w.nm, [finger % 2 == 1 for finger in range(device.fingers)])
    return [device.spice_line(f"{name}_{finger}", drain, gate, source, body, shares)
            for finger, shares in enumerate(junctions)]


@dataclass(frozen=True)
class Device(Primitive):
    """One MOSFET drawn alone: its fingers side by side with their own tap, as a cell with ports D, G, S and B."""

    mosfet: Mosfet

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        cell = draw_mosfet(self.mosfet, name).cell.to_origin()
        mosfet = self.mosfet
        subcircuit = Subcircuit(name, ["D", "G", "S", "B"],
                                title=f"{name}: {mosfet.fingers} fingers of {mosfet.w} by {mosfet.l}")
        for line in finger_lines(mosfet, "M0", "D", "G", "S", "B"):
            subcircuit.add(line)
        return cell, subcircuit
