"""Supply current of each part"""

import pytest

from segdblin.benches import gain
from segdblin.ngspice import OutputError, run_deck
from segdblin.study import block_currents

VALUES = len(block_currents.MEASURED) + 4


def line(level, values):
    return f"currents {level:g} " + " ".join(f"{value:g}" for value in values)


def log_of(rows):
    return "\n".join(line(1.38 + 0.085 * index, row) for index, row in enumerate(rows)) + "\ncurrents.end\n"


def row(bias=10e-6, rail=60e-6, cell1=100e-6, cell2=150e-6, generator=15e-6, body=0.0, amplifier=1e-6,
        source=0.5e-6):
    # supplies are negative in ngspice, the parts' own currents of either sign
    return [-bias, -rail, -cell1, -cell2, generator, body, body, amplifier, -amplifier, source, -source]


def test_parts_are_split_from_one_point():
    rows = [row()] * 11
    parts = block_currents.largest(block_currents.read(log_of(rows)))
    print(f"block currents: {parts}")
    assert parts["bias"] == pytest.approx(10)
    assert parts["rail"] == pytest.approx(45)
    assert parts["converter"] == pytest.approx(4.0)
    assert parts["neg"] == pytest.approx(11.0)
    assert parts["cell1"] == pytest.approx(99) and parts["cell2"] == pytest.approx(149)
    assert parts["amplifiers"] == pytest.approx(2)
    assert parts["total"] == pytest.approx(320)


@pytest.mark.parametrize("where", [0, 10])
def test_largest_over_the_window_in_both_orders(where):
    rows = [row()] * 11
    rows = rows[:where] + [row(cell2=200e-6)] + rows[where + 1:]
    parts = block_currents.largest(block_currents.read(log_of(rows)))
    print(f"block currents: the larger cell 2 current at point {where} gives {parts['cell2']:.1f} uA")
    assert parts["cell2"] == pytest.approx(199)


@pytest.mark.parametrize("case", ["short", "garbled", "missing"])
def test_bad_logs_are_refused(case):
    rows = [row()] * 11
    if case == "short":
        text = log_of(rows[:10])
    elif case == "garbled":
        text = log_of(rows).replace("currents 1.38 ", "currents 1.38 x", 1)
    else:
        text = "\n".join(line(1.38, row()[:-1]) for _ in range(11))
    with pytest.raises(OutputError):
        block_currents.largest(block_currents.read(text))


def test_total_against_the_gain_bench(tmp_path):
    # a second simulation: the gain bench's supply current at the same point
    log = run_deck(tmp_path / "currents", "currents.sp", block_currents.deck("tt", 27, 3.3), "currents.end")
    total = block_currents.largest(block_currents.read(log))["total"]
    netlist = tmp_path / "dblin_vga.spice"
    netlist.write_text(block_currents.vga_netlist())
    figures = gain.figures(gain.run(tmp_path / "gain", netlist, "tt", 27, 3.3))
    print(f"block currents: total {total:.1f} uA against the gain bench's {figures['idd_ma'] * 1e3:.1f} uA")
    assert total == pytest.approx(figures["idd_ma"] * 1e3, rel=0.02)
