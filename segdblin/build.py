"""Build every layout and netlist"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .blocks.bias import BiasSizing
from .blocks.dblin_vga import vga_netlist
from .blocks.neg import NegSizing
from .blocks.neg_converter import NegConverterSizing
from .blocks.rail import RailSizing
from .devices import MimCap, Mosfet, Pnp, PolyRes
from .layout.geometry import Cell
from .layout.mim import MimArray
from .layout.mirror import Mirror
from .layout.mosfet import Device
from .layout.pair import DiffPair, Quad, centroids
from .layout.pnp import PnpArray
from .layout.polyres import ResString
from .layout.stack import TriodeStack
from .netlist import Subcircuit
from .units import um
from .views import Primitive

SAMPLE_NFET = Device(Mosfet("nfet_g5v0d10v5", um(2), um(1), 4))
SAMPLE_PFET = Device(Mosfet("pfet_g5v0d10v5", um(2), um(1), 4))
SAMPLE_PAIR = DiffPair(Mosfet("nfet_g5v0d10v5", um(2), um(1), 4))
SAMPLE_PAIR_P = DiffPair(Mosfet("pfet_g5v0d10v5", um(2), um(1), 4))
SAMPLE_QUAD = Quad(Mosfet("nfet_g5v0d10v5", um(2), um(1), 2), deep_nwell=True)
SAMPLE_MIRROR = Mirror(Mosfet("nfet_g5v0d10v5", um(2), um(1), 2), (1, 4))
SAMPLE_MIRROR_P = Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(1), 2), (2, 3))
SAMPLE_MIM = MimArray(MimCap(um(8), um(8)), 2, 2)

# W and L sit inside one model bin of each device (W 1 to 3 um, L 4 to 8 um), away from its edges
SAMPLE_STACK = TriodeStack(Mosfet("nfet_g5v0d10v5", um(1.5), um(6)), 4)
SAMPLE_STACK_P = TriodeStack(Mosfet("pfet_g5v0d10v5", um(1.5), um(6)), 4)

# the bandgap's 1:8 pair, one unit at the centre of eight, in a ring of sixteen dummies
SAMPLE_PNP = PnpArray(Pnp(), 8)

# a tapped string of eight 1.41 by 10 um segments, a dummy at each end
SAMPLE_RES = ResString(PolyRes(um(1.41), um(10)), 8)


def primitives() -> dict[str, Primitive]:
    """Every cell of the library by name, as the object that draws it."""
    return {
        "sample_nfet_g5v0d10v5": SAMPLE_NFET,
        "sample_pfet_g5v0d10v5": SAMPLE_PFET,
        "sample_pair": SAMPLE_PAIR,
        "sample_pair_p": SAMPLE_PAIR_P,
        "sample_quad_dnw": SAMPLE_QUAD,
        "sample_mirror": SAMPLE_MIRROR,
        "sample_mirror_p": SAMPLE_MIRROR_P,
        "sample_mim": SAMPLE_MIM,
        "sample_stack": SAMPLE_STACK,
        "sample_stack_p": SAMPLE_STACK_P,
        "sample_pnp": SAMPLE_PNP,
        "sample_res": SAMPLE_RES,
        "neg": NegSizing(),
        "neg_converter": NegConverterSizing(),
        "rail": RailSizing(),
        "bias": BiasSizing(),
    }


def netlists() -> dict[str, str]:
    """Every cell that has a netlist and no layout yet, as its SPICE text with its part cells."""
    return {"dblin_vga": vga_netlist()}


def all_cells() -> dict[str, tuple[Cell, Subcircuit]]:
    return {name: primitive.draw(name) for name, primitive in primitives().items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)

    everything = primitives()
    texts = netlists()
    unknown = [name for name in args.cells if name not in everything and name not in texts]
    if unknown:
        print(f"build: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name, primitive in everything.items():
        if args.cells and name not in args.cells:
            continue
        views = primitive.write_views(args.out, name)
        print(f"build: {name}: gds, spice and lef written to {args.out}")
        if views.rings:
            drawn = ", ".join(f"{device} ({x:.3f}, {y:.3f})" for device, (x, y) in centroids(views.cell).items())
            print(f"build: {name}: {len(views.cell.rings)} devices in rings, centroids in um: {drawn}")
    for name, text in texts.items():
        if args.cells and name not in args.cells:
            continue
        path = args.out / "spice" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"build: {name}: spice written to {args.out}, no layout yet")
    return 0


if __name__ == "__main__":
    sys.exit(main())
