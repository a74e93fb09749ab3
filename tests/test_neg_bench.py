import re

import numpy as np
import pytest

from segdblin import build, measure
from segdblin.benches import neg

FIGURES = ("span_db", "error_db", "slope_db_per_v")


def read_bench(text: str):
    """The window table and the figures that benches/neg.sp prints."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: printed {len(found)} times")
        figures[name] = float(found[0])
    blocks = re.split(r"^Index\s+v-sweep\s+control\s+vyx\s*$", text, flags=re.M)
    if len(blocks) != 2:
        raise ValueError("no window table")
    rows = []
    for line in blocks[1].splitlines():
        words = line.split()
        if words and words[0].isdigit():
            if len(words) != 4:
                raise ValueError(f"window table row '{line}'")
            rows.append([float(word) for word in words[2:]])
        elif rows and words and not words[0].startswith("-"):
            break
    if len(rows) < 3:
        raise ValueError("window table has fewer than 3 rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1], figures


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    out = tmp_path_factory.mktemp("neg_bench")
    assert build.main(["--out", str(out), "neg"]) == 0
    return neg.run(out, out / "spice/neg.spice")


def test_bench_figures_match_a_second_calculation(bench_output):
    control, vyx, figures = read_bench(bench_output)
    print(f"neg bench: span {figures['span_db']:.3f} dB, error {figures['error_db']:.4f} dB at tt")
    assert control[0] == pytest.approx(1.38) and control[-1] == pytest.approx(2.23)
    assert figures["span_db"] == pytest.approx(measure.span_db(control, vyx), abs=1e-3)
    assert figures["error_db"] == pytest.approx(measure.error_db(control, vyx), abs=1e-3)
    assert figures["slope_db_per_v"] == pytest.approx(measure.slope_db_per_v(control, vyx), abs=1e-3)
    assert figures["span_db"] > 0 > figures["slope_db_per_v"]


def test_bench_end_points_against_the_log_ratio(bench_output):
    control, vyx, figures = read_bench(bench_output)
    print(f"neg bench: V_yx falls from {vyx[0]:.4f} to {vyx[-1]:.4f} V over the window")
    assert figures["span_db"] == pytest.approx(20 * np.log10(vyx[0] / vyx[-1]), abs=1e-3)


def test_reader_refuses_a_missing_figure(bench_output):
    with pytest.raises(ValueError, match="error_db: printed 0 times"):
        read_bench(bench_output.replace("error_db =", "errr_db ="))


def test_reader_refuses_a_garbled_row(bench_output):
    lines = bench_output.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(r"Index\s+v-sweep\s+control", line))
    lines[start + 3] += "\textra"
    with pytest.raises(ValueError, match="window table row"):
        read_bench("\n".join(lines))


def test_reader_refuses_a_missing_table(bench_output):
    with pytest.raises(ValueError, match="no window table"):
        read_bench(re.sub(r"control\s+vyx", "control x", bench_output))
