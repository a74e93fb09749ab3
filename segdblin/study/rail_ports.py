"""What the rail asks of VCORE and IREF"""

import argparse
import dataclasses
import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from segdblin.benches.generator import BEST_BIAS, converter, load, references
from segdblin.blocks.neg import neg_subcircuit
from segdblin.blocks.rail import CORE_VOLTAGE, REFERENCE_CURRENT, rail_subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, run_deck
from segdblin.study.neg_corners import CORNERS

TEMPERATURES = (-40, 27, 125)
SUPPLY = 3.3
SUPPLY_RANGE = (3.0, 3.6)
CORE_STEP_V = 5e-3
REFERENCE_STEP = 0.01
SHIFT_V = 5e-3
POINT_LINE = re.compile(r"^port (\S+) (nominal|core|reference) (\S+) (\S+)\s*$", re.M)


@dataclasses.dataclass(frozen=True)
class Port:
    corner: str
    temperature: int
    vreg_v: float
    core_current_a: float
    core_gain: float
    reference_mv_pct: float

    @property
    def core_resistance_ohm(self) -> float:
        return largest_series_resistance(self.core_current_a, self.core_gain)

    @property
    def reference_resistance_ohm(self) -> float:
        return least_output_resistance(REFERENCE_CURRENT.value, self.reference_mv_pct, SUPPLY_RANGE[1] - SUPPLY_RANGE[0])


def largest_series_resistance(current: float, gain: float, shift: float = SHIFT_V) -> float:
    """The series resistance that the core voltage's current turns into shift of V_reg, gain being dV_reg/dV_core."""
    if not (math.isfinite(current) and math.isfinite(gain)) or gain <= 0:
        raise OutputError(f"core current {current!r} A or gain {gain!r} cannot be judged")
    if current == 0:
        return math.inf
    return shift / (abs(current) * gain)


def least_output_resistance(current: float, mv_per_pct: float, supply_span: float, shift: float = SHIFT_V) -> float:
    """The least output resistance of the reference source for which the supply span moves V_reg by shift.

    The source's current changes by supply_span over its output resistance, and V_reg by mv_per_pct for each
    per cent of the current.
    """
    if not all(math.isfinite(value) for value in (current, mv_per_pct, supply_span)) or current <= 0 or supply_span <= 0:
        raise OutputError(f"reference {current!r} A, {mv_per_pct!r} mV/% or span {supply_span!r} V cannot be judged")
    if mv_per_pct == 0:
        return 0.0
    allowed = shift * 1e3 / abs(mv_per_pct) / 100
    return supply_span / (allowed * current)


def deck(corner: str) -> str:
    """Operating points at V_ctrl,lo: nominal, VCORE 5 mV up and IREF 1 % up."""
    lines = [
        f"Rail port needs, {corner}",
        f".lib {library_path()} {corner}",
        ".option rshunt=1e12",
        neg_subcircuit().text(),
        rail_subcircuit().text(),
        converter(),
        f"VDD vdd 0 {SUPPLY:g}",
        *references(1.2),
        "XRAIL vdd 0 core iref vreg rail",
        *load("vreg"),
        ".control",
        ONE_THREAD,
    ]
    core, reference = CORE_VOLTAGE.value, REFERENCE_CURRENT.value
    for temperature in TEMPERATURES:
        point = f"{temperature}"
        lines += [f"option temp={temperature}", f"alter VBIAS {BEST_BIAS[(corner, temperature)]:g}",
                  "op", f'echo "port {point} nominal $&v(vreg) $&i(vcore)"',
                  f"alter VCORE {core + CORE_STEP_V:g}", "op", f'echo "port {point} core $&v(vreg) $&i(vcore)"',
                  f"alter VCORE {core:g}",
                  f"alter IREF {reference * (1 + REFERENCE_STEP):g}", "op",
                  f'echo "port {point} reference $&v(vreg) $&i(vcore)"',
                  f"alter IREF {reference:g}"]
    lines += ["echo port.end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ports(corner: str, log: str) -> list[Port]:
    points = {}
    for match in POINT_LINE.finditer(log):
        key = (match.group(1), match.group(2))
        if key in points:
            raise OutputError(f"port point {key} printed twice")
        try:
            points[key] = [float(word) for word in match.groups()[2:]]
        except ValueError:
            raise OutputError(f"cannot read {match.group(0).strip()!r}") from None
    ports = []
    for temperature in TEMPERATURES:
        try:
            nominal, core, reference = (points[(str(temperature), name)] for name in ("nominal", "core", "reference"))
        except KeyError as missing:
            raise OutputError(f"no port point {missing} at {corner}, {temperature} C") from None
        ports.append(Port(corner, temperature, nominal[0], nominal[1], (core[0] - nominal[0]) / CORE_STEP_V,
                          (reference[0] - nominal[0]) * 1e3 / (REFERENCE_STEP * 100)))
    return ports


def neediest(ports: list[Port]) -> tuple[Port, Port]:
    """The point with the least series resistance for VCORE, and the one that needs most output resistance on IREF."""
    if not ports:
        raise OutputError("no port points to judge")
    return (min(ports, key=lambda port: port.core_resistance_ohm),
            max(ports, key=lambda port: port.reference_resistance_ohm))


def run_corner(corner: str, root: pathlib.Path) -> list[Port]:
    log = run_deck(root / corner, "ports.sp", deck(corner), "port.end")
    return read_ports(corner, log)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.rail_ports")
    parser.add_argument("--out", default="build/study/rail_ports", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            ports = [port for found in pool.map(lambda corner: run_corner(corner, arguments.out), CORNERS)
                     for port in found]
    except (RunError, OutputError) as error:
        print(f"rail_ports: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':>6} {'temp':>5} {'vreg':>7} {'I_core':>9} {'dVreg/dVcore':>12} {'mV/%IREF':>9} "
          f"{'R_core max':>11} {'R_iref min':>11}")
    for port in ports:
        print(f"{port.corner:>6} {port.temperature:>5} {port.vreg_v:7.4f} {port.core_current_a * 1e12:7.2f}pA "
              f"{port.core_gain:12.4f} {port.reference_mv_pct:9.3f} {port.core_resistance_ohm / 1e6:9.0f}M "
              f"{port.reference_resistance_ohm / 1e6:9.1f}M")
    core, reference = neediest(ports)
    # the model carries no gate leakage, so the core current is the rshunt conductance that every node has
    print(f"VCORE: at most {core.core_resistance_ohm / 1e6:.0f} MOhm in series at {core.corner}, {core.temperature} C")
    print(f"IREF: at least {reference.reference_resistance_ohm / 1e6:.1f} MOhm of output resistance to VDD at "
          f"{reference.corner}, {reference.temperature} C, for 5 mV of V_reg over 3.0 to 3.6 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
