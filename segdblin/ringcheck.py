"""Guard ring continuity check"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .tech.sky130 import layer, rule

# Every point of a ring lies this close (Chebyshev) to a licon on its tap and to an mcon on it
CONTACT_REACH = 1000

GDS_HEADER = b"\x00\x06\x00\x02"
LAYER_NAMES = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "nwell", "nsdm", "psdm")
TAP_KIND = {"n": "p-tap", "p": "n-tap"}
DIFF_IMPLANT = {"n": "nsdm", "p": "psdm"}


class UnreadableInput(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    device: str
    polarity: str
    box: tuple[float, float, float, float]

    @property
    def place(self) -> str:
        x0, y0, x1, y1 = self.box
        return f"({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})"


@dataclass
class RingReport:
    passed: bool = True
    lines: list[str] = field(default_factory=list)
    unreadable: bool = False
    echo: bool = False

    def say(self, line: str):
        self.lines.append(line)
        if self.echo:
            print(line, flush=True)

    @property
    def status(self) -> int:
        return 0 if self.passed else 2 if self.unreadable else 1


def read_declaration(path: Path) -> list[Gate]:
    if not path.is_file():
        raise UnreadableInput(f"no declaration at {path}")
    gates = []
    polarity_of: dict[str, str] = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.split("#")[0].split()
        if not words:
            continue

        # check each field
        where = f"{path}:{number}"
        if len(words) != 6:
            raise UnreadableInput(f"{where}: {len(words)} fields, a gate line has 6")
        device, polarity = words[:2]
        if polarity not in TAP_KIND:
            raise UnreadableInput(f"{where}: polarity '{polarity}' is neither n nor p")
        try:
            x0, y0, x1, y1 = (float(word) for word in words[2:])
        except ValueError:
            raise UnreadableInput(f"{where}: a corner is not a number") from None
        if not all(math.isfinite(value) for value in (x0, y0, x1, y1)) or x1 <= x0 or y1 <= y0:
            raise UnreadableInput(f"{where}: '{' '.join(words[2:])}' is not a rectangle x0 y0 x1 y1")
        if polarity_of.setdefault(device, polarity) != polarity:
            raise UnreadableInput(f"{where}: {device} declared both n and p")
        gates.append(Gate(device, polarity, (x0, y0, x1, y1)))
    if not gates:
        raise UnreadableInput(f"{path} declares no gate")
    return gates


class Drawing:
    """The layers of one flattened GDS top cell, in database units."""

    def __init__(self, path: Path):

        # read one top cell
        if not path.is_file():
            raise UnreadableInput(f"no GDS at {path}")
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise UnreadableInput(f"{path} is not a GDS file")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise UnreadableInput(str(error).split(" in Layout.read")[0]) from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise UnreadableInput(f"{path} has {len(tops)} top cells, the check needs one")

        # The regions read the layout lazily, so it has to outlive them.
        self.layout = layout
        self.dbu = layout.dbu
        self.layers = {name: kdb.Region(tops[0].begin_shapes_rec(layout.layer(*layer(name))))
                       for name in LAYER_NAMES}
        self.gates = self.layers["poly"] & self.layers["diff"]
        self.conductors = {polarity: (self.ring_tap(polarity) & self.layers["li"] & self.layers["met1"]).merged()
                           for polarity in TAP_KIND}

    def ring_tap(self, polarity: str) -> kdb.Region:
        tap, nwell = self.layers["tap"], self.layers["nwell"]
        if polarity == "n":
            return (tap & self.layers["psdm"]) - nwell
        return tap & self.layers["nsdm"] & nwell

    def units(self, nm: int) -> int:
        return round(nm / 1000 / self.dbu)

    def box(self, corners: tuple[float, ...]) -> kdb.Box:
        return kdb.Box(*(round(value / self.dbu) for value in corners))

    def um(self, box: kdb.Box) -> str:
        return " ".join(f"{value * self.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))

    def point(self, box: kdb.Box) -> str:
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f}) um"


def loops_around(region: kdb.Region, gate: kdb.Region) -> list[kdb.Polygon]:
    """Polygons of a merged region with a hole that holds the whole gate."""
    found = []
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (gate - inside).is_empty():
                found.append(polygon)
                break
    return found


def contact_fault(drawing: Drawing, loop: kdb.Polygon, polarity: str) -> str:
    """Where a loop strays beyond CONTACT_REACH of its licons or mcons, or an empty string."""
    ring = kdb.Region(loop)

    # find the loop's own cuts
    tap = drawing.ring_tap(polarity).interacting(ring)
    li = drawing.layers["li"].interacting(ring)
    met1 = drawing.layers["met1"].interacting(ring)
    cuts = (("licon", drawing.layers["licon"].inside(tap & li)),
            ("mcon", drawing.layers["mcon"].inside(li & met1)))

    # measure the reach of each kind
    for name, cut in cuts:
        bare = ring - cut.sized(drawing.units(CONTACT_REACH))
        if not bare.is_empty():
            first = next(iter(bare.each())).bbox()
            return f"has no {name} within {CONTACT_REACH / 1000:.3f} um at {drawing.point(first)}"
    return ""


def why_no_ring(drawing: Drawing, gate: kdb.Region, polarity: str) -> str:
    kind = TAP_KIND[polarity]
    other = "p" if polarity == "n" else "n"
    aside = ""
    if loops_around(drawing.conductors[other], gate):
        aside = f"; the {TAP_KIND[other]} ring around it does not count"

    # find tap within reach
    reach = gate.sized(drawing.units(rule("tap.distance")))
    tap = drawing.ring_tap(polarity)
    near = tap.interacting(reach)
    if near.is_empty():
        return f"missing: no {kind} within {rule('tap.distance') / 1000:.3f} um (tap.distance){aside}"

    # name the open layer
    surrounding = [polygon for polygon in near.each() if gate.bbox().inside(polygon.bbox())]
    if surrounding:
        where = drawing.um(kdb.Region(surrounding).bbox())
        for name, region in (("tap", tap), ("tap under li", tap & drawing.layers["li"])):
            if not loops_around(region, gate):
                return f"open: the {kind} around it ({where}) is not a closed loop of {name}{aside}"
        return f"open: the {kind} around it ({where}) is not a closed loop of tap under li and met1{aside}"

    # look for loops nearby
    beside = [polygon for polygon in drawing.conductors[polarity].interacting(reach).each() if polygon.holes()]
    if beside:
        return f"does not enclose: it lies outside the {kind} ring at ({drawing.um(beside[0].bbox())}){aside}"
    return f"open: {kind} lies within {rule('tap.distance') / 1000:.3f} um but closes no loop around it{aside}"


def check_gate(drawing: Drawing, gate: Gate) -> tuple[str, kdb.Polygon | None]:
    """A failure and no ring, or an empty string and the one ring around the gate."""
    box = drawing.box(gate.box)
    drawn = drawing.gates.overlapping(kdb.Region(box))
    if drawn.is_empty():
        return f"no gate in the GDS at ({drawing.um(box)}) um", None

    # match implant to polarity
    diffusion = drawing.layers["diff"].interacting(drawn)
    wanted = DIFF_IMPLANT[gate.polarity]
    unwanted = DIFF_IMPLANT["p" if gate.polarity == "n" else "n"]
    stray = (diffusion - drawing.layers[wanted]) + (diffusion & drawing.layers[unwanted])
    if not stray.is_empty():
        return (f"implant: its diffusion is not wholly under {wanted} and clear of {unwanted}, "
                f"as a {gate.polarity} device needs"), None

    # count contacted loops
    around = loops_around(drawing.conductors[gate.polarity], drawn)
    faults = [contact_fault(drawing, loop, gate.polarity) for loop in around]
    rings = [loop for loop, fault in zip(around, faults) if not fault]
    kind = TAP_KIND[gate.polarity]
    if len(rings) == 1:
        return "", rings[0]
    if rings:
        places = ", ".join(f"({drawing.um(ring.bbox())})" for ring in rings)
        return f"enclosed by {len(rings)} rings of {kind}: {places}", None
    if around:
        return f"uncontacted: the {kind} ring around it ({drawing.um(around[0].bbox())}) {faults[0]}", None
    return why_no_ring(drawing, drawn, gate.polarity), None


def check_devices(report: RingReport, gates: list[Gate], drawing: Drawing):
    for device in dict.fromkeys(gate.device for gate in gates):
        own = [gate for gate in gates if gate.device == device]
        kind = TAP_KIND[own[0].polarity]
        count = f"{len(own)} gate" + "s" * (len(own) != 1)

        # check gate by gate
        rings = set()
        failed = 0
        for gate in own:
            fault, ring = check_gate(drawing, gate)
            if fault:
                failed += 1
                report.say(f"ring: FAIL {device} gate at {gate.place} um: {fault}")
            else:
                rings.add(drawing.um(ring.bbox()))

        # sum up the device
        if failed:
            report.passed = False
            report.say(f"ring: {device}: {failed} of {count} not in exactly one {kind} ring")
        elif len(rings) == 1:
            report.say(f"ring: {device}: {count} in one {kind} ring ({rings.pop()})")
        else:
            report.passed = False
            places = ", ".join(f"({ring})" for ring in sorted(rings))
            report.say(f"ring: FAIL {device}: its {count} are split over {len(rings)} {kind} rings {places}")


def check_rings(gds: Path, declaration: Path, echo: bool = False) -> RingReport:
    report = RingReport(echo=echo)
    try:
        check_devices(report, read_declaration(Path(declaration)), Drawing(Path(gds)))
    except (UnreadableInput, OSError, UnicodeDecodeError) as error:
        report.passed, report.unreadable = False, True
        report.say(f"ring: FAIL cannot read the input: {error}")
    except Exception as error:
        report.passed = False
        report.say(f"ring: FAIL the check stopped: {type(error).__name__}: {error}")
    report.say(f"ring check: {'PASS' if report.passed else 'FAIL'}")
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m segdblin.ringcheck", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("declaration", type=Path)
    args = parser.parse_args(argv)
    return check_rings(args.gds, args.declaration, echo=True).status


if __name__ == "__main__":
    sys.exit(main())
