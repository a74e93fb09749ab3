"""Rectangles, cells and GDS output"""

from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

from ..tech.sky130 import LAYERS, layer
from ..units import GRID_NM

CUT_LAYERS = ("licon", "mcon", "via", "via2", "via3")


@dataclass(frozen=True)
class Rect:
    """An axis-aligned rectangle in nanometres, with the net it carries."""

    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise KeyError(f"layer '{self.layer}' is not in the sky130 layer table")
        for name in ("x0", "y0", "x1", "y1"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool):
                raise TypeError(f"Rect.{name}: expected whole nanometres, got {value!r}")
            if value % GRID_NM:
                raise ValueError(f"Rect.{name}: {value} nm is off the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"Rect on {self.layer}: empty ({self.x0}, {self.y0}, {self.x1}, {self.y1})")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[float, float]:
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx: int, dy: int, net: str | None = None) -> Rect:
        return replace(self, x0=self.x0 + dx, y0=self.y0 + dy, x1=self.x1 + dx, y1=self.y1 + dy,
                       net=self.net if net is None else net)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass(frozen=True)
class RingNeed:
    """A device that must sit in a guard ring: its polarity and the gate of each finger."""

    polarity: str
    gates: tuple[Rect, ...]

    def moved(self, dx: int, dy: int) -> RingNeed:
        return RingNeed(self.polarity, tuple(gate.moved(dx, dy) for gate in self.gates))


@dataclass
class Cell:
    """A flat cell: rectangles on kit layers, port labels, its ports in order and its ring needs."""

    name: str
    ports: list[str] = field(default_factory=list)
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    rings: dict[str, RingNeed] = field(default_factory=dict)

    def add(self, layer_name: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
        shape = Rect(layer_name, x0, y0, x1, y1, net)
        self.rects.append(shape)
        return shape

    def label(self, text: str, shape: Rect):
        """Label a port on a metal shape, with its pin shape."""
        if shape.layer not in ("li", "met1", "met2", "met3", "met4"):
            raise ValueError(f"port {text}: label on {shape.layer}, not on metal")
        x, y = shape.centre
        x, y = int(x) // GRID_NM * GRID_NM, int(y) // GRID_NM * GRID_NM
        self.labels.append(Label(f"{shape.layer}_label", text, x, y))
        self.rects.append(Rect(f"{shape.layer}_pin", shape.x0, shape.y0, shape.x1, shape.y1, shape.net))

    def place(self, child: Cell, dx: int, dy: int, nets: dict[str, str], prefix: str):
        """Copy a child's shapes, its port nets renamed and its inner nets prefixed."""
        for shape in child.rects:
            if shape.layer.endswith("_pin"):
                continue
            net = shape.net if shape.net is None else nets.get(shape.net, f"{prefix}.{shape.net}")
            self.rects.append(replace(shape.moved(dx, dy), net=net))
        for device, need in child.rings.items():
            self.rings[f"{prefix}.{device}"] = need.moved(dx, dy)

    def bbox(self, layers: tuple[str, ...] | None = None) -> tuple[int, int, int, int]:
        shapes = [r for r in self.rects if layers is None or r.layer in layers]
        if not shapes:
            raise ValueError(f"cell {self.name}: no shapes")
        return (min(r.x0 for r in shapes), min(r.y0 for r in shapes),
                max(r.x1 for r in shapes), max(r.y1 for r in shapes))

    def on(self, layer_name: str, net: str | None = None) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer_name and (net is None or r.net == net)]

    def translated(self, dx: int, dy: int) -> Cell:
        return Cell(self.name, list(self.ports), [r.moved(dx, dy) for r in self.rects],
                    [Label(lb.layer, lb.text, lb.x + dx, lb.y + dy) for lb in self.labels],
                    {device: need.moved(dx, dy) for device, need in self.rings.items()})

    def to_origin(self) -> Cell:
        x0, y0, _, _ = self.bbox()
        return self.translated(-x0, -y0)


def rings_text(cell: Cell) -> str:
    """The ring declaration that segdblin.ringcheck reads, one line a gate."""
    lines = [f"# guard rings that {cell.name} needs, written with the cell's views",
             "# device polarity x0 y0 x1 y1 (um), one line a gate"]
    for device, need in sorted(cell.rings.items()):
        for gate in need.gates:
            lines.append(f"{device} {need.polarity} {gate.x0 / 1000:.3f} {gate.y0 / 1000:.3f} "
                         f"{gate.x1 / 1000:.3f} {gate.y1 / 1000:.3f}")
    return "\n".join(lines) + "\n"


def write_gds(cell: Cell, path: Path):
    """Write one flat cell, with same-layer shapes merged except cuts."""
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    by_layer: dict[str, list] = {}
    for shape in cell.rects:
        by_layer.setdefault(shape.layer, []).append(
            gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000), (shape.x1 / 1000, shape.y1 / 1000)))
    for name in sorted(by_layer):
        number, datatype = layer(name)
        polygons = by_layer[name]
        if name not in CUT_LAYERS:
            polygons = gdstk.boolean(polygons, [], "or", precision=1e-4)
        for polygon in polygons:
            polygon.layer, polygon.datatype = number, datatype
            top.add(polygon)
    for item in cell.labels:
        number, datatype = layer(item.layer)
        top.add(gdstk.Label(item.text, (item.x / 1000, item.y / 1000), layer=number, texttype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
