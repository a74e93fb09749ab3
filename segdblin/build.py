"""Build every layout and netlist"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .devices import MimCap, Mosfet
from .layout.geometry import Cell, write_gds
from .layout.lef import write_lef
from .layout.mim import MimArray, mim_cell
from .layout.mirror import Mirror, mirror_cell
from .layout.mosfet import draw_mosfet, finger_lines
from .layout.pair import DiffPair, Quad, centroids, pair_cell, quad_cell, rings_text
from .layout.stack import TriodeStack, stack_cell
from .netlist import Subcircuit, write_spice
from .units import um

SAMPLE_NFET = Mosfet("nfet_g5v0d10v5", um(2), um(1), 4)
SAMPLE_PFET = Mosfet("pfet_g5v0d10v5", um(2), um(1), 4)
SAMPLE_PAIR = DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(1), 4))
SAMPLE_PAIR_P = DiffPair(Mosfet("pfet_g5v0d10v5", um(2), um(1), 4))
SAMPLE_QUAD = Quad(Mosfet("nfet_g5v0d10v5", um(2), um(1), 2), deep_nwell=True)
SAMPLE_MIRROR = Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(1), 2), (1, 4))
SAMPLE_MIRROR_P = Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(1), 2), (2, 3))
SAMPLE_MIM = MimArray(MimCap(um(8), um(8)), 2, 2)

# W and L sit inside one model bin of each device (W 1 to 3 um, L 4 to 8 um), away from its edges
SAMPLE_STACK = TriodeStack(Mosfet("nfet_g5v0d10v5", um(1.5), um(6)), 4)
SAMPLE_STACK_P = TriodeStack(Mosfet("pfet_g5v0d10v5", um(1.5), um(6)), 4)


def mosfet_sample(device: Mosfet) -> tuple[Cell, Subcircuit]:
    name = f"sample_{device.device}"
    cell = draw_mosfet(device, name).cell.to_origin()
    subcircuit = Subcircuit(name, ["D", "G", "S", "B"],
                            title=f"{name}: {device.fingers} fingers of {device.w} by {device.l}")
    for line in finger_lines(device, "M0", "D", "G", "S", "B"):
        subcircuit.add(line)
    return cell, subcircuit


def all_cells() -> dict[str, tuple[Cell, Subcircuit]]:
    from .blocks.neg import neg_cell

    cells = {}
    makers = (
        lambda: mosfet_sample(SAMPLE_NFET),
        lambda: mosfet_sample(SAMPLE_PFET),
        lambda: pair_cell("sample_pair", SAMPLE_PAIR),
        lambda: pair_cell("sample_pair_p", SAMPLE_PAIR_P),
        lambda: quad_cell("sample_quad_dnw", SAMPLE_QUAD),
        lambda: mirror_cell("sample_mirror", SAMPLE_MIRROR),
        lambda: mirror_cell("sample_mirror_p", SAMPLE_MIRROR_P),
        lambda: mim_cell("sample_mim", SAMPLE_MIM),
        lambda: stack_cell("sample_stack", SAMPLE_STACK),
        lambda: stack_cell("sample_stack_p", SAMPLE_STACK_P),
        neg_cell,
    )
    for maker in makers:
        cell, subcircuit = maker()
        cells[cell.name] = (cell, subcircuit)
    return cells


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)

    cells = all_cells()
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        print(f"build: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name, (cell, subcircuit) in cells.items():
        if args.cells and name not in args.cells:
            continue
        write_gds(cell, args.out / "gds" / f"{name}.gds")
        write_spice(subcircuit, args.out / "spice" / f"{name}.spice")
        write_lef(cell, args.out / "lef" / f"{name}.lef")
        print(f"build: {name}: gds, spice and lef written to {args.out}")
        if cell.rings:
            declaration = args.out / "rings" / f"{name}.rings"
            declaration.parent.mkdir(parents=True, exist_ok=True)
            declaration.write_text(rings_text(cell))
            drawn = ", ".join(f"{device} ({x:.3f}, {y:.3f})" for device, (x, y) in centroids(cell).items())
            print(f"build: {name}: {len(cell.rings)} devices in rings, centroids in um: {drawn}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
