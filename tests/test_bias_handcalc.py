"""Constant-gm current of the bias against the square law"""

import math

import numpy as np
import pytest

from segdblin.blocks.bias import BiasSizing, bias_subcircuit
from segdblin.handcalc import HandCalcError, agree, constant_gm_current, square_law_fit
from segdblin.layout.mosfet import finger_lines
from segdblin.ngspice import ONE_THREAD, OutputError, library_path, parse_table, read_figures, run_deck

CORNER = "tt"
TEMPERATURE = 27
SUPPLY = 3.3
TOLERANCE = 0.25
SWEEP = (0.3, 1.5, 0.001)


def instances(sizing):
    """The instance names of MN's diode and of MM, told apart by their nets in the bias's subcircuit."""
    diode, wide = [], []
    for line in bias_subcircuit(sizing).lines:
        name, drain, gate, source = line.split()[:4]
        if drain == gate == "NG" and source == "VSS":
            diode.append(name)
        elif gate == "NG" and source == "RS":
            wide.append(name)
    fingers = (sizing.sink.ratio[0] * sizing.sink.unit.fingers, sizing.wide.fingers)
    if (len(diode), len(wide)) != fingers:
        raise OutputError(f"bias: {len(diode)} diode and {len(wide)} MM fingers found, the sizing has {fingers}")
    return diode, wide


def ratio(sizing):
    """m, the W/L of MM over that of MN's diode."""
    unit, wide = sizing.sink.unit, sizing.wide
    return (wide.w.nm / wide.l.nm * wide.fingers) / (unit.w.nm / unit.l.nm * unit.fingers * sizing.sink.ratio[0])


def probe(name, model):
    return f"@m.xbias.{name.lower()}.m{model}[id]"


def operating_deck(sizing, diode, wide):
    model = sizing.sink.unit.kind.model
    return "\n".join([
        f"Bias alone, {CORNER}, {TEMPERATURE} C, {SUPPLY:g} V",
        f".lib {library_path()} {CORNER}",
        ".option rshunt=1e12",
        bias_subcircuit(sizing).text(),
        f"VDD vdd 0 {SUPPLY:g}",
        "VIREF iref 0 0",
        "XBIAS vdd 0 vbias core iref bias",
        ".control",
        ONE_THREAD,
        f"option temp={TEMPERATURE}",
        "op",
        *[f'echo "diode{index} = $&{probe(name, model)}"' for index, name in enumerate(diode)],
        *[f'echo "wide{index} = $&{probe(name, model)}"' for index, name in enumerate(wide)],
        'echo "rs = $&v(xbias.rs)"',
        'echo "ng = $&v(xbias.ng)"',
        "echo bias.end",
        ".endc",
        ".end",
    ]) + "\n"


def sweep_deck(sizing):
    """One unit of MN as a diode, so that it sits in saturation as the core's diode does."""
    return "\n".join([
        f"One unit of MN swept, {CORNER}, {TEMPERATURE} C",
        f".lib {library_path()} {CORNER}",
        ".option rshunt=1e12",
        *finger_lines(sizing.sink.unit, "UNIT", "gate", "gate", "0", "0"),
        f"VGATE gate 0 {SWEEP[0]:g}",
        ".control",
        ONE_THREAD,
        f"option temp={TEMPERATURE}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VGATE {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}",
        "wrdata unit.txt i(vgate)",
        "echo unit.end",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    """The core's current, R and m from the bias, and K of its diode from the unit's sweep."""
    folder = tmp_path_factory.mktemp("bias_handcalc")
    sizing = BiasSizing()
    diode, wide = instances(sizing)

    # read the operating point
    print(f"bias alone at {CORNER}, {TEMPERATURE} C, {SUPPLY:g} V, IREF on 0 V: running", flush=True)
    names = [f"diode{index}" for index in range(len(diode))] + [f"wide{index}" for index in range(len(wide))]
    figures = read_figures(run_deck(folder / "op", "bias.sp", operating_deck(sizing, diode, wide), "bias.end"),
                           names + ["rs", "ng"])
    current = sum(figures[f"diode{index}"] for index in range(len(diode)))
    wide_current = sum(figures[f"wide{index}"] for index in range(len(wide)))
    if current <= 0 or wide_current <= 0 or figures["rs"] <= 0:
        raise OutputError(f"bias: the core carries no current (diode {current:g} A, MM {wide_current:g} A, "
                          f"V(RS) {figures['rs']:g} V)")

    # fit the unit near its share of the diode's current
    print(f"one unit of MN swept from {SWEEP[0]:g} to {SWEEP[1]:g} V: running", flush=True)
    run_deck(folder / "unit", "unit.sp", sweep_deck(sizing), "unit.end")
    table = parse_table(folder / "unit" / "unit.txt", None, ["i(vgate)"])
    steps = int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1
    if not np.allclose(table["v-sweep"], SWEEP[0] + SWEEP[2] * np.arange(steps), atol=1e-6):
        raise OutputError("unit sweep does not match the deck")
    units = sizing.sink.ratio[0]
    k_unit, threshold = square_law_fit(table["v-sweep"], -table["i(vgate)"], current / units)

    return {
        "current": current,
        "wide_current": wide_current,
        "rs": figures["rs"],
        "ng": figures["ng"],
        "resistance": figures["rs"] / wide_current,
        "k": k_unit * units,
        "threshold": threshold,
        "ratio": ratio(sizing),
    }


def test_core_current_against_the_square_law(core):
    """The current in MN's diode against 2 (1 - 1/sqrt(m))^2 / (K R^2), at tt, 27 C and 3.3 V.

    The bias runs alone with IREF on a 0 V source to VSS. The diode's current is the sum of its fingers' [id],
    and R is V(RS) over the sum of MM's fingers' [id], the stack's large-signal resistance at the operating point.
    K of the diode is that of one unit of MN times the units in the diode: the unit, as a diode so that it is in
    saturation at V_DS = V_GS, is swept at the same temperature, and a straight line is fitted to sqrt(I)
    against V_GS over the points from half to twice the unit's share of the core current. K is twice the line's
    slope squared, which is g_m^2 / 2I averaged over that range, and m is MM's W/L over the diode's.

    The core runs in moderate inversion (V_GS below the model's V_th), where g_m/I lies above the square law's
    and the body effect of MM, whose source sits on RS, goes unmodelled. In the last run, at m = 4, the core
    carried 1.498 uA against 1.343 uA by hand (+11.5 %), with K 250 uA/V2 and R 38.6 kOhm. The test holds 25 %,
    which a current off by a factor of 2, m = 2 or R halved would all exceed.
    """
    m = core["ratio"]
    hand = constant_gm_current(core["k"], core["resistance"], m)
    print(f"diode {core['current'] * 1e6:.4f} uA, MM {core['wide_current'] * 1e6:.4f} uA, "
          f"V(NG) {core['ng']:.4f} V, V(RS) {core['rs'] * 1e3:.2f} mV")
    print(f"R {core['resistance'] / 1e3:.2f} kOhm, K {core['k'] * 1e6:.2f} uA/V2, "
          f"fitted V_th {core['threshold']:.4f} V, m {m:g}")
    print(f"g_m R {math.sqrt(2 * core['k'] * core['current']) * core['resistance']:.4f} "
          f"against 2 (1 - 1/sqrt(m)) = {2 * (1 - 1 / math.sqrt(m)):.4f}")
    print(agree("core current (A)", core["current"], hand, TOLERANCE))


@pytest.mark.parametrize("change", ["m = 2", "R halved", "current doubled", "current halved"])
def test_a_wrong_core_is_refused(core, change):
    k, resistance, m, current = core["k"], core["resistance"], core["ratio"], core["current"]
    hand, simulated = {
        "m = 2": (constant_gm_current(k, resistance, 2), current),
        "R halved": (constant_gm_current(k, resistance / 2, m), current),
        "current doubled": (constant_gm_current(k, resistance, m), 2 * current),
        "current halved": (constant_gm_current(k, resistance, m), current / 2),
    }[change]
    print(f"{change}: simulated {simulated * 1e6:.4f} uA against {hand * 1e6:.4f} uA by hand")
    with pytest.raises(HandCalcError, match="tolerance 25 %"):
        agree("core current (A)", simulated, hand, TOLERANCE)
