"""V_cpn tracking of V_yx"""

from __future__ import annotations

import argparse
import dataclasses
import math
import pathlib
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segdblin.benches.generator import BEST_BIAS
from segdblin.blocks.converter import ConverterSizing, converter_subcircuit
from segdblin.blocks.neg import WINDOW, NegSizing, neg_subcircuit
from segdblin.devices import Mosfet
from segdblin.handcalc import HandCalcError, agree, square_law_fit, square_law_k, square_law_voltage
from segdblin.layout.mosfet import finger_lines
from segdblin.modelcard import CardFiles, ModelCardError, read_bin
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, check_errors, library_path, parse_table, run_deck
from segdblin.study.neg_corners import ATTEMPTS, ideal_rail
from segdblin.study.triode_fit import card_k

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
CONTROL_STEP = 0.01
GRID_TOLERANCE = 1e-6
PARALLEL_RUNS = 2
END = "tracking.end"

# V_GS sweep of one pfet and one nfet of the converter as diodes, fitted within a factor SPREAD of a current
SWEEP = (0.3, 3.0, 0.005)
SPREAD = 2.0

# The hand check takes K of each diode from the sweep, so its tolerance need only cover the square law's bend
# within a factor of 2 in current
HAND_CORNER = "tt"
HAND_TEMPERATURE = 27
HAND_TOLERANCE = 0.01

# the corner probe's attempt whose results gave BEST_BIAS, for its ideal rail follower
RAIL_ATTEMPT = "a5"

# drain, gate and source of each converter device in its subcircuit
ROLES = {
    "M4": ("VCN", "VX", "VREG"),
    "M5": ("VCP", "VY", "VREG"),
    "M6": ("VCN", "VCN", "VSS"),
    "M7": ("VCP", "VCP", "VSS"),
}


class TrackingError(ValueError):
    """Figures that leave no tracking measure, or a converter the study cannot judge."""


def control_points() -> np.ndarray:
    low, high = WINDOW[0].value, WINDOW[1].value
    return low + CONTROL_STEP * np.arange(int(round((high - low) / CONTROL_STEP)) + 1)


def sweep_points() -> np.ndarray:
    low, high, step = SWEEP
    return low + step * np.arange(int(round((high - low) / step)) + 1)


def matched(sizing: ConverterSizing) -> tuple[Mosfet, Mosfet]:
    """The pfet and the nfet of the converter, refused when M4 and M5 or M6 and M7 differ."""
    for first, second, names in ((sizing.source_x, sizing.source_y, "M4 and M5"),
                                 (sizing.diode_n, sizing.diode_p, "M6 and M7")):
        if first != second:
            raise TrackingError(f"{names} differ ({first} against {second}), so V_cpn has no single "
                                "sqrt(K4,5/K6,7)")
    return sizing.source_x, sizing.diode_n


def instances(sizing: ConverterSizing) -> dict[str, list[str]]:
    """The instance names of every finger of M4 to M7 in the converter's subcircuit, told apart by their nets."""
    found = {role: [] for role in ROLES}
    for line in converter_subcircuit(sizing).lines:
        words = line.split()
        for role, nets in ROLES.items():
            if tuple(words[1:4]) == nets:
                found[role].append(words[0].lower())
    devices = {"M4": sizing.source_x, "M5": sizing.source_y, "M6": sizing.diode_n, "M7": sizing.diode_p}
    for role, names in found.items():
        if len(names) != devices[role].fingers:
            raise TrackingError(f"converter: {len(names)} fingers of {role} found, the sizing has "
                                f"{devices[role].fingers}")
    return found


@dataclasses.dataclass(frozen=True)
class CardK:
    """K of one device from its bin of a model card, per finger times fingers."""

    number: int
    u0: float
    toxe: float
    w_eff: float
    l_eff: float
    k: float


def card(device: Mosfet) -> CardK:
    found = read_bin(device.device, device.l, device.w, CardFiles.corner("tt"))
    return CardK(found.number, found.sized("u0"), found.toxe, found.w_eff, found.l_eff,
                 card_k(found) * device.fingers)


def rail() -> list[str]:
    for attempt in ATTEMPTS:
        if attempt.name == RAIL_ATTEMPT:
            return ideal_rail(attempt)
    raise TrackingError(f"the corner probe has no attempt {RAIL_ATTEMPT}")


def probe(model: str, instance: str, quantity: str, parent: str = "xconverter.") -> str:
    return f"@m.{parent}{instance}.m{model}[{quantity}]"


@dataclasses.dataclass(frozen=True)
class Columns:
    """The saved vectors of the window and of the sweep."""

    sizing: ConverterSizing

    def names(self) -> dict[str, list[str]]:
        pfet, nfet = matched(self.sizing)
        found = instances(self.sizing)
        return {
            "current_n": [probe(nfet.kind.model, name, "id") for name in found["M6"]],
            "current_p": [probe(nfet.kind.model, name, "id") for name in found["M7"]],
            "threshold": [probe(nfet.kind.model, found[role][0], "vth") for role in ("M6", "M7")],
            "saturation": [probe(pfet.kind.model, found[role][0], quantity)
                           for role in ("M4", "M5") for quantity in ("vds", "vdsat")],
        }

    def window(self) -> list[str]:
        names = self.names()
        return ["v(vctrl)", "v(vbias)", "v(vx)", "v(vy)", "v(vcn)", "v(vcp)", "v(vreg)", *names["current_n"],
                *names["current_p"], *names["threshold"], *names["saturation"]]

    def sweep(self) -> list[str]:
        nfet = matched(self.sizing)[1]
        return ["v(sat)", "i(vsatp)", "i(vsatn)", probe(nfet.kind.model, "xsatn_0", "vth", parent="")]


def window_name(temperature: int) -> str:
    return f"window_t{temperature}.txt"


def sweep_name(temperature: int) -> str:
    return f"sweep_t{temperature}.txt"


def deck(corner: str, temperatures=TEMPERATURES, sizing: ConverterSizing | None = None) -> str:
    """One corner: the window at each temperature with its V_bias, then the V_GS sweep of the converter's devices."""
    sizing = sizing or ConverterSizing()
    pfet, nfet = matched(sizing)
    columns = Columns(sizing)
    control = control_points()
    biases = [BEST_BIAS[(corner, temperature)] for temperature in temperatures]
    saved = [name for name in columns.window() + columns.sweep() if name.startswith("@")]
    lines = [
        f"V_cpn tracking of V_yx, corner {corner}",
        f".lib {library_path()} {corner}",
        ".option rshunt=1e12",
        "",
        neg_subcircuit(NegSizing()).text(),
        converter_subcircuit(sizing).body(),
        *rail(),
        "",
        "XNEG vreg 0 vctrl vbias vx vy neg",
        "XCONVERTER vreg 0 vx vy vcn vcp converter",
        f"VCTRL vctrl 0 {control[0]:.3f}",
        f"VBIAS vbias 0 {biases[0]:g}",
        "",
        "* one pfet and one nfet of the converter as diodes, off the circuit, swept by VSAT",
        f"VSAT sat 0 {SWEEP[0]:g}",
        "VSATP satp 0 0",
        "VSATN sat satn 0",
        *finger_lines(pfet, "SATP", "satp", "satp", "sat", "sat"),
        *finger_lines(nfet, "SATN", "satn", "satn", "0", "0"),
        "",
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        "save all " + " ".join(saved),
        f"set temperatures = ( {' '.join(str(each) for each in temperatures)} )",
        f"set biases = ( {' '.join(f'{each:g}' for each in biases)} )",
        f"foreach index {' '.join(str(each) for each in range(1, len(temperatures) + 1))}",
        "  set temperature = $temperatures[$index]",
        "  option temp=$temperature",
        "  alter VBIAS $biases[$index]",
        f"  dc VCTRL {control[0]:.3f} {control[-1]:.3f} {CONTROL_STEP:g}",
        "  wrdata window_t{$temperature}.txt " + " ".join(columns.window()),
        f"  dc VSAT {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}",
        "  wrdata sweep_t{$temperature}.txt " + " ".join(columns.sweep()),
        '  echo "tracking.temperature = $temperature"',
        "end",
        f"echo {END}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text: str, temperatures=TEMPERATURES):
    """Refuse a log with an error line, or without exactly one result line a temperature."""
    check_errors(text)
    for temperature in temperatures:
        found = len(re.findall(rf"^tracking\.temperature = {temperature}\s*$", text, re.M))
        if found != 1:
            raise RunError(f"ngspice log has {found} result lines for {temperature} C, expected 1")


@dataclasses.dataclass(frozen=True)
class Window:
    """The window at one temperature, each figure at every V_ctrl point."""

    control: np.ndarray
    bias: np.ndarray
    x: np.ndarray
    y: np.ndarray
    cn: np.ndarray
    cp: np.ndarray
    current_n: np.ndarray
    current_p: np.ndarray
    threshold_n: np.ndarray
    threshold_p: np.ndarray
    margin_x: np.ndarray
    margin_y: np.ndarray

    @property
    def cpn(self) -> np.ndarray:
        return self.cn - self.cp

    @property
    def yx(self) -> np.ndarray:
        return self.y - self.x


def read_window(path: pathlib.Path, sizing: ConverterSizing, bias: float) -> Window:
    """Read one window table and check it against the deck's V_ctrl grid and the V_bias it was given."""
    control = control_points()
    columns = Columns(sizing)
    table = parse_table(path, control.size, columns.window())
    if not np.allclose(table["v(vctrl)"], control, rtol=0, atol=GRID_TOLERANCE):
        raise OutputError(f"{path}: V_ctrl sweep does not match the deck")
    if not np.allclose(table["v(vbias)"], bias, rtol=0, atol=GRID_TOLERANCE):
        raise OutputError(f"{path}: V_bias is not {bias:g} V")
    names = columns.names()
    for name in names["current_n"] + names["current_p"]:
        if np.any(table[name] <= 0):
            raise OutputError(f"{path}: {name} at or below zero")

    # ngspice gives V_DS and V_DSAT of a pfet as magnitudes
    vds_x, vdsat_x, vds_y, vdsat_y = (np.abs(table[name]) for name in names["saturation"])
    return Window(
        control=table["v(vctrl)"], bias=table["v(vbias)"], x=table["v(vx)"], y=table["v(vy)"],
        cn=table["v(vcn)"], cp=table["v(vcp)"],
        current_n=sum(table[name] for name in names["current_n"]),
        current_p=sum(table[name] for name in names["current_p"]),
        threshold_n=table[names["threshold"][0]], threshold_p=table[names["threshold"][1]],
        margin_x=vds_x - vdsat_x, margin_y=vds_y - vdsat_y)


@dataclasses.dataclass(frozen=True)
class Sweep:
    """V_GS of the swept diodes, their currents, and ngspice's threshold of the nfet."""

    gate: np.ndarray
    pfet: np.ndarray
    nfet: np.ndarray
    threshold: np.ndarray


def read_sweep(path: pathlib.Path, sizing: ConverterSizing) -> Sweep:
    gate = sweep_points()
    names = Columns(sizing).sweep()
    table = parse_table(path, gate.size, names)
    if not np.allclose(table["v(sat)"], gate, rtol=0, atol=GRID_TOLERANCE):
        raise OutputError(f"{path}: V_GS sweep does not match the deck")
    return Sweep(gate, table["i(vsatp)"], table["i(vsatn)"], table[names[-1]])


def run_corner(corner: str, folder: pathlib.Path, temperatures=TEMPERATURES, sizing: ConverterSizing | None = None):
    """Run one corner in one ngspice; return its window and sweep by temperature, and the seconds it took."""
    sizing = sizing or ConverterSizing()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for temperature in temperatures:
        (folder / window_name(temperature)).unlink(missing_ok=True)
        (folder / sweep_name(temperature)).unlink(missing_ok=True)

    started = time.monotonic()
    try:
        check_log(run_deck(folder, "tracking.sp", deck(corner, temperatures, sizing), END), temperatures)
    except RunError as error:
        raise RunError(f"{corner}: {error}") from None
    found = {temperature: (read_window(folder / window_name(temperature), sizing, BEST_BIAS[(corner, temperature)]),
                           read_sweep(folder / sweep_name(temperature), sizing))
             for temperature in temperatures}
    return found, time.monotonic() - started


@dataclasses.dataclass(frozen=True)
class Tracking:
    """How far V_cpn sits from ratio x V_yx over the window."""

    ratio: float
    worst_v: float
    worst_v_control: float
    worst_db: float
    worst_db_control: float
    low_ratio: float
    high_ratio: float


def tracking(control, cpn, yx, ratio: float) -> Tracking:
    """The largest deviation of V_cpn from ratio x V_yx, in volts and in dB, and V_cpn/V_yx at both ends."""
    control, cpn, yx = (np.asarray(each, dtype=float) for each in (control, cpn, yx))
    if not (control.ndim == cpn.ndim == yx.ndim == 1) or not (control.size == cpn.size == yx.size):
        raise TrackingError(f"{control.shape} control points, {cpn.shape} V_cpn and {yx.shape} V_yx")
    if control.size < 2:
        raise TrackingError(f"{control.size} points, at least 2 are needed")
    for name, values in (("V_ctrl", control), ("V_cpn", cpn), ("V_yx", yx)):
        if not np.all(np.isfinite(values)):
            raise TrackingError(f"{name} holds a non-finite value")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise TrackingError(f"ratio {ratio!r} is not a positive finite number")
    if not np.all(np.diff(control) > 0):
        raise TrackingError("V_ctrl does not rise at every step")
    if np.any(cpn <= 0) or np.any(yx <= 0):
        raise TrackingError(f"V_cpn ({cpn.min():g} V) or V_yx ({yx.min():g} V) at or below zero has no ratio in dB")

    deviation = cpn - ratio * yx
    level = 20 * np.log10(cpn / (ratio * yx))
    volts, decibels = int(np.argmax(np.abs(deviation))), int(np.argmax(np.abs(level)))
    return Tracking(ratio=float(ratio), worst_v=float(deviation[volts]), worst_v_control=float(control[volts]),
                    worst_db=float(level[decibels]), worst_db_control=float(control[decibels]),
                    low_ratio=float(cpn[0] / yx[0]), high_ratio=float(cpn[-1] / yx[-1]))


def smallest_margin(control, margins: dict[str, np.ndarray]) -> tuple[float, str, float]:
    """The least saturation margin of several devices, with the device and the V_ctrl where it falls."""
    control = np.asarray(control, dtype=float)
    if not margins:
        raise TrackingError("no devices to judge")
    found = []
    for name, values in margins.items():
        values = np.asarray(values, dtype=float)
        if values.shape != control.shape or values.size == 0 or not np.all(np.isfinite(values)):
            raise TrackingError(f"{name}: the margin is not one finite value a V_ctrl point")
        at = int(np.argmin(values))
        found.append((float(values[at]), name, float(control[at])))
    return min(found, key=lambda each: each[0])


def swept_k(sweep: Sweep, current: float) -> tuple[float, float]:
    """K of the pfet and of the nfet from a square-law fit of their sweeps within a factor SPREAD of current."""
    try:
        return (square_law_fit(sweep.gate, sweep.pfet, current, SPREAD)[0],
                square_law_fit(sweep.gate, sweep.nfet, current, SPREAD)[0])
    except HandCalcError as error:
        raise TrackingError(str(error)) from None


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temperature: int
    bias: float
    card: Tracking
    swept: Tracking
    k_pfet: float
    k_nfet: float
    current: float
    margin: float
    margin_device: str
    margin_control: float

    @property
    def saturated(self) -> bool:
        return self.margin >= 0


def evaluate(window: Window, sweep: Sweep, corner: str, temperature: int, card_ratio: float) -> Point:
    """Tracking against the card's ratio and the swept one, with K swept at the branches' mean current."""
    current = float(np.mean((window.current_n + window.current_p) / 2))
    k_pfet, k_nfet = swept_k(sweep, current)
    margin, device, control = smallest_margin(window.control, {"M4": window.margin_x, "M5": window.margin_y})
    return Point(corner=corner, temperature=temperature, bias=float(window.bias[0]),
                 card=tracking(window.control, window.cpn, window.yx, card_ratio),
                 swept=tracking(window.control, window.cpn, window.yx, math.sqrt(k_pfet / k_nfet)),
                 k_pfet=k_pfet, k_nfet=k_nfet, current=current, margin=margin, margin_device=device,
                 margin_control=control)


def worst(points: list[Point]) -> dict[str, Point]:
    """The points of the largest deviation in volts and in dB against each ratio, and of the least margin."""
    if not points:
        raise TrackingError("no points to judge")
    return {
        "volts": max(points, key=lambda each: abs(each.card.worst_v)),
        "decibels": max(points, key=lambda each: abs(each.card.worst_db)),
        "swept": max(points, key=lambda each: abs(each.swept.worst_db)),
        "margin": min(points, key=lambda each: each.margin),
    }


@dataclasses.dataclass(frozen=True)
class HandCheck:
    """V_cn and V_cp at the window's low end, simulated and by the square law."""

    current_n: float
    current_p: float
    threshold_n: float
    threshold_p: float
    k_n: float
    k_p: float
    simulated_n: float
    simulated_p: float
    hand_n: float
    hand_p: float


def hand_check(window: Window, sweep: Sweep) -> HandCheck:
    """V = V_th + sqrt(2 I / K) for M6 and M7, with I and V_th from ngspice and K of each diode from the sweep.

    K is fitted through ngspice's threshold over the points of the nfet's sweep within a factor SPREAD of
    each diode's own current.
    """
    current_n, current_p = float(window.current_n[0]), float(window.current_p[0])
    threshold_n, threshold_p = float(window.threshold_n[0]), float(window.threshold_p[0])
    k_n = square_law_k(sweep.gate, sweep.nfet, sweep.threshold, current_n, SPREAD)
    k_p = square_law_k(sweep.gate, sweep.nfet, sweep.threshold, current_p, SPREAD)
    return HandCheck(current_n, current_p, threshold_n, threshold_p, k_n, k_p, float(window.cn[0]),
                     float(window.cp[0]), square_law_voltage(current_n, k_n, threshold_n),
                     square_law_voltage(current_p, k_p, threshold_p))


def hand_report(check: HandCheck, card_k_n: float, tolerance: float = HAND_TOLERANCE) -> str:
    """The hand check's lines, or HandCalcError when V_cn or V_cp is further than tolerance from its hand figure."""
    on_card = (square_law_voltage(check.current_n, card_k_n, check.threshold_n),
               square_law_voltage(check.current_p, card_k_n, check.threshold_p))
    lines = [
        f"Hand check at {HAND_CORNER}, {HAND_TEMPERATURE} C, V_ctrl {WINDOW[0].value:.2f} V: V = V_th + sqrt(2 I / K), "
        "with I and V_th of the diode from ngspice",
        f"  K of each diode from the nfet's sweep, fitted through ngspice's V_th within a factor {SPREAD:g} of its "
        "current",
        f"  M6: I {check.current_n * 1e6:.4f} uA, V_th {check.threshold_n:.4f} V, K {check.k_n * 1e6:.2f} uA/V2",
        f"  M7: I {check.current_p * 1e6:.4f} uA, V_th {check.threshold_p:.4f} V, K {check.k_p * 1e6:.2f} uA/V2",
        "  " + agree("V_cn (V)", check.simulated_n, check.hand_n, tolerance),
        "  " + agree("V_cp (V)", check.simulated_p, check.hand_p, tolerance),
        f"  with the card's K of {card_k_n * 1e6:.2f} uA/V2 instead, V_cn {on_card[0]:.4f} V and "
        f"V_cp {on_card[1]:.4f} V ({1e3 * (check.simulated_n - on_card[0]):+.1f} and "
        f"{1e3 * (check.simulated_p - on_card[1]):+.1f} mV from ngspice), not judged",
    ]
    return "\n".join(lines) + "\n"


def k_report(sizing: ConverterSizing) -> tuple[str, float, float]:
    """K of the converter's devices from the tt card, K of the nfet, and sqrt(K4,5/K6,7)."""
    pfet, nfet = matched(sizing)
    lines = ["K = u0 eps_ox / t_ox x W_eff / L_eff from each device's bin of the tt model card, per finger "
             "times fingers"]
    found = {}
    for names, device in (("M4, M5", pfet), ("M6, M7", nfet)):
        found[names] = each = card(device)
        lines.append(f"  {names}: {device.device} {device.w.microns:g}/{device.l.microns:g} um x{device.fingers}, "
                     f"bin {each.number}, u0 {each.u0:.5f} m2/Vs, toxe {each.toxe * 1e9:.2f} nm, "
                     f"W_eff {each.w_eff * 1e6:.4f} um, L_eff {each.l_eff * 1e6:.4f} um, K {each.k * 1e6:.2f} uA/V2")
    ratio = math.sqrt(found["M4, M5"].k / found["M6, M7"].k)
    lines.append(f"  sqrt(K4,5/K6,7) = {ratio:.4f}, the same at every corner and temperature")
    return "\n".join(lines) + "\n", found["M6, M7"].k, ratio


HEADER = (
    f"{'corner':>6} {'temp':>5} {'vbias':>5} {'dev':>7} {'at':>5} {'dev':>7} {'at':>5} {'ratio':>6} {'ratio':>6} "
    f"{'k45':>5} {'k67':>5} {'swept':>6} {'dev':>7} {'at':>5} {'satmin':>6} {'at':>8}\n"
    f"{'':>6} {'':>5} {'':>5} {'card':>7} {'':>5} {'card':>7} {'':>5} {'lo':>6} {'hi':>6} "
    f"{'swept':>5} {'swept':>5} {'sqrt':>6} {'swept':>7} {'':>5} {'':>6} {'':>8}\n"
    f"{'':>6} {'C':>5} {'V':>5} {'mV':>7} {'V':>5} {'dB':>7} {'V':>5} {'':>6} {'':>6} "
    f"{'uA/V2':>5} {'uA/V2':>5} {'':>6} {'dB':>7} {'V':>5} {'mV':>6} {'V':>8}"
)


def format_point(point: Point) -> str:
    return (
        f"{point.corner:>6} {point.temperature:>5} {point.bias:5.2f} {point.card.worst_v * 1e3:+7.1f} "
        f"{point.card.worst_v_control:5.2f} {point.card.worst_db:+7.3f} {point.card.worst_db_control:5.2f} "
        f"{point.card.low_ratio:6.4f} {point.card.high_ratio:6.4f} {point.k_pfet * 1e6:5.2f} "
        f"{point.k_nfet * 1e6:5.2f} {point.swept.ratio:6.4f} {point.swept.worst_db:+7.3f} "
        f"{point.swept.worst_db_control:5.2f} {point.margin * 1e3:6.0f} {point.margin_device} "
        f"{point.margin_control:4.2f}"
    )


def report(points: list[Point], card_ratio: float) -> str:
    lines = [
        f"V_cpn against sqrt(K4,5/K6,7) V_yx over V_ctrl {WINDOW[0].value:.2f} to {WINDOW[1].value:.2f} V in "
        f"{CONTROL_STEP * 1e3:g} mV steps, V_bias from BEST_BIAS, on the ideal rail follower",
        f"  dev card: the largest V_cpn - {card_ratio:.4f} V_yx, with the tt card's sqrt(K4,5/K6,7), and the "
        "largest 20 log10 of their ratio",
        "  ratio lo, hi: V_cpn/V_yx at V_ctrl,lo and V_ctrl,hi",
        "  swept: K of each device from a square-law fit of its V_GS sweep at the corner and temperature, within "
        f"a factor {SPREAD:g} of the branches' mean current, sqrt(K4,5/K6,7) from them, and the largest dB "
        "deviation against it",
        "  satmin: the least V_DS - V_DSAT of M4 and M5 over the window, negative where one leaves saturation",
        HEADER,
        *map(format_point, points),
    ]
    picked = worst(points)
    volts, decibels, swept, margin = picked["volts"], picked["decibels"], picked["swept"], picked["margin"]
    lines += [
        f"largest deviation against the card's ratio {volts.card.worst_v * 1e3:+.1f} mV at {volts.corner}, "
        f"{volts.temperature} C, V_ctrl {volts.card.worst_v_control:.2f} V",
        f"largest deviation against the card's ratio in dB {decibels.card.worst_db:+.3f} dB at {decibels.corner}, "
        f"{decibels.temperature} C, V_ctrl {decibels.card.worst_db_control:.2f} V",
        f"largest deviation against the swept ratio in dB {swept.swept.worst_db:+.3f} dB at {swept.corner}, "
        f"{swept.temperature} C, V_ctrl {swept.swept.worst_db_control:.2f} V",
        f"least saturation margin {margin.margin * 1e3:.0f} mV ({margin.margin_device}) at {margin.corner}, "
        f"{margin.temperature} C, V_ctrl {margin.margin_control:.2f} V",
    ]
    out = [f"{point.corner} {point.temperature} C" for point in points if not point.saturated]
    lines.append("M4 or M5 leaves saturation at " + ", ".join(out) if out else
                 "M4 and M5 stay saturated at every point")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m segdblin.study.tracking")
    parser.add_argument("--out", default="build/study/tracking", help="output folder")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.out)

    # find ngspice and the models
    if shutil.which("ngspice") is None:
        print("tracking: ngspice not found on PATH", file=sys.stderr)
        return 1
    if not library_path().is_file():
        print(f"tracking: model library {library_path()} not found", file=sys.stderr)
        return 1

    sizing = ConverterSizing()

    # Write each progress line whole, because print from two threads can split a line from its newline.
    def progress(line):
        sys.stdout.write(line + "\n")
        sys.stdout.flush()

    def one(corner):
        progress(f"tracking: {corner} running in {root / corner}")
        found, seconds = run_corner(corner, root / corner, TEMPERATURES, sizing)
        progress(f"tracking: {corner} finished in {seconds:.1f} s")
        return found

    # Run every corner, two at a time, and read the card last, beside the fifth corner, because every run
    # spends most of its time loading the models.
    try:
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            runs = {corner: pool.submit(one, corner) for corner in CORNERS}
            cards = pool.submit(k_report, sizing)
            runs = {corner: run.result() for corner, run in runs.items()}
            k_text, nfet_k, card_ratio = cards.result()
        print("tracking: K read from the tt model card", flush=True)

        # judge every point, and check one by hand
        points = [evaluate(*runs[corner][temperature], corner, temperature, card_ratio)
                  for corner in CORNERS for temperature in TEMPERATURES]
        text = k_text + "\n" + report(points, card_ratio) + "\n"
        text += hand_report(hand_check(*runs[HAND_CORNER][HAND_TEMPERATURE]), nfet_k)
    except (RunError, OutputError, TrackingError, HandCalcError, ModelCardError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1

    print(text, flush=True)
    (root / "summary.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
