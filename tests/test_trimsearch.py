import math

import pytest

from mahlok.trimsearch import TrimResult, search


def best_code(measure, lo=-31, hi=31):
    return min(range(lo, hi + 1), key=lambda code: abs(measure(code)))


def codes_of(result):
    return [code for code, _ in result.evaluations]


# LINEAR CURVES

def test_linear_positive_code():
    def measure(code):
        return 7.3 - 1.02 * code

    result = search(measure)

    assert result.code == 7
    assert result.code == best_code(measure)
    assert result.offset == pytest.approx(measure(7))
    assert result.in_range
    assert len(result.evaluations) <= 8


def test_linear_negative_code():
    def measure(code):
        return 9.1 + 1.1 * code

    result = search(measure)

    assert result.code == -8
    assert result.code == best_code(measure)
    assert result.in_range
    assert len(result.evaluations) <= 8


def test_evaluations_in_order_and_unique():
    result = search(lambda code: 7.3 - 1.02 * code)

    assert codes_of(result)[:3] == [0, -31, 31]
    assert len(set(codes_of(result))) == len(result.evaluations)
    assert all(offset == pytest.approx(7.3 - 1.02 * code) for code, offset in result.evaluations)


def test_zero_dark_offset_still_measures_the_ends():
    result = search(lambda code: 0.0 if code == 0 else 3.0 - code)

    assert result == TrimResult(0, 0.0, True, [(0, 0.0), (-31, 34.0), (31, -28.0)])


# NON-LINEAR CURVE

def test_neighbour_step_fixes_linear_pick():
    def measure(code):
        return 10.0 - code - 0.01 * code * abs(code)

    # the linear pick from code 31 lands on 8, the best code is 9
    assert round(31 * 10.0 / (10.0 - measure(31))) == 8
    result = search(measure)

    assert result.code == 9
    assert result.code == best_code(measure)
    assert result.in_range
    assert 8 in codes_of(result)
    assert len(result.evaluations) <= 8


def test_step_back_toward_zero():
    def measure(code):
        return 6.0 - 0.5 * code + 0.004 * code * abs(code)

    result = search(measure)

    assert codes_of(result)[3:] == [16, 15, 14, 13, 12]
    assert result.code == 13
    assert result.code == best_code(measure)
    assert result.in_range


# OUT OF RANGE

@pytest.mark.parametrize("measure, end", [
    (lambda code: 40.0 - code, 31),
    (lambda code: -45.0 - 0.9 * code, -31),
])
def test_beyond_span_returns_end_code(measure, end):
    result = search(measure)

    assert result.code == end
    assert not result.in_range
    assert result.offset == pytest.approx(measure(end))
    assert len(result.evaluations) == 3


def test_narrow_range():
    result = search(lambda code: 7.3 - 1.02 * code, lo=-4, hi=4)

    assert result.code == 4
    assert not result.in_range


# BAD INPUT

def test_failed_measurement_raises():
    with pytest.raises(ValueError, match="measure"):
        search(lambda code: math.nan if code == 31 else 5.0 - code)


def test_range_without_zero_raises():
    with pytest.raises(ValueError, match="both sides"):
        search(lambda code: 1.0, lo=1, hi=31)
