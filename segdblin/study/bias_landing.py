"""Where the bias lands V_bias against the band"""

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segdblin import measure
from segdblin.benches.generator import converter
from segdblin.blocks.bias import BiasSizing, bias_subcircuit
from segdblin.devices import Mosfet
from segdblin.layout.mirror import Mirror
from segdblin.layout.stack import TriodeStack
from segdblin.blocks.neg import WINDOW, neg_subcircuit
from segdblin.blocks.rail import rail_subcircuit
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, parse_table, run_deck
from segdblin.study import neg_corners
from segdblin.study.neg_corners import CORNERS, TEMPERATURES
from segdblin.units import um

SUPPLIES = (3.0, 3.3, 3.6)
OFFSET = (-0.25, 0.25)
OFFSET_STEP = 0.01
CENTRE = 1.805
PARALLEL_RUNS = 2
DELIVERED = re.compile(r"^landing\.point (-?\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)

# the probe's design, on the V_bias offsets of this study
SIZING = dataclasses.replace(neg_corners.ATTEMPTS[-1], bias_low=OFFSET[0], bias_high=OFFSET[1])
DELIVERED_ONLY = dataclasses.replace(SIZING, bias_low=0.0, bias_high=0.0)
SAVED = tuple(name if name != "v(vbias)" else "v(voff)" for name in neg_corners.columns(SIZING))


@dataclasses.dataclass(frozen=True)
class OnVss(BiasSizing):
    """The core voltage diode MC with its source on VSS and no stack under it, as attempts b1 and b2 drew it."""

    def parts(self):
        return [dataclasses.replace(part, nets={**part.nets, "S": "VSS"}) if part.prefix == "MC" else part
                for part in super().parts() if part.prefix != "RC"]


@dataclasses.dataclass(frozen=True)
class Attempt:
    name: str
    change: str
    sizing: BiasSizing


# list the sizing attempts, oldest first, with the design last
ATTEMPTS = (
    Attempt("b1", "V_bias fed by the PMOS branch alone, VCORE from a 2/2 um diode on VSS, IREF one unit of MP",
            OnVss(source=Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(8), 2), (2, 2, 6, 4, 1)),
                  core=Mosfet("nfet_g5v0d10v5", um(2), um(2), 1))),
    Attempt("b2", "IREF two units; MC, MQ and the core stack searched against the chain's figures at 3.3 V",
            OnVss(source=Mirror(Mosfet("pfet_g5v0d10v5", um(2), um(8), 2), (2, 2, 6, 4, 2)),
                  core=Mosfet("nfet_g5v0d10v5", um(2.03), um(2), 1),
                  branch=Mosfet("pfet_g5v0d10v5", um(0.42), um(3.86), 1),
                  resistor=TriodeStack(Mosfet("nfet_g5v0d10v5", um(1.5), um(1.875)), 2))),
    Attempt("b3", "VCORE from an 8/2 um diode over the triode stack RC, so that it is nearly flat in temperature",
            BiasSizing()),
)


@dataclasses.dataclass(frozen=True)
class Landing:
    """One corner, temperature and supply: the delivered V_bias, its band, and the figures at it."""

    corner: str
    temperature: int
    supply: float
    bias_v: float
    core_v: float
    vreg_v: float
    band: tuple
    span_db: float
    error_db: float
    symmetry_db: float
    bias_current_ua: float

    @property
    def outside_mv(self) -> float:
        """How far V_bias lies outside the band, zero inside it; infinite where there is no band."""
        if not self.band:
            return math.inf
        low, high = self.band
        return max(low - self.bias_v, self.bias_v - high, 0.0) * 1e3


def symmetry_db(control, yx, centre=CENTRE):
    """20 log10 (V_yx,lo / V_yx,mid) - 20 log10 (V_yx,mid / V_yx,hi), with V_yx,mid read at centre.

    Between two control points V_yx,mid is interpolated in dB.
    """
    control, yx = measure.checked(control, yx)
    order = np.argsort(control)
    control, level = control[order], 20 * np.log10(yx[order])
    if not control[0] < centre < control[-1]:
        raise OutputError(f"the window centre {centre} V lies outside the control range")
    mid = float(np.interp(centre, control, level))
    return float((level[0] - mid) - (mid - level[-1]))


def deck(corner, sizing=BiasSizing(), temperatures=TEMPERATURES, supplies=SUPPLIES, grid=SIZING):
    """The bias, the rail, the NEG and the converter, with V_bias the bias's output plus a swept offset."""
    control = grid.control_points()
    offsets = grid.bias_points()
    lines = [
        f"Bias landing, {corner}",
        f".lib {library_path()} {corner}",
        ".option rshunt=1e12",
        bias_subcircuit(sizing).text(),
        rail_subcircuit().text(),
        neg_subcircuit().text(),
        converter(),
        f"VDD vdd 0 {supplies[0]:g}",
        "VBIASSUPPLY vdd vdd_bias 0",
        "XBIAS vdd_bias 0 delivered core iref bias",
        "XRAIL vdd 0 core iref vreg rail",
        "* the offset moves the NEG's gate off the delivered V_bias, in this study only",
        "EBIAS vbias voff delivered 0 1",
        f"VOFF voff 0 {offsets[0]:.3f}",
        f"VCTRL vctrl 0 {control[0]:.3f}",
        "VNEG vreg reg_neg 0",
        "VCONVERTER vreg reg_converter 0",
        "XNEG reg_neg 0 vctrl vbias vx vy neg",
        "XCONVERTER reg_converter 0 vx vy vcn vcp converter",
        *neg_corners.diode_copies(grid),
        "",
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        "save all " + " ".join(name for name in SAVED if name.startswith("@")),
        f"foreach temperature {' '.join(str(each) for each in temperatures)}",
        "  option temp=$temperature",
        f"  foreach supply {' '.join(f'{each:.1f}' for each in supplies)}",
        "    alter VDD $supply",
        f"    alter VOFF 0",
        f"    alter VCTRL {CENTRE:g}",
        "    op",
        '    echo "landing.point $temperature $supply $&v(delivered) $&v(core) $&v(vreg) $&i(VBIASSUPPLY)"',
        f"    dc VCTRL {control[0]:.3f} {control[-1]:.3f} {neg_corners.CONTROL_STEP:g}"
        f" VOFF {offsets[0]:.3f} {offsets[-1]:.3f} {OFFSET_STEP:g}",
        "    wrdata t{$temperature}_v{$supply}.txt " + " ".join(SAVED),
        "  end",
        "end",
        "echo landing.end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_delivered(log, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """The bias's outputs at every temperature and supply, from the lines that the deck echoes."""
    points = {}
    for match in DELIVERED.finditer(log):
        try:
            temperature, supply = int(match.group(1)), float(match.group(2))
            values = [float(word) for word in match.groups()[2:]]
        except ValueError:
            raise OutputError(f"cannot read {match.group(0).strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise OutputError(f"non-finite value in {match.group(0).strip()!r}")
        if (temperature, round(supply, 2)) in points:
            raise OutputError(f"operating point at {temperature} C {supply:.1f} V printed twice")
        points[(temperature, round(supply, 2))] = values
    missing = [f"{temperature} C {supply:.1f} V" for temperature in temperatures for supply in supplies
               if (temperature, supply) not in points]
    if missing:
        raise OutputError(f"no operating point at {', '.join(missing)}")
    return points


def land(table, corner, temperature, supply, delivered, grid=SIZING):
    """The band around the delivered V_bias, and span, error and symmetry at it."""
    control = grid.control_points()
    offsets = grid.bias_points()
    if not np.allclose(table["v(voff)"], np.repeat(offsets, control.size), atol=1e-6):
        raise OutputError(f"{corner} {temperature} C {supply:.1f} V: offset sweep does not match the deck")
    if not np.allclose(table["v(vctrl)"], np.tile(control, offsets.size), atol=1e-6):
        raise OutputError(f"{corner} {temperature} C {supply:.1f} V: control sweep does not match the deck")
    renamed = {("v(vbias)" if name == "v(voff)" else name): values for name, values in table.items()}
    point = neg_corners.evaluate(renamed, grid, corner, temperature, supply)
    bias, core, vreg, current = delivered
    band = (point.band[0] + bias, point.band[1] + bias) if point.band else ()

    # take the figures at the delivered V_bias, where the offset is zero
    shape = (offsets.size, control.size)
    zero = int(np.argmin(np.abs(offsets)))
    cpn = (table["v(vcn)"] - table["v(vcp)"]).reshape(shape)[zero]
    yx = (table["v(vy)"] - table["v(vx)"]).reshape(shape)[zero]
    return Landing(corner, temperature, supply, bias, core, vreg, band, measure.span_db(control, cpn),
                   measure.error_db(control, cpn), symmetry_db(control, yx), current * 1e6)


def run_corner(corner, root, sizing=BiasSizing(), temperatures=TEMPERATURES, supplies=SUPPLIES, grid=SIZING):
    folder = root / corner
    folder.mkdir(parents=True, exist_ok=True)
    for temperature in temperatures:
        for supply in supplies:
            (folder / neg_corners.table_name(temperature, supply)).unlink(missing_ok=True)
    log = run_deck(folder, "landing.sp", deck(corner, sizing, temperatures, supplies, grid), "landing.end")
    delivered = read_delivered(log, temperatures, supplies)
    rows = grid.control_points().size * grid.bias_points().size
    landings = []
    for temperature in temperatures:
        for supply in supplies:
            table = parse_table(folder / neg_corners.table_name(temperature, supply), rows, list(SAVED))
            landings.append(land(table, corner, temperature, supply, delivered[(temperature, supply)], grid))
    return landings


HEADER = (f"{'corner':>6} {'temp':>5} {'vdd':>4} {'vbias':>6} {'band':>11} {'out':>5} {'span':>6} {'error':>6} "
          f"{'symm':>6} {'vcore':>6} {'vreg':>6} {'ibias':>6}\n"
          f"{'':>6} {'C':>5} {'V':>4} {'V':>6} {'V':>11} {'mV':>5} {'dB':>6} {'dB':>6} {'dB':>6} {'V':>6} {'V':>6} "
          f"{'uA':>6}")


def format_landing(point):
    band = f"{point.band[0]:.3f}-{point.band[1]:.3f}" if point.band else "none"
    outside = "-" if not point.band else f"{point.outside_mv:.0f}"
    return (f"{point.corner:>6} {point.temperature:>5} {point.supply:4.1f} {point.bias_v:6.3f} {band:>11} {outside:>5} "
            f"{point.span_db:6.2f} {point.error_db:6.3f} {point.symmetry_db:+6.2f} {point.core_v:6.3f} "
            f"{point.vreg_v:6.3f} {point.bias_current_ua:6.1f}")


def summary(points):
    if not points:
        raise OutputError("no points to judge")
    inside = sum(point.outside_mv == 0 for point in points)
    met = sum(point.span_db >= neg_corners.SPAN_MIN_DB and point.error_db <= neg_corners.ERROR_MAX_DB
              for point in points)
    worst = max(points, key=lambda point: point.outside_mv)
    return (f"V_bias inside the band at {inside} of {len(points)} points, farthest outside {worst.outside_mv:.0f} mV "
            f"({worst.corner}, {worst.temperature} C, {worst.supply:.1f} V); span and error met at {met}; "
            f"least span {min(point.span_db for point in points):.2f} dB, "
            f"worst error {max(point.error_db for point in points):.3f} dB")


def attempt_line(attempt, points):
    """One attempt's figures at the delivered V_bias over its points."""
    met = sum(point.span_db >= neg_corners.SPAN_MIN_DB and point.error_db <= neg_corners.ERROR_MAX_DB
              and point.vreg_v <= neg_corners.RAIL_MAX_V for point in points)
    return (f"{attempt.name}: met at {met} of {len(points)} points, worst error "
            f"{max(point.error_db for point in points):.3f} dB, least span {min(point.span_db for point in points):.2f} dB, "
            f"highest V_reg {max(point.vreg_v for point in points):.3f} V, VCORE "
            f"{min(point.core_v for point in points):.3f} to {max(point.core_v for point in points):.3f} V")


def run_all(corners, run):
    """Run each corner, two at a time, and return their points in order."""
    def one(corner):
        print(f"bias_landing {corner}: running", flush=True)
        points = run(corner)
        print(f"bias_landing {corner}: finished", flush=True)
        return points

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return [point for each in pool.map(one, corners) for point in each]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.bias_landing")
    parser.add_argument("--out", default="build/study/bias_landing", type=pathlib.Path)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only this corner (repeatable)")
    parser.add_argument("--attempts", action="store_true",
                        help="run every attempt at 3.3 V at its delivered V_bias only, without the band")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)
    started = time.monotonic()

    # compare the attempts at 3.3 V
    if arguments.attempts:
        lines = []
        for attempt in ATTEMPTS:
            print(f"attempt {attempt.name}: {attempt.change}", flush=True)
            folder = arguments.out / "attempts" / attempt.name
            try:
                points = run_all(corners, lambda corner: run_corner(corner, folder, attempt.sizing, supplies=(3.3,),
                                                                    grid=DELIVERED_ONLY))
            except (RunError, OutputError) as error:
                print(f"bias_landing: {error}", file=sys.stderr)
                return 1
            lines.append(attempt_line(attempt, points))
            print(lines[-1], flush=True)
        (arguments.out / "attempts.txt").write_text("\n".join(lines) + "\n")
        print(f"bias_landing: {time.monotonic() - started:.0f} s")
        return 0

    # land the design at every point
    try:
        points = run_all(corners, lambda corner: run_corner(corner, arguments.out))
    except (RunError, OutputError) as error:
        print(f"bias_landing: {error}", file=sys.stderr)
        return 1
    text = "\n".join([HEADER, *map(format_landing, points), summary(points)]) + "\n"
    print(text)
    (arguments.out / "summary.txt").write_text(text)
    print(f"bias_landing: {time.monotonic() - started:.0f} s")
    return 0 if all(point.outside_mv == 0 for point in points) else 2


if __name__ == "__main__":
    sys.exit(main())
