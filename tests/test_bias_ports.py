"""Tests of what the bias delivers on IREF and VCORE against the rail's port table."""

import re

import pytest

from segdblin.blocks.bias import bias_subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, library_path, run_deck
from segdblin.study.neg_corners import CORNERS

# the least output resistance to VDD that keeps V_reg within 5 mV over 3.0 to 3.6 V (doc/rail.rst)
REFERENCE_RESISTANCE = 11.3e6
SUPPLIES = (3.0, 3.6)
# the rail_line row's bound on V_reg over the supply range, which V_reg would take one for one from VCORE
LINE_LIMIT = 0.010
# IREF is held at about the rail's NMOS diode voltage
REFERENCE_PIN = 0.8
POINT = re.compile(r"^port (-?\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def run_supplies(corner, folder):
    """IREF and VCORE at both supply ends, by temperature."""
    deck = "\n".join([
        f"Bias ports, {corner}",
        f".lib {library_path()} {corner}",
        ".option rshunt=1e12",
        bias_subcircuit().text(),
        f"VDD vdd 0 {SUPPLIES[0]:g}",
        "XBIAS vdd 0 vbias core iref bias",
        f"VIREF iref 0 {REFERENCE_PIN:g}",
        ".control",
        ONE_THREAD,
        "foreach temperature -40 27 125",
        "  option temp=$temperature",
        f"  dc VDD {SUPPLIES[0]:g} {SUPPLIES[1]:g} {SUPPLIES[1] - SUPPLIES[0]:g}",
        "  let low = viref#branch[0]",
        "  let high = viref#branch[1]",
        "  let core_low = v(core)[0]",
        "  let core_high = v(core)[1]",
        '  echo "port $temperature $&low $&high $&core_low $&core_high"',
        "end",
        "echo port.end",
        ".endc",
        ".end",
    ]) + "\n"
    log = run_deck(folder, "ports.sp", deck, "port.end")
    found = {int(match.group(1)): [float(value) for value in match.groups()[1:]] for match in POINT.finditer(log)}
    if sorted(found) != [-40, 27, 125]:
        raise OutputError(f"{corner}: port lines for {sorted(found)}, expected -40, 27 and 125 C")
    return found


def supply_resistance(low, high):
    """The output resistance to VDD that moves IREF from low to high over the supply range."""
    change = abs(high - low)
    if change == 0:
        return float("inf")
    return (SUPPLIES[1] - SUPPLIES[0]) / change


def test_supply_resistance_by_hand():
    # 60 nA over 0.6 V is 10 MOhm
    assert supply_resistance(-1.50e-6, -1.56e-6) == pytest.approx(10e6)
    assert supply_resistance(-1.5e-6, -1.5e-6) == float("inf")


@pytest.fixture(scope="module")
def ports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_ports")
    return {corner: run_supplies(corner, folder / corner) for corner in CORNERS}


def test_iref_flows_out_of_the_bias(ports):
    for corner, points in ports.items():
        for temperature, (low, high, core_low, core_high) in sorted(points.items()):
            print(f"{corner} {temperature} C: IREF {low * 1e6:.3f} to {high * 1e6:.3f} uA, "
                  f"{supply_resistance(low, high) / 1e6:.1f} MOhm to VDD; VCORE {core_low:.4f} V, "
                  f"moves {(core_high - core_low) * 1e3:+.1f} mV")
            assert low > 0 and high > 0, "IREF must flow out of the bias into the rail"


@pytest.mark.xfail(strict=True, reason="segdblin:miss:bias_supply")
@pytest.mark.parametrize("corner", CORNERS)
def test_iref_holds_the_rails_least_output_resistance(corner, ports):
    resistance = min(supply_resistance(low, high) for low, high, _, _ in ports[corner].values())
    print(f"{corner}: least output resistance to VDD {resistance / 1e6:.1f} MOhm")
    assert resistance >= REFERENCE_RESISTANCE


@pytest.mark.xfail(strict=True, reason="segdblin:miss:bias_supply")
@pytest.mark.parametrize("corner", CORNERS)
def test_vcore_moves_less_than_the_rails_line_limit(corner, ports):
    moved = max(abs(core_high - core_low) for _, _, core_low, core_high in ports[corner].values())
    print(f"{corner}: VCORE moves at most {moved * 1e3:.1f} mV over {SUPPLIES[0]:g} to {SUPPLIES[1]:g} V")
    assert moved <= LINE_LIMIT
