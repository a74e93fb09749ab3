"""Kit devices"""

from __future__ import annotations

from dataclasses import dataclass

from .tech.sky130 import rule
from .units import Length, require, require_count, um

KIT = "sky130"


class KitError(ValueError):
    """A kit or device name that this library does not know."""


@dataclass(frozen=True)
class MosKind:
    name: str
    polarity: str
    l_min: Length
    l_max: Length
    w_min: Length
    w_max: Length

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"


# Bins read from the kit's combined/continuous/models_fet.spice (lmin, lmax,
# wmin, wmax of every bin of the subcircuit), rounded inward to the 5 nm grid.
MOS_KINDS = {
    kind.name: kind
    for kind in (
        MosKind("nfet_g5v0d10v5", "n", um(0.5), um(20.2), um(0.42), um(1010)),
        MosKind("pfet_g5v0d10v5", "p", um(0.5), um(20.2), um(0.42), um(1010)),
        MosKind("nfet_03v3_nvt", "n", um(0.5), um(0.905), um(0.42), um(101)),
    )
}

# cap_mim_m3_1 has no bins: capm.1 sets the smallest side, and capm.6 of the
# kit's sky130A.lydrc deck the largest.
MIM_KIND = "cap_mim_m3_1"
MIM_SIDE_MIN = um(1.0)
MIM_SIDE_MAX = um(20.0)
MIM_MODEL = f"sky130_fd_pr__{MIM_KIND}"


def check_kit(kit: str) -> str:
    if kit != KIT:
        raise KitError(f"kit: '{kit}' is not a kit of this library (only '{KIT}')")
    return kit


@dataclass(frozen=True)
class Junctions:
    """Drain and source diffusion of one finger, as a SPICE line gives them (um2 and um).

    A perimeter includes the gate edge, as the kit's models (perMod = 1) and Magic's extraction take it.
    """

    ad: float
    as_: float
    pd: float
    ps: float

    def __post_init__(self):
        for name in ("ad", "as_", "pd", "ps"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise ValueError(f"{name.rstrip('_')}: expected a size of at least 0, got {value!r}")

    @property
    def spice(self) -> str:
        return f"ad={self.ad:.6g} as={self.as_:.6g} pd={self.pd:.6g} ps={self.ps:.6g}"


def _within(field: str, value: Length, low: Length, high: Length, what: str):
    if value < low:
        raise ValueError(f"{field}: {value} is below {low}, the smallest {what}")
    if value > high:
        raise ValueError(f"{field}: {value} is above {high}, the largest {what}")


@dataclass(frozen=True)
class Mosfet:
    """One MOSFET of the kit, with the width of each finger."""

    device: str
    w: Length
    l: Length
    fingers: int = 1
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.device not in MOS_KINDS:
            known = ", ".join(MOS_KINDS)
            raise KitError(f"device: '{self.device}' is not a MOSFET of {self.kit} ({known})")
        require("w", self.w, Length)
        require("l", self.l, Length)
        require_count("fingers", self.fingers)
        kind = self.kind
        _within("l", self.l, kind.l_min, kind.l_max, f"length of a {self.device} model bin")
        _within("w", self.w, kind.w_min, kind.w_max, f"finger width of a {self.device} model bin")

    @property
    def kind(self) -> MosKind:
        return MOS_KINDS[self.device]

    @property
    def polarity(self) -> str:
        return self.kind.polarity

    @property
    def total_width(self) -> Length:
        return self.w * self.fingers

    def spice_line(self, name: str, drain: str, gate: str, source: str, body: str,
                   junctions: Junctions | None = None) -> str:
        line = (f"X{name} {drain} {gate} {source} {body} {self.kind.model} "
                f"L={self.l.microns:g} W={self.w.microns:g} nf=1")
        return f"{line} {junctions.spice}" if junctions else line


@dataclass(frozen=True)
class MimCap:
    """One cap_mim_m3_1 unit, w by l of capm."""

    w: Length
    l: Length
    device: str = MIM_KIND
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.device != MIM_KIND:
            raise KitError(f"device: '{self.device}' is not a MiM capacitor of {self.kit} ({MIM_KIND})")
        require("w", self.w, Length)
        require("l", self.l, Length)
        _within("w", self.w, MIM_SIDE_MIN, MIM_SIDE_MAX, "side of a capm unit")
        _within("l", self.l, MIM_SIDE_MIN, MIM_SIDE_MAX, "side of a capm unit")

    def spice_line(self, name: str, top: str, bottom: str) -> str:
        return f"X{name} {top} {bottom} {MIM_MODEL} W={self.w.microns:g} L={self.l.microns:g}"


# The kit's vertical PNPs come in fixed emitter sizes, each a model of its own
# (combined/continuous/models_bjt.spice); the reference uses the 3.4 by 3.4 um one.
@dataclass(frozen=True)
class PnpKind:
    name: str
    emitter_w: Length
    emitter_l: Length

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"


PNP_KINDS = {kind.name: kind for kind in (PnpKind("pnp_05v5_W3p40L3p40", um(3.4), um(3.4)),)}


@dataclass(frozen=True)
class Pnp:
    """One vertical PNP of the kit: a p+ emitter in an n-well base, the substrate as collector."""

    device: str = "pnp_05v5_W3p40L3p40"
    emitter_w: Length = um(3.4)
    emitter_l: Length = um(3.4)
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.device not in PNP_KINDS:
            known = ", ".join(PNP_KINDS)
            raise KitError(f"device: '{self.device}' is not a PNP of {self.kit} ({known})")
        require("emitter_w", self.emitter_w, Length)
        require("emitter_l", self.emitter_l, Length)
        kind = self.kind
        for field_name, size in (("emitter_w", kind.emitter_w), ("emitter_l", kind.emitter_l)):
            value = getattr(self, field_name)
            if value != size:
                raise ValueError(f"{field_name}: {value} is not {size}, the only emitter side of {self.device}")

    @property
    def kind(self) -> PnpKind:
        return PNP_KINDS[self.device]

    @property
    def emitter_area_um2(self) -> float:
        return self.emitter_w.microns * self.emitter_l.microns

    def spice_line(self, name: str, collector: str, base: str, emitter: str) -> str:
        return f"X{name} {collector} {base} {emitter} {self.kind.model}"


# res_high_po comes in these widths, each a subcircuit of the kit named by its width
# (combined/rescap/sky130_fd_pr__model__res.model.spice), which is also how Magic extracts them.
RES_KIND = "res_high_po"
RES_WIDTHS = (um(0.35), um(0.69), um(1.41), um(2.85), um(5.73))

# Magic reads the body as the marker less 80 nm at each end and holds it to P+ poly.1a (0.35 um)
RES_LENGTH_MIN = Length(rule("res.width") + 2 * rule("res.marker_overlap"))
RES_LENGTH_MAX = um(1000)

# A length on 10 nm keeps half of it on the 5 nm grid, so a segment can be centred on a line of symmetry
RES_LENGTH_GRID = 10


@dataclass(frozen=True)
class PolyRes:
    """One res_high_po segment, w by l of its body (the poly resistor marker)."""

    w: Length
    l: Length
    device: str = RES_KIND
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.device != RES_KIND:
            raise KitError(f"device: '{self.device}' is not a poly resistor of {self.kit} ({RES_KIND})")
        require("w", self.w, Length)
        require("l", self.l, Length)
        if self.w not in RES_WIDTHS:
            widths = ", ".join(str(width) for width in RES_WIDTHS)
            raise ValueError(f"w: {self.w} is not a width of {RES_KIND} ({widths})")
        _within("l", self.l, RES_LENGTH_MIN, RES_LENGTH_MAX, f"body length of a {RES_KIND} segment")
        if self.l.nm % RES_LENGTH_GRID:
            raise ValueError(f"l: {self.l} is off the {RES_LENGTH_GRID} nm grid of a segment's length")

    @property
    def model(self) -> str:
        whole, fraction = divmod(self.w.nm, 1000)
        return f"sky130_fd_pr__{RES_KIND}_{whole}p{fraction // 10:02d}"

    def spice_line(self, name: str, first: str, second: str, body: str) -> str:
        return f"X{name} {first} {second} {body} {self.model} L={self.l.microns:g}"
