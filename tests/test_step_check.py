"""Tests of the step-limit comparison"""

import numpy as np
import pytest

from measure import MeasureError, cycle_difference

PS = 1e-12


def test_equal_runs_differ_by_nothing():
    errors = np.array([10.0, 5.1, 2.6, 1.3]) * PS
    assert cycle_difference(errors, errors)["largest_ps"] == 0.0


def test_largest_gap_and_its_cycle_in_both_orders():
    coarse = np.array([10.0, 5.1, 2.6, 1.3]) * PS
    fine = np.array([10.0, 5.0, 3.0, 1.2]) * PS
    result = cycle_difference(coarse, fine)
    assert result["largest_ps"] == pytest.approx(0.4)
    assert result["cycle"] == 2.0
    assert result["signed_ps"] == pytest.approx(-0.4)
    swapped = cycle_difference(fine, coarse)
    assert swapped["largest_ps"] == pytest.approx(0.4)
    assert swapped["signed_ps"] == pytest.approx(0.4)


def test_gap_is_not_halved_or_doubled():
    fine = np.zeros(5)
    coarse = np.array([0.0, 0.0, 0.0, 0.0, 0.6]) * PS
    result = cycle_difference(coarse, fine)
    assert result["largest_ps"] == pytest.approx(0.6)
    assert result["cycle"] == 4.0


def test_a_gap_of_either_sign_counts():
    fine = np.array([1.0, 1.0, 1.0]) * PS
    assert cycle_difference(np.array([1.0, 0.5, 1.2]) * PS, fine)["largest_ps"] == pytest.approx(0.5)
    assert cycle_difference(np.array([1.0, 1.5, 0.8]) * PS, fine)["largest_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("errors, reference, message", [
    ([1e-12, 2e-12], [1e-12], "cycles against"),
    (None, [1e-12], "missing"),
    ([1e-12, np.nan], [1e-12, 1e-12], "NaN"),
    (["garbled"], [1e-12], "numeric"),
    ([], [], "values"),
])
def test_bad_inputs_raise(errors, reference, message):
    with pytest.raises(MeasureError, match=message):
        cycle_difference(errors, reference)
