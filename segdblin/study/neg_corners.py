"""NEG and converter corner probe."""

import argparse
import dataclasses
import math
import os
import pathlib
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segdblin import measure
from segdblin.benches.generator import BEST_BIAS
from segdblin.blocks.converter import ConverterSizing
from segdblin.blocks.converter import converter_subcircuit as library_converter_subcircuit
from segdblin.blocks.neg import WINDOW, NegSizing
from segdblin.blocks.neg import neg_subcircuit as library_neg_subcircuit
from segdblin.blocks.rail import CORE_VOLTAGE, FOLLOWER_CORE, REFERENCE_CURRENT, rail_subcircuit
from segdblin.devices import Mosfet
from segdblin.layout.mosfet import finger_lines
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, check_errors, library_path, parse_table, run_deck
from segdblin.units import um

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VDD = 3.3
SUPPLIES = (3.0, 3.3, 3.6)

SPAN_MIN_DB = 12.0
ERROR_MAX_DB = 0.4
NEG_MAX_A = 40e-6
CONVERTER_MAX_A = 60e-6
RAIL_MAX_V = 2.6
TAIL_MIN_V = 0.06

CONTROL_STEP = 0.01
BIAS_STEP = 0.01
SIGNOFF_BIAS_REACH = 0.10
PARALLEL_RUNS = 2

COLUMNS = (
    "v(vctrl)",
    "v(vbias)",
    "v(vx)",
    "v(vy)",
    "v(vcn)",
    "v(vcp)",
    "v(vreg)",
    "i(vneg)",
    "i(vconverter)",
)

# the drawn NEG and converter under signoff, one cell on one rail current
GROUP_COLUMNS = COLUMNS[:7] + ("i(vgenerator)", "i(vcopyn)", "i(vcopyp)")

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
M1_THRESHOLD = f"@m.xneg.xm1_0.m{NFET}[vth]"
M6_THRESHOLD = f"@m.xcopyn_0.m{NFET}[vth]"
M7_THRESHOLD = f"@m.xcopyp_0.m{NFET}[vth]"


def columns(sizing, extracted=False):
    """Return the saved vectors, with the thresholds of M1 and of the copies of M6 and M7 last.

    M6 and M7 are the reference sides of the tails A and B, so their thresholds give the tails' overdrives. An
    extracted cell has renumbered devices, so M1 cannot be probed by name, and its NEG and converter share one
    current from the rail.
    """
    if extracted:
        return GROUP_COLUMNS + (M6_THRESHOLD, M7_THRESHOLD)
    return COLUMNS + (M1_THRESHOLD, M6_THRESHOLD, M7_THRESHOLD)


@dataclasses.dataclass(frozen=True)
class Fet:
    width: float
    length: float
    fingers: int = 1

    def mosfet(self, model):
        return Mosfet(model.removeprefix("sky130_fd_pr__"), um(self.width), um(self.length), self.fingers)

    def instances(self, name, drain, gate, source, body, model):
        return finger_lines(self.mosfet(model), name.removeprefix("X"), drain, gate, source, body)

    def text(self):
        return f"{self.width:g}/{self.length:g} x{self.fingers}"

    @classmethod
    def of(cls, device):
        return cls(device.w.microns, device.l.microns, device.fingers)


@dataclasses.dataclass(frozen=True)
class Sizing:
    name: str
    change: str
    m1: Fet
    m2: Fet
    m3: Fet
    m4: Fet
    m5: Fet
    m6: Fet
    m7: Fet
    control_low: float
    control_high: float
    core: float = 1.4
    reference: float = 10e-6
    bias_low: float = 0.8
    bias_high: float = 2.0

    def control_points(self):
        return _grid(self.control_low, self.control_high, CONTROL_STEP)

    def bias_points(self):
        return _grid(self.bias_low, self.bias_high, BIAS_STEP)


def _grid(low, high, step):
    count = int(round((high - low) / step)) + 1
    return low + step * np.arange(count)


# list the sizing attempts, oldest first, with the design last
ATTEMPTS = (
    Sizing(
        name="a1",
        change="starting point, 1.4 V core as in R1, 10 uA reference",
        m1=Fet(1.0, 4.0),
        m2=Fet(4.0, 1.0),
        m3=Fet(1.0, 4.0),
        m4=Fet(1.0, 2.0),
        m5=Fet(1.0, 2.0),
        m6=Fet(1.0, 2.0),
        m7=Fet(1.0, 2.0),
        control_low=0.8,
        control_high=1.6,
    ),
    Sizing(
        name="a2",
        change="core 1.2 V and 1.5 uA reference to hold the rail at 2.6 V, wider M3, converter rescaled, window moved up",
        m1=Fet(2.0, 2.0),
        m2=Fet(2.0, 2.0),
        m3=Fet(2.0, 2.0, 2),
        m4=Fet(1.0, 4.0),
        m5=Fet(1.0, 4.0),
        m6=Fet(1.0, 2.0),
        m7=Fet(1.0, 2.0),
        control_low=1.5,
        control_high=2.5,
        core=1.2,
        reference=1.5e-6,
    ),
)
ATTEMPTS += (
    dataclasses.replace(
        ATTEMPTS[-1],
        name="a3",
        change="narrower M3, wider M2, window 1.40 to 2.25 V",
        m2=Fet(1.4, 2.0, 2),
        m3=Fet(1.45, 2.0, 2),
        control_low=1.4,
        control_high=2.25,
    ),
)
ATTEMPTS += (
    dataclasses.replace(
        ATTEMPTS[-1],
        name="a4",
        change="shorter M1, narrower M4 and M5, window 1.35 to 2.20 V",
        m1=Fet(2.0, 1.45),
        m4=Fet(0.7, 4.0),
        m5=Fet(0.7, 4.0),
        control_low=1.35,
        control_high=2.2,
    ),
)

ATTEMPTS += (
    dataclasses.replace(
        ATTEMPTS[-1],
        name="a5",
        change="devices of a4, window moved up by 30 mV to 1.38 to 2.23 V",
        control_low=1.38,
        control_high=2.23,
    ),
)

# take the design, attempt a6, from the sizes, window and references of blocks/
DESIGN_NEG = NegSizing()
DESIGN_CONVERTER = ConverterSizing()
ATTEMPTS += (
    Sizing(
        name="a6",
        change="NEG of a5, converter sized by the mismatch run (doc/converter.rst)",
        m1=Fet.of(DESIGN_NEG.bias),
        m2=Fet.of(DESIGN_NEG.control),
        m3=Fet.of(DESIGN_NEG.load),
        m4=Fet.of(DESIGN_CONVERTER.source_x),
        m5=Fet.of(DESIGN_CONVERTER.source_y),
        m6=Fet.of(DESIGN_CONVERTER.diode_n),
        m7=Fet.of(DESIGN_CONVERTER.diode_p),
        control_low=WINDOW[0].value,
        control_high=WINDOW[1].value,
        core=FOLLOWER_CORE.value,
        reference=REFERENCE_CURRENT.value,
    ),
)


def neg_sizing(sizing):
    return NegSizing(sizing.m1.mosfet(NFET), sizing.m2.mosfet(NFET), sizing.m3.mosfet(PFET))


def neg_subcircuit(sizing):
    return library_neg_subcircuit(neg_sizing(sizing)).text()


def converter_sizing(sizing):
    return ConverterSizing(sizing.m4.mosfet(PFET), sizing.m5.mosfet(PFET), sizing.m6.mosfet(NFET),
                           sizing.m7.mosfet(NFET))


def converter_subcircuit(sizing):
    return library_converter_subcircuit(converter_sizing(sizing)).body()


def table_name(temperature, supply=None):
    return f"t{temperature}.txt" if supply is None else f"t{temperature}_v{supply:.1f}.txt"


def ideal_rail(sizing):
    lines = [
        "* build the rail from the core voltage and a diode matched to M3",
        f"VDD vdd 0 {VDD:g}",
        f"VCORE core 0 {sizing.core:g}",
        f"IREF vdd rep {sizing.reference:g}",
    ]
    lines += sizing.m3.instances("XMR", "core", "core", "rep", "rep", PFET)
    return lines + [
        "* follow the diode with an ideal source in this probe only",
        "EREG vreg 0 rep 0 1",
    ]


def transistor_rail(sizing, supplies):
    return [
        "* the regulated rail on its ideal core voltage, re-centred for the follower's V_reg, and reference current",
        f"VDD vdd 0 {supplies[0]:g}",
        f"VCORE core 0 {sizing.core + CORE_VOLTAGE.value - FOLLOWER_CORE.value:g}",
        f"IREF vdd iref {sizing.reference:g}",
        "XRAIL vdd 0 core iref vreg rail",
    ]


def diode_copies(sizing):
    """Copies of M6 and M7 at V_cn and V_cp, for their thresholds and, under signoff, the converter's current."""
    lines = ["* the diodes copied at their own gate voltages, from ideal sources in this probe only"]
    for side, node, fet in (("n", "vcn", sizing.m6), ("p", "vcp", sizing.m7)):
        lines += [f"ECOPY{side.upper()} copy{side} 0 {node} 0 1", f"VCOPY{side.upper()} copy{side} diode{side} 0"]
        lines += fet.instances(f"XCOPY{side.upper()}", f"diode{side}", f"diode{side}", "0", "0", NFET)
    return lines


def deck(sizing, corner, temperatures=TEMPERATURES, signoff=None, supplies=None):
    """The probe deck; signoff is (header, cells) when signoff supplies the models and the cells.

    With supplies the library's rail replaces the ideal follower and every supply is run.
    """
    control = sizing.control_points()
    bias = sizing.bias_points()
    if signoff:
        header, cells = signoff
        models = [f".include {header}", f".include {cells}"]
    else:
        models = [f".lib {library_path()} {corner}", ".option rshunt=1e12", "", neg_subcircuit(sizing)]
        if supplies:
            models.append(rail_subcircuit().text())
    saved = columns(sizing, extracted=bool(signoff))
    if signoff:
        generator = ["VGENERATOR vreg reg_generator 0",
                     "XGENERATOR reg_generator 0 vctrl vbias vx vy vcn vcp neg_converter"]
    else:
        generator = [converter_subcircuit(sizing), "VNEG vreg reg_neg 0", "VCONVERTER vreg reg_converter 0",
                     "XNEG reg_neg 0 vctrl vbias vx vy neg", "XCONVERTER reg_converter 0 vx vy vcn vcp converter"]
    lines = [
        f"NEG and converter corner probe, attempt {sizing.name}, corner {corner}",
        *models,
        *(transistor_rail(sizing, supplies) if supplies else ideal_rail(sizing)),
        "",
        *generator,
        *diode_copies(sizing),
        f"VCTRL vctrl 0 {control[0]:.3f}",
        f"VBIAS vbias 0 {bias[0]:.3f}",
        "",
        ".control",
        ONE_THREAD,
        "set wr_singlescale",
        "set wr_vecnames",
        "save all " + " ".join(name for name in saved if name.startswith("@")),
        f"foreach temperature {' '.join(str(each) for each in temperatures)}",
        "  option temp=$temperature",
    ]
    sweep = (f"dc VCTRL {control[0]:.3f} {control[-1]:.3f} {CONTROL_STEP:g}"
             f" VBIAS {bias[0]:.3f} {bias[-1]:.3f} {BIAS_STEP:g}")
    if supplies:
        lines += [
            f"  foreach supply {' '.join(f'{each:.1f}' for each in supplies)}",
            "    alter VDD $supply",
            f"    {sweep}",
            "    wrdata t{$temperature}_v{$supply}.txt " + " ".join(saved),
            '    echo "probe.point = $temperature $supply"',
            "  end",
        ]
    else:
        lines += [f"  {sweep}", "  wrdata t{$temperature}.txt " + " ".join(saved)]
    lines += [
        '  echo "probe.temperature = $temperature"',
        "end",
        "echo probe.end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text, temperatures=TEMPERATURES, supplies=None):
    """Raise RunError on an error line or a missing end marker in the ngspice log."""
    check_errors(text)
    for temperature in temperatures:
        if f"probe.temperature = {temperature}" not in text:
            raise RunError(f"ngspice log has no result line for {temperature} C")
        for supply in supplies or ():
            if f"probe.point = {temperature} {supply:.1f}" not in text:
                raise RunError(f"ngspice log has no result line for {temperature} C and {supply:.1f} V")
    if "probe.end" not in text:
        raise RunError("ngspice log ends before probe.end")


def check_grid(table, sizing, path):
    control = sizing.control_points()
    bias = sizing.bias_points()
    if not np.allclose(table["v(vctrl)"], np.tile(control, bias.size), atol=1e-6):
        raise OutputError(f"{path}: control sweep does not match the deck")
    if not np.allclose(table["v(vbias)"], np.repeat(bias, control.size), atol=1e-6):
        raise OutputError(f"{path}: bias sweep does not match the deck")


def run_corner(sizing, corner, folder, temperatures=TEMPERATURES, signoff=None, supplies=None):
    """Run one corner; return its tables by temperature, or by (temperature, supply) with supplies."""
    folder.mkdir(parents=True, exist_ok=True)
    keys = [(temperature, supply) for temperature in temperatures for supply in supplies] if supplies else temperatures
    for key in keys:
        (folder / table_name(*key if supplies else (key,))).unlink(missing_ok=True)

    # run one ngspice on one thread
    started = time.monotonic()
    try:
        log = run_deck(folder, "probe.sp", deck(sizing, corner, temperatures, signoff, supplies), "probe.end")
        check_log(log, temperatures, supplies)
    except RunError as error:
        raise RunError(f"{corner}: {error}") from None

    # read the tables
    rows = sizing.control_points().size * sizing.bias_points().size
    tables = {}
    for key in keys:
        path = folder / table_name(*key if supplies else (key,))
        table = parse_table(path, rows, columns(sizing, extracted=bool(signoff)))
        check_grid(table, sizing, path)
        tables[key] = split_currents(table) if signoff else table
    return tables, time.monotonic() - started


def split_currents(table):
    """The NEG's and the converter's currents of a table that holds their sum and the copies of M6 and M7."""
    converter = table["i(vcopyn)"] + table["i(vcopyp)"]
    return {**table, "i(vneg)": table["i(vgenerator)"] - converter, "i(vconverter)": converter}


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temperature: int
    bias: float | None
    span_db: float
    error_db: float
    yx_span_db: float
    yx_error_db: float
    neg_a: float
    converter_a: float
    rail_v: float
    cpn_low_v: float
    cpn_high_v: float
    tail_v: float
    overdrive_v: float
    band: tuple
    supply: float = VDD
    tail_a_low_v: float = math.nan
    tail_a_high_v: float = math.nan
    tail_b_high_v: float = math.nan

    @property
    def meets(self):
        return (
            self.bias is not None
            and self.span_db >= SPAN_MIN_DB
            and self.error_db <= ERROR_MAX_DB
            and self.neg_a <= NEG_MAX_A
            and self.converter_a <= CONVERTER_MAX_A
            and self.rail_v <= RAIL_MAX_V
        )


def evaluate(table, sizing, corner, temperature, supply=VDD):
    """Find the bias with the smallest V_cpn error among those that keep span, currents and tail B."""
    control = sizing.control_points()
    bias = sizing.bias_points()
    shape = (bias.size, control.size)
    column = {name: values.reshape(shape) for name, values in table.items()}
    cpn = column["v(vcn)"] - column["v(vcp)"]
    yx = column["v(vy)"] - column["v(vx)"]
    tail_a = column["v(vcn)"] - column[M6_THRESHOLD]
    tail_b = column["v(vcp)"] - column[M7_THRESHOLD]
    tail = tail_b[:, 0]
    if M1_THRESHOLD in column:
        overdrive = bias - column[M1_THRESHOLD][:, -1]
    else:
        overdrive = np.full(bias.size, math.nan)
    rail = float(column["v(vreg)"].max())

    # score every bias that leaves a dB curve
    candidates = []
    for index, level in enumerate(bias):
        if cpn[index].min() <= 0 or yx[index].min() <= 0:
            continue
        candidates.append(
            dict(
                index=index,
                bias=float(level),
                span=measure.span_db(control, cpn[index]),
                error=measure.error_db(control, cpn[index]),
                neg=float(column["i(vneg)"][index].max()),
                converter=float(column["i(vconverter)"][index].max()),
                tail=float(tail[index]),
                overdrive=float(overdrive[index]),
            )
        )
    if not candidates:
        raise OutputError(f"{corner} {temperature} C: V_cpn or V_yx at or below zero at every bias")

    # keep span, currents and a conducting tail B
    allowed = [
        each
        for each in candidates
        if each["span"] >= SPAN_MIN_DB
        and each["neg"] <= NEG_MAX_A
        and each["converter"] <= CONVERTER_MAX_A
        and each["tail"] >= TAIL_MIN_V
    ]
    passing = [each["bias"] for each in allowed if each["error"] <= ERROR_MAX_DB]
    band = (min(passing), max(passing)) if passing else ()

    # show the widest span when no bias qualifies
    if allowed:
        best = min(allowed, key=lambda each: each["error"])
    else:
        best = max(candidates, key=lambda each: each["span"])

    index = best["index"]
    return Point(
        corner=corner,
        temperature=temperature,
        bias=best["bias"] if allowed else None,
        span_db=best["span"],
        error_db=best["error"],
        yx_span_db=measure.span_db(control, yx[index]),
        yx_error_db=measure.error_db(control, yx[index]),
        neg_a=best["neg"],
        converter_a=best["converter"],
        rail_v=rail,
        cpn_low_v=float(cpn[index][0]),
        cpn_high_v=float(cpn[index][-1]),
        tail_v=best["tail"],
        overdrive_v=best["overdrive"],
        band=band,
        supply=supply,
        tail_a_low_v=float(tail_a[index][0]),
        tail_a_high_v=float(tail_a[index][-1]),
        tail_b_high_v=float(tail_b[index][-1]),
    )


def format_point(point):
    bias = "none" if point.bias is None else f"{point.bias:.2f}"
    band = f"{point.band[0]:.2f}-{point.band[1]:.2f}" if point.band else "none"
    return (
        f"{point.corner:>6} {point.temperature:>5} {point.supply:4.1f} {point.span_db:7.2f} {point.error_db:6.3f} "
        f"{bias:>5} {band:>9} {point.overdrive_v * 1e3:5.0f} {point.neg_a * 1e6:6.1f} {point.converter_a * 1e6:6.1f} "
        f"{point.rail_v:6.3f} {point.cpn_low_v * 1e3:5.0f} {point.cpn_high_v * 1e3:5.0f} {point.tail_a_low_v * 1e3:5.0f} "
        f"{point.tail_v * 1e3:5.0f} {point.tail_a_high_v * 1e3:5.0f} {point.tail_b_high_v * 1e3:5.0f} "
        f"{point.yx_span_db:7.2f} {point.yx_error_db:6.3f} {'yes' if point.meets else 'no':>5}"
    )


HEADER = (
    f"{'corner':>6} {'temp':>5} {'vdd':>4} {'span':>7} {'error':>6} {'vbias':>5} {'band':>9} {'m1ov':>5} "
    f"{'ineg':>6} {'iconv':>6} {'vreg':>6} {'cpnlo':>5} {'cpnhi':>5} {'alo':>5} {'blo':>5} {'ahi':>5} {'bhi':>5} "
    f"{'yxspan':>7} {'yxerr':>6} {'meets':>5}\n"
    f"{'':>6} {'C':>5} {'V':>4} {'dB':>7} {'dB':>6} {'V':>5} {'V':>9} {'mV':>5} "
    f"{'uA':>6} {'uA':>6} {'V':>6} {'mV':>5} {'mV':>5} {'mV':>5} {'mV':>5} {'mV':>5} {'mV':>5} "
    f"{'dB':>7} {'dB':>6} {'':>5}"
)


def describe(sizing, supplies=None):
    devices = ", ".join(
        f"{name} {getattr(sizing, name.lower()).text()}" for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7")
    )
    return (
        f"attempt {sizing.name}: {sizing.change}\n"
        f"  W/L in um x fingers: {devices}\n"
        f"  window {sizing.control_low:.2f} to {sizing.control_high:.2f} V, core {sizing.core:.2f} V, "
        f"reference {sizing.reference * 1e6:g} uA, "
        + (f"VDD {', '.join(f'{each:.1f}' for each in supplies)} V on the library's rail" if supplies
           else f"VDD {VDD:g} V on an ideal rail follower")
    )


def probe(sizing, root, corners=CORNERS, temperatures=TEMPERATURES, supplies=None):
    """Run every corner of one sizing, two at a time, and return its points."""
    print(describe(sizing, supplies), flush=True)
    folder = root / (f"{sizing.name}_rail" if supplies else sizing.name)

    def one(corner):
        print(f"  {sizing.name} {corner}: running", flush=True)
        tables, seconds = run_corner(sizing, corner, folder / corner, temperatures, supplies=supplies)
        print(f"  {sizing.name} {corner}: finished in {seconds:.1f} s", flush=True)
        if not supplies:
            return [evaluate(tables[each], sizing, corner, each) for each in temperatures]
        return [evaluate(tables[(temperature, supply)], sizing, corner, temperature, supply)
                for temperature in temperatures for supply in supplies]

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(one, corners))
    return [point for points in results for point in points]


def report(sizing, points, supplies=None):
    lines = [describe(sizing, supplies), HEADER] + [format_point(point) for point in points]
    meeting = sum(point.meets for point in points)
    lines.append(f"  {meeting} of {len(points)} points meet the budget")
    return "\n".join(lines) + "\n"


def near_best(sizing, corner, temperature):
    """The sizing with V_bias swept only within SIGNOFF_BIAS_REACH of the probe's best at this point.

    The extracted cell with its wiring resistance made the whole sweep take about 90 s a corner. A narrower sweep
    can only miss biases, so it never reports a smaller error or a band that the whole sweep would not.
    """
    if (corner, temperature) not in BEST_BIAS:
        raise OutputError(f"no best V_bias for {corner} at {temperature} C")
    best = BEST_BIAS[(corner, temperature)]
    return dataclasses.replace(sizing, bias_low=round(best - SIGNOFF_BIAS_REACH, 3),
                               bias_high=round(best + SIGNOFF_BIAS_REACH, 3))


def signoff_bench():
    """Run the design at the corner that signoff gives, on its NEG netlist, and print the figures."""
    names = ("SIGNOFF_PROCESS", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"neg_corners: {', '.join(missing)} not set; --signoff runs under signoff", file=sys.stderr)
        return 1
    sizing = ATTEMPTS[-1]
    corner = os.environ["SIGNOFF_PROCESS"]
    signoff = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    points = []
    try:
        for temperature in TEMPERATURES:
            near = near_best(sizing, corner, temperature)
            tables, _ = run_corner(near, corner, folder / f"t{temperature}", (temperature,), signoff)
            points.append(evaluate(tables[temperature], near, corner, temperature))
    except (RunError, OutputError) as error:
        print(f"neg_corners: {error}", file=sys.stderr)
        return 1
    print(report(sizing, points), flush=True)

    for name, value in worst_figures(points).items():
        print(f"{name} = {value:.4f}")
    return 0


def worst_figures(points):
    """The worst of several points, in the units that their names give."""
    if not points:
        raise OutputError("no points to judge")
    return {
        "error_db": max(point.error_db for point in points),
        "span_db": min(point.span_db for point in points),
        "missed_points": sum(not point.meets for point in points),
        "rail_v": max(point.rail_v for point in points),
        "neg_ua": max(point.neg_a for point in points) * 1e6,
        "converter_ua": max(point.converter_a for point in points) * 1e6,
        "cpn_high_mv": min(point.cpn_high_v for point in points) * 1e3,
        "tail_a_low_mv": min(point.tail_a_low_v for point in points) * 1e3,
        "tail_b_low_mv": min(point.tail_v for point in points) * 1e3,
        "tail_b_low_max_mv": max(point.tail_v for point in points) * 1e3,
        "tail_a_high_mv": min(point.tail_a_high_v for point in points) * 1e3,
        "tail_b_high_mv": min(point.tail_b_high_v for point in points) * 1e3,
    }


def band_text(band):
    return f"{band[0]:.2f}-{band[1]:.2f}" if band else "none"


def compare_bands(ideal, rail):
    """One line a rail point with the band of the ideal follower at its corner and temperature."""
    reference = {(point.corner, point.temperature): point for point in ideal}
    missing = sorted({(point.corner, point.temperature) for point in rail} - set(reference))
    if missing:
        raise OutputError(f"no ideal follower point at {', '.join(f'{corner} {temperature} C' for corner, temperature in missing)}")
    lines = [f"{'corner':>6} {'temp':>5} {'vdd':>4} {'band':>9} {'ideal':>9} {'vbias':>5} {'error':>6} "
             f"{'span':>6} {'vreg':>6} {'meets':>5}"]
    for point in rail:
        follower = reference[(point.corner, point.temperature)]
        bias = "none" if point.bias is None else f"{point.bias:.2f}"
        lines.append(f"{point.corner:>6} {point.temperature:>5} {point.supply:4.1f} {band_text(point.band):>9} "
                     f"{band_text(follower.band):>9} {bias:>5} {point.error_db:6.3f} {point.span_db:6.2f} "
                     f"{point.rail_v:6.3f} {'yes' if point.meets else 'no':>5}")
    return "\n".join(lines) + "\n"


def rail_probe(root):
    """The design on the ideal follower at 3.3 V and on the library's rail at every supply, and its verdict."""
    sizing = ATTEMPTS[-1]
    root.mkdir(parents=True, exist_ok=True)
    try:
        ideal = probe(sizing, root)
        rail = probe(sizing, root, supplies=SUPPLIES)
    except (RunError, OutputError) as error:
        print(f"neg_corners: {error}", file=sys.stderr)
        return 1
    try:
        bands = compare_bands(ideal, rail)
    except OutputError as error:
        print(f"neg_corners: {error}", file=sys.stderr)
        return 1
    text = report(sizing, rail, SUPPLIES) + "\nV_bias band on the rail beside the ideal follower's at 3.3 V\n" + bands
    print(text, flush=True)
    (root / "rail_summary.txt").write_text(text)

    missing = [f"{point.corner} {point.temperature} C {point.supply:.1f} V" for point in rail if not point.meets]
    if missing:
        print(f"neg_corners: the rail misses the budget at {', '.join(missing)}")
        return 2
    print(f"neg_corners: the rail meets the budget at all {len(rail)} points")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segdblin.study.neg_corners")
    parser.add_argument("--attempt", action="append", help="run only this attempt (repeatable)")
    parser.add_argument("--out", default="build/probe/neg_corners", help="output folder")
    parser.add_argument("--rail", action="store_true",
                        help="run the design on the library's rail at 3.0, 3.3 and 3.6 V beside the ideal follower")
    parser.add_argument("--signoff", action="store_true",
                        help="run the design once as a signoff bench, at the corner and on the netlist it gives")
    arguments = parser.parse_args(argv)
    if arguments.signoff:
        return signoff_bench()

    # find ngspice and the models
    if shutil.which("ngspice") is None:
        print("neg_corners: ngspice not found on PATH", file=sys.stderr)
        return 1
    if not library_path().is_file():
        print(f"neg_corners: model library {library_path()} not found", file=sys.stderr)
        return 1

    if arguments.rail:
        return rail_probe(pathlib.Path(arguments.out))

    # pick the attempts
    known = {sizing.name: sizing for sizing in ATTEMPTS}
    names = arguments.attempt or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"neg_corners: unknown attempt {', '.join(unknown)}", file=sys.stderr)
        return 1

    # run and report
    root = pathlib.Path(arguments.out)
    root.mkdir(parents=True, exist_ok=True)
    summary = []
    final = None
    for name in names:
        try:
            points = probe(known[name], root)
        except (RunError, OutputError) as error:
            print(f"neg_corners: {error}", file=sys.stderr)
            return 1
        text = report(known[name], points)
        print(text, flush=True)
        summary.append(text)
        if name == ATTEMPTS[-1].name:
            final = points
    (root / "summary.txt").write_text("\n".join(summary))

    # judge the design
    if final is None:
        print(f"neg_corners: attempt {ATTEMPTS[-1].name} was not run, so the design has no verdict")
        return 3
    missing = [f"{point.corner} {point.temperature} C" for point in final if not point.meets]
    if missing:
        print(f"neg_corners: attempt {ATTEMPTS[-1].name} misses the budget at {', '.join(missing)}")
        return 2
    print(f"neg_corners: attempt {ATTEMPTS[-1].name} meets the budget at all {len(final)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
