"""sky130 layers and rules"""

from __future__ import annotations

from dataclasses import dataclass

from ..units import Length

DECKS = {
    "klayout": "libs.tech/klayout/drc/sky130A_mr.drc",
    "lydrc": "libs.tech/klayout/drc/sky130A.lydrc",
    "magic": "libs.tech/magic/sky130A.tech",
    "magic-gds": "libs.tech/magic/sky130A.tech",
}


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int

    @property
    def pair(self) -> tuple[int, int]:
        return (self.number, self.datatype)


# Numbers from the kit's klayout/tech/sky130A.lyp and the GDS section of magic/sky130A.tech
LAYERS = {
    layer.name: layer
    for layer in (
        Layer("dnwell", 64, 18),
        Layer("nwell", 64, 20),
        Layer("diff", 65, 20),
        Layer("tap", 65, 44),
        Layer("poly", 66, 20),
        Layer("licon", 66, 44),
        Layer("li", 67, 20),
        Layer("li_label", 67, 5),
        Layer("li_pin", 67, 16),
        Layer("mcon", 67, 44),
        Layer("met1", 68, 20),
        Layer("met1_label", 68, 5),
        Layer("met1_pin", 68, 16),
        Layer("via", 68, 44),
        Layer("met2", 69, 20),
        Layer("met2_label", 69, 5),
        Layer("met2_pin", 69, 16),
        Layer("via2", 69, 44),
        Layer("met3", 70, 20),
        Layer("met3_label", 70, 5),
        Layer("met3_pin", 70, 16),
        Layer("via3", 70, 44),
        Layer("met4", 71, 20),
        Layer("met4_label", 71, 5),
        Layer("met4_pin", 71, 16),
        Layer("capm", 89, 44),
        Layer("hvi", 75, 20),
        Layer("hvntm", 125, 20),
        Layer("nsdm", 93, 44),
        Layer("psdm", 94, 20),
        Layer("npc", 95, 20),
        Layer("poly_res", 66, 13),
        Layer("rpm", 86, 20),
        Layer("pnp", 82, 44),
        Layer("boundary", 235, 4),
    )
}


@dataclass(frozen=True)
class Cite:
    """Where a value comes from: a rule name and its value in um (um2 for an area).

    deck is "klayout" (libs.tech/klayout/drc/sky130A_mr.drc), "lydrc" (the kit's other
    KLayout deck, sky130A.lydrc), "magic" (the full DRC style of libs.tech/magic/sky130A.tech,
    rule named as in its message) or "magic-gds" (a layer recipe of Magic's GDS output, named
    by its layer or template layer).
    """

    deck: str
    rule: str
    value: float


@dataclass(frozen=True)
class Rule:
    """A rule value in nanometres, or in square nanometres for an area."""

    nm: int
    cites: tuple[Cite, ...]
    kind: str = "min"

    def __post_init__(self):
        if self.kind != "area":
            Length(self.nm)

    @property
    def length(self) -> Length:
        if self.kind == "area":
            raise TypeError("an area rule has no length")
        return Length(self.nm)


def _cites(text: str) -> tuple[Cite, ...]:
    cites = []
    for part in text.split(";"):
        words = part.split()
        cites.append(Cite(words[0], " ".join(words[1:-1]), float(words[-1])))
    return tuple(cites)


def _rule(nm: int, cites: str, kind: str = "min") -> Rule:
    return Rule(nm, _cites(cites), kind)


def _area(um2: float, cites: str) -> Rule:
    return Rule(round(um2 * 1e6), _cites(cites), "area")


# Each value is the stricter of every deck that checks it; the cites give each deck's own value
RULES = {
    # wells
    "nwell.width": _rule(840, "klayout nwell.1 0.84; magic nwell.1 0.84"),
    "nwell.space": _rule(2000, "klayout nwell.2a 1.27; magic nwell.2a 1.27; magic nwell.8 2.0"),
    "nwell.enclose_mv_pdiff": _rule(330, "magic diff/tap.17 0.33"),
    "nwell.enclose_mv_ntap": _rule(330, "magic diff/tap.19 0.33"),
    "nwell.space_mv_ndiff": _rule(340, "magic diff/tap.9 0.34"),
    "nwell.space_mv_ptap": _rule(130, "magic diff/tap.11 0.13"),
    "nwell.space_mv_pdiff_to_ptap": _rule(760, "magic diff/tap.20 + diff/tap.17,19 0.76"),
    "nwell.enclose_pdiff": _rule(180, "magic diff/tap.8 0.18"),
    "nwell.enclose_ntap": _rule(180, "magic diff/tap.10 0.18"),
    "nwell.space_ptap": _rule(130, "magic diff/tap.11 0.13"),
    "nwell.space_lv": _rule(1270, "klayout nwell.2a 1.27; magic nwell.2a 1.27"),
    "nwell.space_lv_mv": _rule(2000, "magic nwell.8 2.0"),
    "dnwell.width": _rule(3000, "klayout dnwell.1 3.0; magic dnwell.2 3.0"),
    "dnwell.space": _rule(6300, "klayout dnwell.2 6.3; magic dnwell.3 6.3"),
    "dnwell.space_nwell": _rule(4500, "magic nwell.7 4.5"),
    "nwell.enclose_dnwell": _rule(400, "magic nwell.5a, 7 0.4"),
    "dnwell.enclose_nwell_hole": _rule(1030, "klayout nwell.6 1.03; magic nwell.5a, 7 1.03"),

    # diffusion and tap
    "diff.width_mv": _rule(290, "klayout difftap.1_a 0.15; magic diff/tap.14 0.29"),
    "tap.width": _rule(150, "klayout difftap.1_c 0.15; magic diff/tap.1 0.15"),
    "diff.space_mv": _rule(300, "klayout difftap.3 0.27; magic diff/tap.15a 0.30"),
    "diff.space_tap_mv": _rule(270, "klayout difftap.3 0.27; magic diff/tap.3 0.27"),
    "tap.space": _rule(270, "klayout difftap.3 0.27; magic diff/tap.3 0.27"),
    "diff.space_mv_ndiff_ptap": _rule(370, "magic diff/tap.15b 0.37"),
    "diff.space": _rule(270, "klayout difftap.3 0.27; magic diff/tap.3 0.27"),
    "tap.area": _area(0.07011, "magic nsd.10b 0.07011; magic psd.10b 0.07011"),
    "tap.distance": _rule(15000, "magic LU.2 15.0; magic LU.3 15.0", kind="max"),

    # poly
    "poly.width": _rule(150, "klayout poly.1a 0.15; magic poly.1a 0.15"),
    "poly.gate_length_mv": _rule(500, "magic poly.13 0.5"),
    "poly.space": _rule(210, "klayout poly.2 0.21; magic poly.2 0.21"),
    "poly.space_diff": _rule(75, "magic poly.4 0.075"),
    "poly.space_tap": _rule(55, "magic poly.5 0.055"),
    "poly.endcap": _rule(130, "magic poly.8 0.13"),
    "diff.extend_past_gate": _rule(250, "magic poly.7 0.25"),

    # p+ poly resistor
    "rpm.width": _rule(1270, "klayout rpm.1a 1.27; magic-gds RPM 1.27"),
    "rpm.space": _rule(840, "klayout rpm.2 0.84"),
    "rpm.enclose_res_poly": _rule(200, "magic-gds RPM 0.2"),
    "psdm.enclose_res_poly": _rule(110, "magic-gds basePSDM 0.11"),
    "npc.enclose_res_poly": _rule(95, "magic-gds NPC 0.095"),
    "res.head": _rule(2160, "magic licon.1c + li.5 2.16"),
    "res.space": _rule(210, "klayout poly.2 0.21; magic poly.2 0.21"),
    "res.space_diff": _rule(480, "magic poly.9 0.48"),
    "res.space_poly": _rule(480, "magic rpm.7 + rpm.3 0.4; magic poly.9 0.48"),
    "res.space_ndiff": _rule(525, "magic rpm.3 + rpm.6 + nsd.5a 0.525"),
    "res.contact_width": _rule(350, "magic licon.1b + 2 * li.5 0.35"),
    "res.contact_area": _area(0.7, "magic licon.1c 0.7"),
    "res.slot_width": _rule(190, "magic-gds CONT 0.19", kind="exact"),
    "res.slot_length": _rule(2000, "magic-gds CONT 2.0", kind="exact"),
    "res.slot_border": _rule(80, "magic-gds CONT 0.08"),
    "res.slot_space": _rule(350, "magic-gds CONT 0.35"),
    "res.width": _rule(350, "magic P+ poly.1a 0.35"),
    "res.marker_overlap": _rule(80, "magic-gds POLYRES 0.08"),

    # licon and npc
    "licon.size": _rule(170, "klayout licon.3 0.17; magic licon.1 0.17", kind="exact"),
    "licon.space": _rule(170, "klayout licon.2 0.17; magic licon.2 0.17"),
    "licon.diff_enclosure": _rule(40, "magic licon.5a 0.04"),
    "licon.diff_enclosure_one_way": _rule(60, "magic licon.5c 0.06"),
    "licon.tap_enclosure_one_way": _rule(120, "magic licon.7 0.12"),
    "licon.space_gate": _rule(55, "magic licon.11 0.055"),
    "licon.poly_enclosure": _rule(50, "magic licon.8 0.05"),
    "licon.poly_enclosure_one_way": _rule(80, "magic licon.8a 0.08"),
    "licon.poly_space_diff": _rule(235, "magic licon.14 0.19; magic licon.9 + psdm.5a 0.235"),
    "licon.space_npc": _rule(90, "klayout licon.4 0.09"),
    "npc.enclose_poly_licon": _rule(100, "magic-gds NPC 0.1"),
    "npc.width": _rule(270, "klayout npc.1 0.27"),
    "npc.space": _rule(270, "klayout npc.2 0.27"),

    # local interconnect
    "li.width": _rule(170, "klayout li.1 0.17; magic li.1 0.17"),
    "li.space": _rule(170, "klayout li.3 0.17; magic li.3 0.17"),
    "li.licon_enclosure_one_way": _rule(80, "klayout li.5 0.08; magic li.5 0.08"),
    "li.area": _area(0.0561, "klayout li.6 0.0561; magic li.6 0.0561"),

    # mcon and metal 1
    "mcon.size": _rule(170, "klayout ct.1_a 0.17; magic mcon.1 0.17", kind="exact"),
    "mcon.space": _rule(190, "klayout ct.2 0.19; magic mcon.2 0.19"),
    "met1.mcon_enclosure": _rule(30, "klayout 791_m1.4 0.03; magic met1.4 0.03"),
    "met1.mcon_enclosure_one_way": _rule(60, "klayout m1.5 0.06; magic met1.5 0.06"),
    "met1.width": _rule(140, "klayout m1.1 0.14; magic met1.1 0.14"),
    "met1.space": _rule(140, "klayout m1.2 0.14; magic met1.2 0.14"),
    "met1.space_wide": _rule(280, "klayout m1.3ab 0.28; magic met1.3b 0.28"),
    "met1.area": _area(0.083, "klayout m1.6 0.083; magic met1.6 0.083"),

    # via and metal 2
    "via.size": _rule(150, "klayout via.1a_a 0.15", kind="exact"),
    "via.space": _rule(170, "klayout via.2 0.17"),
    "met1.via_enclosure": _rule(55, "klayout via.4a 0.055"),
    "met1.via_enclosure_one_way": _rule(85, "klayout via.5a 0.085"),
    "met2.via_enclosure": _rule(55, "klayout m2.4 0.055"),
    "met2.via_enclosure_one_way": _rule(85, "klayout m2.5 0.085"),
    "met2.width": _rule(140, "klayout m2.1 0.14; magic met2.1 0.14"),
    "met2.space": _rule(140, "klayout m2.2 0.14; magic met2.2 0.14"),
    "met2.area": _area(0.0676, "klayout m2.6 0.0676; magic met2.6 0.0676"),

    # via2, metal 3, via3 and metal 4
    "via2.size": _rule(200, "klayout via2.1a_a 0.2", kind="exact"),
    "via2.space": _rule(200, "klayout via2.2 0.2"),
    "met2.via2_enclosure": _rule(40, "klayout via2.4 0.04"),
    "met2.via2_enclosure_one_way": _rule(85, "klayout via2.5 0.085"),
    "met3.via2_enclosure": _rule(65, "klayout m3.4 0.065"),
    "met3.width": _rule(300, "klayout m3.1 0.3; magic met3.1 0.3"),
    "met3.space": _rule(300, "klayout m3.2 0.3; magic met3.2 0.3"),
    "met3.area": _area(0.24, "klayout m3.6 0.24; magic met3.6 0.24"),
    "via3.size": _rule(200, "klayout via3.1_a 0.2", kind="exact"),
    "via3.space": _rule(200, "klayout via3.2 0.2"),
    "met3.via3_enclosure": _rule(60, "klayout via3.4 0.06"),
    "met3.via3_enclosure_one_way": _rule(90, "klayout via3.5 0.09"),
    "met4.via3_enclosure": _rule(65, "klayout m4.3 0.065"),
    "met4.width": _rule(300, "klayout m4.1 0.3; magic met4.1 0.3"),
    "met4.space": _rule(300, "klayout m4.2 0.3; magic met4.2 0.3"),
    "met4.area": _area(0.24, "klayout m4.4a 0.24; magic met4.4a 0.24"),

    # MiM capacitor
    "capm.width": _rule(1000, "klayout capm.1 1.0; magic capm.1 1.0"),
    "capm.side_max": _rule(20000, "lydrc capm.6 20", kind="max"),
    "capm.space": _rule(840, "klayout capm.2a 0.84; magic capm.2a 0.84"),
    "capm.bottom_plate_space": _rule(1200, "klayout capm.2b 1.2"),
    "met3.capm_enclosure": _rule(140, "klayout capm.3 0.14; magic capm.3 0.14"),
    "capm.via3_enclosure": _rule(140, "klayout capm.4 0.14"),
    "capm.space_unrelated_met3": _rule(1340, "klayout capm.11 0.5; magic capm.11 1.34"),

    # implants and thick-oxide markers
    "implant.enclose_difftap": _rule(125, "magic-gds baseNSDM 0.125; magic-gds basePSDM 0.125"),
    "implant.width": _rule(380, "klayout nsdm.2 0.38; klayout psdm.2 0.38"),
    "implant.space": _rule(380, "klayout nsdm.1 0.38; klayout psdm.1 0.38"),
    "hvi.enclose_mv_difftap": _rule(185, "magic-gds thkox_area 0.185"),
    "hvi.width": _rule(600, "klayout hvi.1 0.6"),
    "hvi.space": _rule(700, "klayout hvi.2a 0.7; magic hvi.5 0.7"),
    "hvntm.enclose_mv_ndiff": _rule(185, "magic-gds HVNTM 0.185"),
    "hvntm.space_mv_ptap": _rule(185, "magic-gds hvntm_block 0.185"),
    "hvntm.width": _rule(700, "klayout hvntm.1 0.7; magic hvntm.1 0.7"),
    "hvntm.space": _rule(700, "klayout hvntm.2 0.7; magic hvntm.2 0.7"),
}


def rule(name: str) -> int:
    """The value of a rule in nanometres (square nanometres for an area)."""
    if name not in RULES:
        raise KeyError(f"rule '{name}' is not in the sky130 rule table")
    return RULES[name].nm


def layer(name: str) -> tuple[int, int]:
    if name not in LAYERS:
        raise KeyError(f"layer '{name}' is not in the sky130 layer table")
    return LAYERS[name].pair
