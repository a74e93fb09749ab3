import pytest

from segdblin.handcalc import HandCalcError, agree


@pytest.mark.parametrize("simulated", [1.0099, 0.9901])
def test_just_inside_the_tolerance_passes_on_both_sides(simulated):
    print(agree("ratio", simulated, 1.0, 0.01))


@pytest.mark.parametrize("simulated", [1.0101, 0.9899])
def test_just_past_the_tolerance_is_refused_on_both_sides(simulated):
    with pytest.raises(HandCalcError, match="tolerance 1 %"):
        agree("ratio", simulated, 1.0, 0.01)


@pytest.mark.parametrize("simulated, hand", [(2.0, 1.0), (1.0, 2.0), (-1.0, 1.0)])
def test_a_factor_of_2_or_a_wrong_sign_is_refused(simulated, hand):
    with pytest.raises(HandCalcError):
        agree("ratio", simulated, hand, 0.4)


@pytest.mark.parametrize("simulated, hand, tolerance", [
    (float("nan"), 1.0, 0.01), (1.0, float("inf"), 0.01), (1.0, 0.0, 0.01),
    (1.0, 1.0, 0.0), (1.0, 1.0, 1.0), (True, 1.0, 0.01), ("1", 1.0, 0.01),
])
def test_undecidable_comparisons_fail(simulated, hand, tolerance):
    with pytest.raises(HandCalcError):
        agree("ratio", simulated, hand, tolerance)
