"""Checks that the layout tests share"""

import math

import klayout.db as kdb

from segdblin.tech.sky130 import layer


def assert_ports_on_their_own_metal(cell, ports):
    assert cell.ports == ports
    assert sorted(label.text for label in cell.labels) == sorted(ports)
    for label in cell.labels:
        metal = label.layer.removesuffix("_label")
        under = [r for r in cell.on(metal, label.text) if r.x0 <= label.x <= r.x1 and r.y0 <= label.y <= r.y1]
        assert under, f"{label.text}: no {metal} of its net under the label"


class Regions(dict):
    """Regions by layer name, holding the layout that they read lazily, so that it outlives them."""

    def __init__(self, layout, regions):
        super().__init__(regions)
        self.layout = layout


def drawn_regions(gds, *names):
    """The named layers of a GDS's top cell, flattened, as regions."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return Regions(layout, {name: kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name)))) for name in names})


def inside(inner, outer, margin: int) -> bool:
    """Whether inner lies within outer with at least margin to spare on every side."""
    return (inner.x0 - outer.x0 >= margin and inner.y0 - outer.y0 >= margin
            and outer.x1 - inner.x1 >= margin and outer.y1 - inner.y1 >= margin)


def gap(first, second) -> float:
    """The Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return math.hypot(dx, dy)
