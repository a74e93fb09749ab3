"""Tests of what the rail asks of VCORE and IREF."""

import math
import re

import pytest

from segdblin.benches.generator import converter, load, references
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import REFERENCE_CURRENT, rail_subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, library_path, run_deck
from segdblin.study import rail_ports


def test_series_resistance_by_hand():
    # 1 nA through 5 MOhm moves the core by 5 mV, and V_reg by 5 mV times the gain
    result = rail_ports.largest_series_resistance(-1e-9, 0.5)
    print(f"series resistance at 1 nA and a gain of 0.5: {result / 1e6:.3f} MOhm")
    assert result == pytest.approx(10e6)
    assert rail_ports.largest_series_resistance(0.0, 1.0) == math.inf


def test_output_resistance_by_hand():
    # 1 mV a per cent allows 5 % of 1.5 uA, 75 nA, which 0.6 V drives through 8 MOhm
    result = rail_ports.least_output_resistance(1.5e-6, 1.0, 0.6)
    print(f"output resistance at 1 mV/%: {result / 1e6:.3f} MOhm")
    assert result == pytest.approx(8e6)


@pytest.mark.parametrize("shift, passes", [(4.99e-3, True), (5.01e-3, False)])
def test_shift_just_either_side_of_5_mv(shift, passes):
    # the resistance that gives 5 mV, used on a source that moves V_reg by shift at the design resistance
    resistance = rail_ports.largest_series_resistance(1e-9, 1.0)
    moved = 1e-9 * resistance * shift / 5e-3
    print(f"shift {moved * 1e3:.3f} mV")
    assert (moved <= 5e-3) is passes


@pytest.mark.parametrize("args", [(math.nan, 1.0), (1e-9, 0.0), (1e-9, -1.0), (1e-9, math.inf)])
def test_series_resistance_refuses_what_it_cannot_judge(args):
    print("refused:", args)
    with pytest.raises(OutputError, match="cannot be judged"):
        rail_ports.largest_series_resistance(*args)


@pytest.mark.parametrize("args", [(0.0, 1.0, 0.6), (1.5e-6, math.nan, 0.6), (1.5e-6, 1.0, 0.0)])
def test_output_resistance_refuses_what_it_cannot_judge(args):
    print("refused:", args)
    with pytest.raises(OutputError, match="cannot be judged"):
        rail_ports.least_output_resistance(*args)


def port(corner, current, mv_per_pct):
    return rail_ports.Port(corner, 27, 2.4, current, 1.0, mv_per_pct)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_neediest_point_in_either_order(order):
    values = {"a": (1e-12, 1.0), "b": (2e-12, 1.4)}
    core, reference = rail_ports.neediest([port(name, *values[name]) for name in order])
    print(f"order {order}: VCORE limited at {core.corner}, IREF at {reference.corner}")
    assert core.corner == "b" and reference.corner == "b"
    with pytest.raises(OutputError, match="no port points"):
        rail_ports.neediest([])


LOG = "".join(f'port {t} {name} 2.40{index} -1.2e-12\n' for t in rail_ports.TEMPERATURES
              for index, name in enumerate(("nominal", "core", "reference")))


def test_ports_from_a_made_up_log():
    ports = rail_ports.read_ports("tt", LOG)
    print(ports[0])
    assert ports[0].core_gain == pytest.approx(0.001 / rail_ports.CORE_STEP_V)
    assert ports[0].reference_mv_pct == pytest.approx(2.0)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("port 125 core", "port 125 cor"), "no port point"),
    (LOG + "port -40 core 2.401 -1.2e-12\n", "printed twice"),
    (LOG.replace("2.402 -1.2e-12", "2.402 x"), "no port point|cannot read"),
    ("", "no port point"),
])
def test_garbled_log_fails(log, message):
    print("refused:", message)
    with pytest.raises(OutputError, match=message):
        rail_ports.read_ports("tt", log)


def resistive_reference(corner, temperature, resistance, current, control):
    return "\n".join([
        f"Rail on a resistive reference, {corner}", f".lib {library_path()} {corner}", ".option rshunt=1e12",
        neg_subcircuit().text(), rail_subcircuit().text(), converter(), "VDD vdd 0 3.3", *references(1.12),
        f"RREF vdd iref {resistance:g}", "XRAIL vdd 0 core iref vreg rail", *load("vreg"),
        ".control", ONE_THREAD, f"option temp={temperature}", f"alter IREF {current:g}", *control,
        "echo check.end", ".endc", ".end"]) + "\n"


def printed(log, name):
    return float(re.search(rf"^check\.{name} = (\S+)", log, re.M).group(1))


def test_output_resistance_against_a_resistor_on_iref(tmp_path):
    # a resistor of the least output resistance from VDD to IREF, with the source trimmed so that 3.3 V gives
    # the reference current; V_reg from 3.0 to 3.6 V then moves by 5 mV more than on the ideal source
    corner, temperature = "tt", 125
    found = [point for point in rail_ports.run_corner(corner, tmp_path / "study") if point.temperature == temperature]
    resistance = found[0].reference_resistance_ohm
    log = run_deck(tmp_path / "node", "node.sp", resistive_reference(
        corner, temperature, 1e15, REFERENCE_CURRENT.value, ["op", 'echo "check.node = $&v(iref)"']), "check.end")
    trimmed = REFERENCE_CURRENT.value - (3.3 - printed(log, "node")) / resistance

    sweep = ["alter VDD 3.0", "op", 'echo "check.low = $&v(vreg)"', "alter VDD 3.6", "op", 'echo "check.high = $&v(vreg)"']
    real = run_deck(tmp_path / "real", "real.sp", resistive_reference(corner, temperature, resistance, trimmed, sweep),
                    "check.end")
    ideal = run_deck(tmp_path / "ideal", "ideal.sp", resistive_reference(
        corner, temperature, 1e15, REFERENCE_CURRENT.value, sweep), "check.end")
    moved = (printed(real, "high") - printed(real, "low")) - (printed(ideal, "high") - printed(ideal, "low"))
    print(f"{resistance / 1e6:.2f} MOhm on IREF: V_reg moves {moved * 1e3:.3f} mV more from 3.0 to 3.6 V")
    assert moved * 1e3 == pytest.approx(5.0, rel=0.1)
