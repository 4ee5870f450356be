# ===========================================================================
# tests/test_dwell.py : cycles counted near half a cycle
# ===========================================================================
import pytest

from sololock import measure
from sololock.measure import MeasureError

T = 1e-9


def test_counts_edges_beyond_the_limit_on_both_sides():
    errors = [(k * T, e) for k, e in enumerate([-480e-12, -460e-12, -440e-12, 100e-12, 455e-12, 499e-12])]
    assert measure.dwell(errors, 0.45 * T) == 4
    # a limit twice as wide finds none; half as wide finds all but one
    assert measure.dwell(errors, 0.9 * T) == 0
    assert measure.dwell(errors, 0.225 * T) == 5


def test_order_of_the_record_does_not_matter():
    errors = [(0.0, 470e-12), (T, -20e-12), (2 * T, -470e-12)]
    assert measure.dwell(errors, 0.45 * T) == measure.dwell(errors[::-1], 0.45 * T) == 2


def test_empty_record_or_bad_limit_fails():
    with pytest.raises(MeasureError):
        measure.dwell([], 0.45 * T)
    with pytest.raises(MeasureError):
        measure.dwell([(0.0, 1e-12)], 0.0)
