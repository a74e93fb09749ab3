"""Summary of a sizing attempt"""

import pytest

from segdblin.study import gilbert_sizing

BASE = {"error_db": 0.5, "span_db": 25.0, "bw_mhz": 100.0, "margin_mv": 300.0, "gain_lo_db": 0.0,
        "cell1_added_db": 0.05, "cell2_added_db": 0.05}


def results(changes):
    points = [("tt", 27, 3.3), ("ss", -40, 3.0), ("fs", 125, 3.6)]
    return {point: {**BASE, **changes.get(point, {})} for point in points}


def test_the_design_is_g4():
    names = list(gilbert_sizing.attempts())
    print(f"gilbert sizing: attempts {names}")
    assert names == ["g1", "g2", "g3", "g4"]
    assert gilbert_sizing.attempts()["g4"][1] == gilbert_sizing.VgaSizing()


@pytest.mark.parametrize("value, missed", [(1.0, 0), (1.001, 1)])
def test_error_just_past_its_limit_counts(value, missed):
    text = gilbert_sizing.summary("gx", "test", results({("ss", -40, 3.0): {"error_db": value}}))
    print(text)
    assert f"over 1 dB at {missed} of 3 points" in text


@pytest.mark.parametrize("where", [("ss", -40, 3.0), ("fs", 125, 3.6)])
def test_worst_points_are_named_in_both_orders(where):
    text = gilbert_sizing.summary("gx", "test", results({where: {"error_db": 0.9, "span_db": 21.0, "bw_mhz": 60.0,
                                                                 "cell2_added_db": 0.2}}))
    print(text)
    named = " ".join(str(part) for part in where)
    assert f"error 0.900 ({named})" in text
    assert f"span 21.000 ({named})" in text
    assert f"bandwidth 60.000 ({named})" in text
    assert "largest added error of a cell 0.200 dB" in text


def test_a_missing_figure_fails():
    broken = results({})
    del broken[("tt", 27, 3.3)]["span_db"]
    with pytest.raises(KeyError):
        gilbert_sizing.summary("gx", "test", broken)
