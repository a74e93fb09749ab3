"""Views of a primitive"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .layout.geometry import Cell, rings_text, write_gds
from .layout.lef import write_lef
from .netlist import Subcircuit, write_spice


@dataclass(frozen=True)
class Views:
    """The cell drawn and where its views were written; rings is None for a cell that needs no ring."""

    cell: Cell
    gds: Path
    spice: Path
    lef: Path
    rings: Path | None


def write_views(cell: Cell, subcircuit: Subcircuit, folder: Path) -> Views:
    """GDS, SPICE and LEF of a cell under folder/gds, spice and lef, and its ring declaration under rings."""
    folder = Path(folder)
    if cell.name != subcircuit.name:
        raise ValueError(f"views: the cell is {cell.name} but the subcircuit is {subcircuit.name}")
    views = Views(cell, folder / "gds" / f"{cell.name}.gds", folder / "spice" / f"{cell.name}.spice",
                  folder / "lef" / f"{cell.name}.lef", folder / "rings" / f"{cell.name}.rings" if cell.rings else None)
    write_gds(cell, views.gds)
    write_spice(subcircuit, views.spice)
    write_lef(cell, views.lef)
    if views.rings:
        views.rings.parent.mkdir(parents=True, exist_ok=True)
        views.rings.write_text(rings_text(cell))
    return views


class Primitive:
    """What every drawn object offers: its layout and netlist under one name, and the three views on disk."""

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        raise NotImplementedError(f"{type(self).__name__} does not draw itself")

    def write_views(self, folder: Path | str, name: str) -> Views:
        cell, subcircuit = self.draw(name)
        return write_views(cell, subcircuit, Path(folder))
