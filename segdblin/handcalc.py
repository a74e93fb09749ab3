"""Simulated figures against hand calculations"""

from __future__ import annotations

import math

import numpy as np


BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# res_high_po's subcircuit widens each segment's heads by 0.1558 um and lengthens its body by 0.247 um, and
# narrows a segment below 0.69 um by 0.0672 um for each um it lacks
POLY_HEAD_WIDENING = 0.1558
POLY_BODY_LENGTHENING = 0.247
POLY_NARROW_WIDTH = 0.69
POLY_NARROW_SLOPE = 0.0672


class HandCalcError(ValueError):
    """A figure that is further from its hand calculation than allowed, or that cannot be compared."""


def agree(name: str, simulated: float, hand: float, tolerance: float) -> str:
    """One line saying how far a simulated figure is from its hand figure, refused past tolerance.

    tolerance is the largest relative difference allowed, taken against the hand figure.
    """
    for label, value in (("simulated", simulated), ("hand", hand), ("tolerance", tolerance)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise HandCalcError(f"{name}: {label} figure {value!r} is not a finite number")
    if hand == 0:
        raise HandCalcError(f"{name}: a hand figure of 0 has no relative difference")
    if not 0 < tolerance < 1:
        raise HandCalcError(f"{name}: tolerance {tolerance} is not between 0 and 1, so it can't catch a factor of 2")
    difference = (simulated - hand) / hand
    line = (f"{name}: simulated {simulated:.6g} against hand {hand:.6g}, "
            f"{100 * difference:+.2f} % (tolerance {100 * tolerance:g} %)")
    if abs(difference) > tolerance:
        raise HandCalcError(line)
    return line


def _positive(name: str, label: str, value: float):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise HandCalcError(f"{name}: {label} {value!r} is not a positive finite number")


def _finite(name: str, label: str, value: float):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise HandCalcError(f"{name}: {label} {value!r} is not a finite number")


def thermal_voltage(temperature: float) -> float:
    """kT/q in V at a temperature in kelvin."""
    _positive("thermal voltage", "temperature", temperature)
    return BOLTZMANN_OVER_CHARGE * temperature


def pnp_emitter_base_voltage(emitter_current: float, temperature: float, saturation_current: float,
                             forward_beta: float, emission: float, temperature_exponent: float,
                             energy_gap: float, nominal_temperature: float) -> float:
    """V_EB of one PNP at an emitter current, by Gummel-Poon at low injection.

    The card's IS, BF, NF, XTI, EG and nominal temperature (its tref, here in kelvin like temperature) are
    passed as numbers. IS is taken to the temperature as IS(T) = IS (T/Tnom)^XTI exp(EG/V_T(Tnom) - EG/V_T(T)),
    the collector current is I_E BF / (1 + BF), and V_EB = NF V_T ln(I_C / IS(T)).

    It leaves out the base's leakage current (ISE, NE), the reverse Early voltage (VAR, through which V_BE
    scales I_C by 1 - V_BE/VAR), the knee current (IKF), the series resistances and the temperature terms of
    BF (XTB) and NF (TNF1, TNF2). On the 3.4 um unit at 1 uA and 27 C these put the model about 4 mV higher,
    nearly all of it from VAR.
    """
    name = "PNP V_EB"
    for label, value in (("emitter current", emitter_current), ("temperature", temperature),
                         ("IS", saturation_current), ("BF", forward_beta), ("NF", emission),
                         ("EG", energy_gap), ("nominal temperature", nominal_temperature)):
        _positive(name, label, value)
    _finite(name, "XTI", temperature_exponent)

    # take IS to the temperature
    ratio = temperature / nominal_temperature
    scaled = saturation_current * ratio ** temperature_exponent * math.exp(
        energy_gap / thermal_voltage(nominal_temperature) - energy_gap / thermal_voltage(temperature))

    collector_current = emitter_current * forward_beta / (1 + forward_beta)
    return emission * thermal_voltage(temperature) * math.log(collector_current / scaled)


def pnp_pair_difference(ratio: float, temperature: float, emission: float) -> float:
    """Delta V_EB of a 1:N PNP pair at equal emitter currents, NF V_T ln N, temperature in kelvin.

    The N units share their current equally, so each runs at 1/N of the single unit's current. What
    pnp_emitter_base_voltage leaves out mostly cancels between the two sides; what remains, chiefly VAR and
    the base leakage at the two V_BE, puts the model about 1 % above this figure at N = 8 and 1 uA.
    """
    name = "PNP pair"
    _positive(name, "N", ratio)
    _positive(name, "temperature", temperature)
    _positive(name, "NF", emission)
    if ratio <= 1:
        raise HandCalcError(f"{name}: N {ratio} is not above 1, so the pair has no difference")
    return emission * thermal_voltage(temperature) * math.log(ratio)


def poly_string_resistance(segments: int, width: float, length: float, sheet: float, head: float,
                           body_offset: float, polycd: float) -> float:
    """The resistance in ohms of a string of res_high_po segments in series, each width by length in um.

    Each segment is sheet (length + 0.247) / w_eff for its body and head / (w_eff + 0.1558) for its heads,
    with w_eff = width + body_offset - 0.0672 max(0.69 - width, 0) + 2 polycd, as the kit's subcircuit
    computes it. sheet is in ohm/sq, head in ohm um, body_offset (rbody_dw) in um and polycd (sw_polycd) as
    the card gives it. It leaves out the body's temperature terms (tc1, tc2 from 30 C), so at 27 C the model
    lies about 0.15 % below this figure.
    """
    name = "poly string"
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise HandCalcError(f"{name}: segments {segments!r} is not a whole number of at least 1")
    for label, value in (("width", width), ("length", length), ("sheet", sheet), ("head", head)):
        _positive(name, label, value)
    _finite(name, "body offset", body_offset)
    _finite(name, "polycd", polycd)

    # The card adds 2 sw_polycd, a length in metres, to microns, so the term is kept as written
    # and counts for nothing.
    effective = width + body_offset - POLY_NARROW_SLOPE * max(POLY_NARROW_WIDTH - width, 0) + 2 * polycd
    if effective <= 0:
        raise HandCalcError(f"{name}: effective width {effective:.4g} um of a {width:g} um segment is not positive")
    body = sheet * (length + POLY_BODY_LENGTHENING) / effective
    return segments * (body + head / (effective + POLY_HEAD_WIDENING))


def constant_gm_current(k: float, resistance: float, ratio: float) -> float:
    """The square-law current of a beta multiplier, 2 (1 - 1/sqrt(m))^2 / (K R^2).

    k is K = mu C_ox W/L of the diode in A/V2, resistance the resistor under the wide device in ohms, and ratio m the
    wide device's W/L over the diode's. At that current g_m R of the diode is 2 (1 - 1/sqrt(m)).
    """
    _positive("constant-gm current", "K", k)
    _positive("constant-gm current", "R", resistance)
    _positive("constant-gm current", "m", ratio)
    if ratio <= 1:
        raise HandCalcError(f"constant-gm current: m {ratio} is not above 1, so the loop has no current")
    return 2 * (1 - 1 / math.sqrt(ratio)) ** 2 / (k * resistance ** 2)


def near_current(current: np.ndarray, around: float, spread: float, name: str) -> np.ndarray:
    """The points of a sweep whose current lies within a factor spread of around; the sweep must reach past both."""
    low, high = around / spread, around * spread
    if not (current.min() < low and current.max() > high):
        raise HandCalcError(f"{name}: the sweep, {current.min():.4g} to {current.max():.4g} A, "
                            f"does not reach past {low:.4g} to {high:.4g} A")
    kept = (current >= low) & (current <= high)
    if np.count_nonzero(kept) < 5:
        raise HandCalcError(f"{name}: {np.count_nonzero(kept)} points within {low:.4g} to {high:.4g} A, "
                            "at least 5 are needed")
    return kept


def square_law_fit(gate_voltage, current, around: float, spread: float = 2.0) -> tuple[float, float]:
    """K and V_th of I = K/2 (V_GS - V_th)^2 near the current around, from a saturation sweep of V_GS.

    A straight line is fitted to sqrt(I) against V_GS over the points whose current lies within a factor spread of
    around, so K is twice its slope squared and V_th where it crosses zero. The sweep must reach past both ends.
    """
    _positive("square-law fit", "current", around)
    _positive("square-law fit", "spread", spread)
    if spread <= 1:
        raise HandCalcError(f"square-law fit: spread {spread} is not above 1")
    voltage = np.asarray(gate_voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise HandCalcError(f"square-law fit: {voltage.shape} gate voltages against {current.shape} currents")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise HandCalcError("square-law fit: the sweep holds a non-finite value")
    if not np.all(np.diff(voltage) > 0):
        raise HandCalcError("square-law fit: the gate voltage does not rise at every step")

    # keep the points near the current
    kept = near_current(current, around, spread, "square-law fit")

    # fit the root of the current
    slope, intercept = np.polyfit(voltage[kept], np.sqrt(current[kept]), 1)
    if slope <= 0:
        raise HandCalcError(f"square-law fit: sqrt(I) falls with V_GS ({slope:.4g} sqrt(A)/V)")
    return float(2 * slope ** 2), float(-intercept / slope)



def square_law_k(gate_voltage, current, threshold, around: float, spread: float = 2.0) -> float:
    """K of I = K/2 (V_GS - V_th)^2 near the current around, with V_th given at each point of a saturation sweep.

    sqrt(I) is fitted to a line through the origin in V_GS - V_th, over the points whose current lies within a
    factor spread of around, so K is twice its slope squared. The sweep must reach past both ends.
    """
    _positive("square-law K", "current", around)
    _positive("square-law K", "spread", spread)
    if spread <= 1:
        raise HandCalcError(f"square-law K: spread {spread} is not above 1")
    voltage, current, threshold = (np.asarray(each, dtype=float) for each in (gate_voltage, current, threshold))
    if voltage.ndim != 1 or not voltage.shape == current.shape == threshold.shape:
        raise HandCalcError(f"square-law K: {voltage.shape} gate voltages against {current.shape} currents and "
                            f"{threshold.shape} thresholds")
    if not all(np.all(np.isfinite(each)) for each in (voltage, current, threshold)):
        raise HandCalcError("square-law K: the sweep holds a non-finite value")

    # keep the points near the current
    kept = near_current(current, around, spread, "square-law K")
    overdrive = voltage[kept] - threshold[kept]
    if np.any(overdrive <= 0):
        raise HandCalcError(f"square-law K: a kept point at {overdrive.min():.4g} V of overdrive, at or below V_th")

    # fit the root of the current through the origin
    slope = np.sum(np.sqrt(current[kept]) * overdrive) / np.sum(overdrive ** 2)
    return float(2 * slope ** 2)


def square_law_voltage(current: float, k: float, threshold: float) -> float:
    """V_GS of a saturated device at current by the square law I = K/2 (V_GS - V_th)^2, so V_th + sqrt(2 I / K).

    k is K = mu C_ox W/L in A/V2, twice the K' of V = V_th + sqrt(I / K').
    """
    _positive("square-law voltage", "current", current)
    _positive("square-law voltage", "K", k)
    if not isinstance(threshold, (int, float)) or isinstance(threshold, bool) or not math.isfinite(threshold):
        raise HandCalcError(f"square-law voltage: V_th {threshold!r} is not a finite number")
    return threshold + math.sqrt(2 * current / k)
