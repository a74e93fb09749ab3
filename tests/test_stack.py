import re
from pathlib import Path

import pytest

from segdblin import build
from segdblin.devices import Mosfet
from segdblin.handcalc import HandCalcError, agree
from segdblin.layout.geometry import Rect
from segdblin.layout.ring import Box, strip_width
from segdblin.layout.stack import GATE_GAP, PORTS, TriodeStack, draw_stack, farthest_from_ring
from segdblin.modelcard import read_bin
from segdblin.ngspice import OutputError, RunError, read_figures, run_kept
from segdblin.tech.sky130 import rule
from segdblin.units import um

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/stack.sp"
INCLUDE = "build/spice/sample_stack.spice"
NFET = Mosfet("nfet_g5v0d10v5", um(1.5), um(6))
PFET = Mosfet("pfet_g5v0d10v5", um(1.5), um(6))

# Bias of the hand calculation, fixed before the first run and held by benches/stack.sp
V_GS = 1.8
V_DS = 0.05

# The simple triode equation leaves out terms that all raise the simulated resistance. Estimated
# from the card at this bias, mobility degradation by ua and ub gives about 6 %, the inversion
# charge centroid about 4 %, the series rdsw about 1.5 % and body effect with V_DS/2 on the upper
# devices about 1.5 %. They add up to about 13 %, so the comparison holds 20 %, which still
# refuses a factor of 2.
TOLERANCE = 0.20

FIGURES = ("stack_resistance", "vth_bottom", "vth_top")


@pytest.mark.parametrize("count, error, message", [
    (True, TypeError, "count: expected a whole number, got True"),
    (1.5, TypeError, "count: expected a whole number, got 1.5"),
    (0, ValueError, "count: 0 is below 1"),
    (-2, ValueError, "count: -2 is below 1"),
])
def test_count_refused(count, error, message):
    print(f"stack: count {count!r} is refused")
    with pytest.raises(error, match=re.escape(message)):
        TriodeStack(NFET, count)


def test_fingers_and_device_refused():
    print("stack: a device of two fingers, or no Mosfet, is refused")
    with pytest.raises(ValueError, match="device.fingers: 2"):
        TriodeStack(Mosfet("nfet_g5v0d10v5", um(1.5), um(6), 2), 4)
    with pytest.raises(TypeError, match="device: expected Mosfet"):
        TriodeStack("nfet_g5v0d10v5", 4)


@pytest.mark.parametrize("device", [NFET, PFET], ids=["nfet", "pfet"])
@pytest.mark.parametrize("count", [1, 2, 4])
def test_subcircuit_chains_the_devices(device, count):
    subcircuit = TriodeStack(device, count).draw("s")[1]
    print("\n".join(subcircuit.lines))
    assert subcircuit.ports == ["R1", "R2", "G", "B"] == PORTS
    words = [line.split() for line in subcircuit.lines]
    assert [w[0] for w in words] == [f"XM_{index}" for index in range(count)]
    assert all(w[2] == "G" and w[4] == "B" for w in words)
    assert all(w[5] == f"sky130_fd_pr__{device.device}" and "L=6" in w and "W=1.5" in w for w in words)

    # each device starts where the one before ends, from R1 to R2
    assert words[0][1] == "R1" and words[-1][3] == "R2"
    for before, after in zip(words, words[1:]):
        assert before[3] == after[1] and re.fullmatch(r"N\d+", before[3])
    inner = [w[3] for w in words[:-1]]
    assert len(set(inner)) == count - 1
    assert not any("m=" in line.lower() for line in subcircuit.lines)


@pytest.mark.parametrize("device", [NFET, PFET], ids=["nfet", "pfet"])
def test_layout_ports_gates_and_ring(device):
    cell = draw_stack("s", TriodeStack(device, 4))
    (diff,) = cell.on("diff")
    gates = sorted(cell.rings["M"].gates, key=lambda g: g.x0)
    print(f"{device.device}: diffusion {diff}, gates at {[g.x0 for g in gates]} nm")

    # ports labelled once each, B on the ring's metal
    assert sorted(label.text for label in cell.labels) == sorted(PORTS)
    assert cell.ports == PORTS
    (b_label,) = [label for label in cell.labels if label.text == "B"]
    assert b_label.layer == "met1_label"

    # gates at poly spacing over the diffusion, every one on G
    assert set(cell.rings) == {"M"} and cell.rings["M"].polarity == device.polarity
    assert len(gates) == 4
    assert all(g.y0 == diff.y0 and g.y1 == diff.y1 and g.width == device.l.nm for g in gates)
    assert [b.x0 - a.x1 for a, b in zip(gates, gates[1:])] == [GATE_GAP] * 3 == [rule("poly.space")] * 3
    fingers = [r for r in cell.on("poly") if r.y0 < diff.y0 and r.y1 > diff.y1]
    assert len(fingers) == 4 and {r.net for r in fingers} == {"G"}

    # diffusion contacted at the two ends only, past the gates by poly.7 at least
    diff_licons = [r for r in cell.on("licon")
                   if diff.x0 <= r.x0 and r.x1 <= diff.x1 and diff.y0 <= r.y0 and r.y1 <= diff.y1]
    assert {r.net for r in diff_licons} == {"R1", "R2"}
    assert max(r.x1 for r in diff_licons if r.net == "R1") < gates[0].x0
    assert min(r.x0 for r in diff_licons if r.net == "R2") > gates[-1].x1
    assert gates[0].x0 - diff.x0 >= rule("diff.extend_past_gate")
    assert diff.x1 - gates[-1].x1 >= rule("diff.extend_past_gate")

    # body: the ring, and for a pfet its own well on B
    taps = cell.on("tap")
    assert len(taps) == 4
    if device.polarity == "p":
        wells = cell.on("nwell")
        assert {r.net for r in wells} == {"B"}
        assert cell.on("nsdm") and not cell.on("hvntm")
    else:
        assert not cell.on("nwell") and cell.on("hvntm")


def test_trunks_carry_the_three_other_ports():
    cell = draw_stack("s", TriodeStack(NFET, 4))
    trunks = {r.net: r for r in cell.on("met3")}
    ring_right = max(r.x1 for r in cell.on("tap"))
    print(f"stack: trunks {sorted((net, r.x0) for net, r in trunks.items())}, ring ends at {ring_right}")
    assert set(trunks) == {"R1", "R2", "G"}
    assert all(r.x0 > ring_right for r in trunks.values())
    assert sorted(label.text for label in cell.labels if label.layer == "met3_label") == ["G", "R1", "R2"]


def test_stack_junctions_against_hand_calculation():
    # The end columns are 0.06 + 0.17 + 0.055 = 0.285 um wide, the nodes between the gates 0.21 um
    # (poly.2) shared by two devices: 0.285 * 1.5 = 0.4275 um2 and 0.57 + 2 * 1.5 = 3.57 um at an
    # end, 0.21 * 1.5 / 2 = 0.1575 um2 and (0.42 + 2 * 1.5) / 2 = 1.71 um a side inside.
    lines = TriodeStack(NFET, 3).draw("s")[1].lines
    print("\n".join(lines))
    found = [{key: float(value) for key, value in (word.split("=") for word in line.split()[6:])
              if key in ("ad", "as", "pd", "ps")} for line in lines]
    end, inner = (0.4275, 3.57), (0.1575, 1.71)
    expected = [(end, inner), (inner, inner), (inner, end)]
    for line, sizes, (drain, source) in zip(lines, found, expected):
        assert (sizes["ad"], sizes["pd"]) == pytest.approx(drain), line
        assert (sizes["as"], sizes["ps"]) == pytest.approx(source), line


@pytest.mark.parametrize("flip", [False, True])
def test_farthest_from_ring_takes_the_nearer_side(flip):
    print(f"the ring is closer in y than in x, flipped {flip}")
    diff = Rect("diff", 0, 0, 20000, 2000)
    inner = Box(-1000, -3000, 21000, 4000)
    if flip:
        diff = Rect("diff", 0, 0, 2000, 20000)
        inner = Box(-3000, -1000, 4000, 21000)
    assert farthest_from_ring(diff, inner) == 3500


def test_farthest_from_ring_off_centre():
    print("a diffusion to one side of the ring: its edge nearest the ring's middle is the farthest point")
    assert farthest_from_ring(Rect("diff", 0, 0, 1000, 1000), Box(-100, -100, 9900, 9900)) == 1100


def test_a_stack_too_wide_for_its_ring_refused():
    print("stack: six 6 um gates, W 27.89 um drawn, 27.895 um refused (LU.2, LU.3)")
    cell = draw_stack("s", TriodeStack(Mosfet("nfet_g5v0d10v5", um(27.89), um(6)), 6))
    taps = cell.on("tap")
    (diff,) = cell.on("diff")
    inner = Box(min(r.x0 for r in taps) + strip_width(), min(r.y0 for r in taps) + strip_width(),
                max(r.x1 for r in taps) - strip_width(), max(r.y1 for r in taps) - strip_width())
    reach = farthest_from_ring(diff, inner)
    print(f"stack: W 27.89 um reaches {reach} nm")
    assert rule("tap.distance") - 5 <= reach <= rule("tap.distance")
    with pytest.raises(ValueError, match=r"w: 27.895 um .* 15.002 um from the ring.*\(LU.2, LU.3\)"):
        draw_stack("s", TriodeStack(Mosfet("nfet_g5v0d10v5", um(27.895), um(6)), 6))


def hand_resistance(stack: TriodeStack, v_gs: float) -> tuple[float, dict[str, float]]:
    """count * L_eff / (K * W_eff * (V_GS - V_th)) from the device's bin of the model card.

    K and V_th come from the bin's u0 and vth0 with their length and width terms at L_eff and W_eff,
    because a bin's printed u0 alone can be far from the device's (0.0157 against 0.0475 m2/Vs in
    nhv_model.56 at L 0.5 um and W 0.42 um).
    """
    card = read_bin(stack.device.device, stack.device.l, stack.device.w)
    k, v_th = card.k_sized, card.sized("vth0")
    if v_gs <= v_th:
        raise ValueError(f"V_GS {v_gs} V is not above V_th {v_th:.4f} V")
    values = {"bin": card.number, "u0": card.u0, "u0_sized": card.sized("u0"), "toxe": card.toxe, "k": k,
              "vth0": card.vth0, "vth0_sized": v_th, "l_eff": card.l_eff, "w_eff": card.w_eff}
    return stack.count * card.l_eff / (k * card.w_eff * (v_gs - v_th)), values


@pytest.fixture(scope="module")
def deck_output(tmp_path_factory):
    out = tmp_path_factory.mktemp("stack")
    assert build.main(["--out", str(out), "sample_stack"]) == 0
    for held in (f"VHIGH high 0 {V_DS:g}", f"VGATE gate 0 {V_GS:g}"):
        assert held in BENCH.read_text(), f"{BENCH} has no '{held}'"
    return run_kept(BENCH, out, {INCLUDE: out / "spice/sample_stack.spice"}, "vth_top")


def read_stack(text: str) -> dict[str, float]:
    figures = read_figures(text, list(FIGURES))
    if figures["stack_resistance"] <= 0:
        raise OutputError(f"stack_resistance: {figures['stack_resistance']:g} ohm is not positive")
    return figures


def test_sample_stack_resistance_against_hand_calculation(deck_output):
    figures = read_stack(deck_output)
    hand, values = hand_resistance(build.SAMPLE_STACK, V_GS)
    simulated = figures["stack_resistance"]
    print(f"sample_stack at V_GS {V_GS} V, V_DS {V_DS * 1e3:g} mV, tt, 27 C")
    print(f"model card bin {values['bin']}: u0 {values['u0']:.6g} ({values['u0_sized']:.6g} at this size), "
          f"toxe {values['toxe']:g} m, K {values['k'] * 1e6:.2f} uA/V2, vth0 {values['vth0']:.5g} "
          f"({values['vth0_sized']:.5g} V at this size), L_eff {values['l_eff'] * 1e6:.4f} um, "
          f"W_eff {values['w_eff'] * 1e6:.4f} um")
    print(f"simulated V_th {figures['vth_bottom']:.4f} V bottom, {figures['vth_top']:.4f} V top")
    print(agree("sample_stack resistance (ohm)", simulated, hand, TOLERANCE))


@pytest.mark.parametrize("factor", [1 + TOLERANCE + 0.001, 1 - TOLERANCE - 0.001, 2.0, 0.5])
def test_a_figure_past_the_tolerance_is_refused(factor):
    print(f"a simulated figure {factor:g} times the hand figure is refused")
    with pytest.raises(HandCalcError, match="tolerance 20 %"):
        agree("resistance", 136e3 * factor, 136e3, TOLERANCE)


@pytest.mark.parametrize("factor", [1 + TOLERANCE - 0.001, 1 - TOLERANCE + 0.001])
def test_a_figure_inside_the_tolerance_passes(factor):
    print(agree("resistance", 136e3 * factor, 136e3, TOLERANCE))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("stack_resistance =", "stack_resist ="), "stack_resistance: printed 0 times"),
    (lambda text: re.sub(r"^(vth_top = )\S+", r"\1nan", text, flags=re.M), "vth_top: nan is not finite"),
    (lambda text: re.sub(r"^(vth_bottom = )\S+", r"\1x0.8", text, flags=re.M), "vth_bottom: 'x0.8' is not a number"),
    (lambda text: re.sub(r"^(stack_resistance = )\S+", r"\1-1.0e5", text, flags=re.M), "not positive"),
    (lambda text: text + "\nstack_resistance = 1.0\n", "stack_resistance: printed 2 times"),
    (lambda text: "", "printed 0 times"),
    (lambda text: text + "\nError: no such vector vth\n", "ngspice reported: Error: no such vector"),
])
def test_a_missing_or_garbled_output_fails(deck_output, edit, message):
    print(f"resistance output refused: {message}")
    with pytest.raises((OutputError, RunError), match=re.escape(message)):
        read_stack(edit(deck_output))
