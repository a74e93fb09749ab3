"""Supply current of each part of the block"""

import argparse
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from segdblin.benches.generator import CONTROL_WINDOW
from segdblin.blocks.dblin_vga import INPUT_RANGE, vga_netlist
from segdblin.ngspice import ONE_THREAD, OutputError, RunError, library_path, run_deck

# the plan's budget of each part at the worst corner, in uA
BUDGET = {"cell1": 200, "cell2": 350, "amplifiers": 120, "neg": 40, "converter": 60, "bias": 100, "rail": 50}
POINTS = [("ff", -40, 3.6), ("ff", 125, 3.6), ("ss", -40, 3.0), ("tt", 27, 3.3)]
CONTROL_STEP = 0.085

# supply of each part: VDD of the bias and of each cell, and the rail's current less what it hands on at VREG
MEASURED = ["i(vbias_supply)", "i(vrail_supply)", "i(vcell1_supply)", "i(vcell2_supply)", "i(vgenerator)",
            "i(vcell1_body)", "i(vcell2_body)"]

# the amplifier's tail carries all of its current, and the converter's M4 and M5 have four fingers each
AMPLIFIER = "@m.xcell{cell}.xmsm0_0.msky130_fd_pr__nfet_g5v0d10v5[id]"
CONVERTER = ["@m.xgenerator.xm4_0.msky130_fd_pr__pfet_g5v0d10v5[id]",
             "@m.xgenerator.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[id]"]
CONVERTER_FINGERS = 4


def deck(corner: str, temperature: int, supply: float) -> str:
    """The block's parts on their own supply sources, at each point of the window."""
    levels = [round(CONTROL_WINDOW[0] + CONTROL_STEP * index, 6) for index in range(11)]
    common = (INPUT_RANGE[0].value + INPUT_RANGE[1].value) / 2
    lines = [
        f"Block currents, {corner}, {temperature} C, {supply:g} V",
        f".lib {library_path()} {corner}",
        ".option rshunt=1e12",
        vga_netlist(),
        f"VDD vdd 0 {supply:g}",
        "VBIAS_SUPPLY vdd vdd_bias 0",
        "VRAIL_SUPPLY vdd vdd_rail 0",
        "VCELL1_SUPPLY vdd vdd_cell1 0",
        "VCELL2_SUPPLY vdd vdd_cell2 0",
        f"VCTRL vctrl 0 {levels[0]:g}",
        f"VCM inp 0 {common:g}",
        "VCMN inn inp 0",
        "XBIAS vdd_bias 0 vbias vcore iref bias",
        "XRAIL vdd_rail 0 vcore iref vreg rail",
        "VGENERATOR vreg vreg_generator 0",
        "XGENERATOR vreg_generator 0 vctrl vbias vx vy vcn vcp neg_converter",
        "VCELL1_BODY vreg vreg_cell1 0",
        "VCELL2_BODY vreg vreg_cell2 0",
        "XCELL1 vdd_cell1 0 vreg_cell1 vbias vcn vcp inp inn midp midn gilbert_1",
        "XCELL2 vdd_cell2 0 vreg_cell2 vbias vcn vcp midp midn outp outn gilbert_2",
        "CLOADP outp 0 0.5p",
        "CLOADN outn 0 0.5p",
        "",
        ".control",
        ONE_THREAD,
        f"option temp={temperature}",
    ]
    probed = [*MEASURED, *(AMPLIFIER.format(cell=cell) for cell in "12"), *CONVERTER]
    for level in levels:
        lines += [f"alter VCTRL dc = {level:g}", "op",
                  f'echo "currents {level:g} ' + " ".join(f"$&{name}" for name in probed) + '"']
    lines += ["echo currents.end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(log: str) -> list[list[float]]:
    rows = []
    for match in re.finditer(r"^currents (\S+) (.*)$", log, re.M):
        try:
            rows.append([float(word) for word in match.group(2).split()])
        except ValueError:
            raise OutputError(f"cannot read {match.group(0)!r}") from None
    if len(rows) != 11 or any(len(row) != len(MEASURED) + 4 for row in rows):
        raise OutputError(f"{len(rows)} points of currents, expected 11 of {len(MEASURED) + 4} values each")
    return rows


def largest(rows: list[list[float]]) -> dict[str, float]:
    """Each part's largest current over the window, in uA."""
    parts = {}
    for row in rows:
        bias, rail, cell1, cell2, generator, body1, body2, amplifier1, amplifier2 = (abs(value) for value in row[:9])
        converter = CONVERTER_FINGERS * (abs(row[9]) + abs(row[10]))
        values = {
            "bias": bias,
            "rail": rail - generator - body1 - body2,
            "neg": generator - converter,
            "converter": converter,
            "cell1": cell1 - amplifier1,
            "cell2": cell2 - amplifier2,
            "amplifiers": amplifier1 + amplifier2,
            "total": bias + rail + cell1 + cell2,
        }
        for name, value in values.items():
            parts[name] = max(parts.get(name, 0.0), value * 1e6)
    return parts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m segdblin.study.block_currents")
    parser.add_argument("--out", default="build/study/block_currents", type=pathlib.Path)
    arguments = parser.parse_args(argv)

    def one(point):
        corner, temperature, supply = point
        folder = arguments.out / f"{corner}_{temperature}_{supply:g}"
        log = run_deck(folder, "currents.sp", deck(corner, temperature, supply), "currents.end")
        return point, largest(read(log))

    try:
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(one, POINTS))
    except (RunError, OutputError) as error:
        print(f"block currents: {error}", file=sys.stderr)
        return 1
    names = ["cell1", "cell2", "amplifiers", "neg", "converter", "bias", "rail", "total"]
    print("corner  C    V    " + " ".join(f"{name:>10}" for name in names) + "   (largest over the window, uA)")
    for (corner, temperature, supply), parts in results:
        print(f"{corner:6} {temperature:4} {supply:4.1f} " + " ".join(f"{parts[name]:10.1f}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
