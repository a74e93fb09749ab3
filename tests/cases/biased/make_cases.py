"""Made-up cases of the biased generator bench"""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent
RAMP_S = 100e-6
RECORD_S = 30e-6
TIME_STEP_S = 0.5e-6
SUPPLY = 3.3
NODES = ("v(vbias)", "v(core)", "v(vreg)")
FINAL = {
    "zero": {"v(vbias)": 1.19, "v(core)": 1.09, "v(vreg)": 2.194},
    "lo": {"v(vbias)": 1.19, "v(core)": 1.09, "v(vreg)": 2.192},
}
CURRENT = 1.32e-05

# settling times after the ramp in us, each a whole number of samples
SETTLED = {
    "zero": {"v(vbias)": 1.0, "v(core)": 1.5, "v(vreg)": 2.0},
    "lo": {"v(vbias)": 1.0, "v(core)": 1.5, "v(vreg)": 2.5},
}

# V_cpn falls 14 dB over the window
WINDOW = (1.38, 2.23)
STEP = 0.01
SPAN_DB = 14.0
V_CP = 0.98
V_CPN_LOW = 0.17
BUMP_DB = 0.5
BUMP_AT = 1.80
HOLD_S = 2e-6
EDGE_S = 10e-9


def point_line(control, values):
    return "biased.point " + control + " " + " ".join(values) + "\n"


def log(points):
    """A log as ngspice leaves it, with the echoed points among other lines."""
    lines = ["", "Circuit: Biased generator bench, tt, 27 C, 3.30 V", "", "Doing analysis at TEMP = 27.000000"]
    for control, values in points:
        lines.append(point_line(control, values).rstrip("\n"))
    lines.append("biased.end")
    return "\n".join(lines) + "\n"


def point(control):
    final = FINAL[control]
    return [f"{final[node]:g}" for node in NODES] + [f"{CURRENT:.5E}"]


def approach(time, final, settle_us, offset=0.0):
    """5 % below final at the ramp's end, then a straight line that enters the 1 % band settle_us later.

    The line ends at final * (1 + offset), so an offset past 1 % leaves the node outside the band.
    """
    start = final * 0.95
    target = final * (1 + offset)
    # reach the band's lower edge after settle_us
    duration = settle_us * 1e-6 * (target - start) / (final * 0.99 - start)
    rising = np.clip(time / RAMP_S, 0, 1) * start
    after = start + (target - start) * np.clip((time - RAMP_S) / duration, 0, 1)
    return np.where(time <= RAMP_S, rising, after)


def ramp_table(path, control, settled=None, offsets=None):
    settled = {**SETTLED[control], **(settled or {})}
    offsets = offsets or {}
    time = np.round(np.arange(0, RAMP_S + RECORD_S + TIME_STEP_S / 2, TIME_STEP_S), 12)
    columns = [approach(time, FINAL[control][node], settled[node], offsets.get(node, 0.0)) for node in NODES]
    columns.append(np.clip(time / RAMP_S, 0, 1) * SUPPLY)
    rows = [f" {t:.8e}  " + "  ".join(f"{column[index]:.8e}" for column in columns) for index, t in enumerate(time)]
    path.write_text(" time             v(vbias)         v(core)          v(vreg)          v(vdd)\n" + "\n".join(rows) + "\n")


def sweep_table(path, levels=None, bump=False, stop=None):
    """The staircase as the transient writes it: each level from just after its edge to the end of its hold."""
    levels = np.round(WINDOW[0] + STEP * np.arange(round((WINDOW[1] - WINDOW[0]) / STEP) + 1), 6) if levels is None else levels
    level_db = 20 * np.log10(V_CPN_LOW) - SPAN_DB * (levels - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    if bump:
        level_db = level_db + np.where(np.isclose(levels, BUMP_AT), BUMP_DB, 0.0)
    cpn = 10 ** (level_db / 20)
    rows = []
    for index, (x, c) in enumerate(zip(levels, cpn)):
        for time in (index * HOLD_S + (EDGE_S if index else 0.0), (index + 1) * HOLD_S):
            if stop is None or time < stop:
                rows.append(f" {time:.8e}  {V_CP + c:.8e}  {V_CP:.8e}  {x:.8e}")
    path.write_text(" time             v(vcn)           v(vcp)           v(vctrl)\n" + "\n".join(rows) + "\n")


def main():
    good = HERE / "good"
    good.mkdir(exist_ok=True)

    # write the good run
    (good / "biased.out").write_text(log([("zero", point("zero")), ("lo", point("lo"))]))
    sweep_table(good / "sweep.txt")
    for control in FINAL:
        ramp_table(good / f"ramp_{control}.txt", control)

    # write the echo lines that must fail
    garbled = point("lo")
    garbled[1] = "1.O9"
    (HERE / "point_missing.out").write_text(log([("zero", point("zero"))]))
    (HERE / "point_garbled.out").write_text(log([("zero", point("zero")), ("lo", garbled)]))
    (HERE / "point_nan.out").write_text(log([("zero", point("zero")), ("lo", point("lo")[:2] + ["nan"] + point("lo")[3:])]))
    (HERE / "point_short.out").write_text(log([("zero", point("zero")), ("lo", point("lo")[:3])]))
    (HERE / "point_twice.out").write_text(log([("zero", point("zero")), ("lo", point("lo")), ("lo", point("lo"))]))
    (HERE / "point_unknown.out").write_text(log([("zero", point("zero")), ("lo", point("lo")), ("hi", point("lo"))]))

    # write the sweeps that must fail, and one with a bump of known error
    sweep_table(HERE / "sweep_short.txt", stop=85.5 * HOLD_S)
    sweep_table(HERE / "sweep_off_grid.txt", levels=np.round(1.39 + STEP * np.arange(86), 6))
    sweep_table(HERE / "sweep_bump.txt", bump=True)

    # write ramps just past and just inside the 1 % band on each side
    for name, offset in (("over", 0.0101), ("under", -0.0101), ("inside_over", 0.0099), ("inside_under", -0.0099)):
        ramp_table(HERE / f"ramp_{name}.txt", "lo", offsets={"v(core)": offset})

    # write ramps whose nodes settle at unequal times in both orders
    ramp_table(HERE / "ramp_rising.txt", "zero", {"v(vbias)": 2.0, "v(core)": 4.0, "v(vreg)": 6.0})
    ramp_table(HERE / "ramp_falling.txt", "zero", {"v(vbias)": 6.0, "v(core)": 4.0, "v(vreg)": 2.0})
    for control in FINAL:
        ramp_table(HERE / f"ramp_{control}_slow.txt", control, {"v(vbias)": 7.0})
    print(f"cases written to {HERE}")


if __name__ == "__main__":
    main()
