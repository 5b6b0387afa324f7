"""Tests of the pump correction check"""

import numpy as np
import pytest

from measure import MeasureError, correction

PS = 1e-12


def settling(first, second, ratio=0.6, cycles=10):
    errors = [first] + [second * ratio ** k for k in range(cycles - 1)]
    return np.array(errors) * PS


def test_settling_record_passes():
    errors = settling(10, -3)
    result = correction(errors, 2e-3 * errors / PS)
    assert result["sign_ok"] == 1.0 and result["shrink_ok"] == 1.0
    assert result["first_error_ps"] == pytest.approx(10)
    assert result["second_error_ps"] == pytest.approx(-3)
    assert result["last_error_ps"] == pytest.approx(-3 * 0.6 ** 8)


def test_swapped_pump_sign_fails():
    errors = settling(10, -3)
    result = correction(errors, -2e-3 * errors / PS)
    assert result["sign_ok"] == 0.0
    assert result["wrong_sign_cycles"] == result["signed_cycles"]


def test_one_wrong_step_fails_first_or_last():
    errors = settling(10, -3)
    for index in (0, 3):
        steps = 2e-3 * errors / PS
        steps[index] = -steps[index]
        assert correction(errors, steps)["sign_ok"] == 0.0
        assert correction(errors, steps)["wrong_sign_cycles"] == 1.0


def test_small_errors_carry_no_sign():
    errors = np.array([10, -3, -0.5, 0.3, -0.2]) * PS
    steps = np.array([1, -1, 1, -1, 1]) * 1e-3
    result = correction(errors, steps)
    assert result["sign_ok"] == 1.0
    assert result["signed_cycles"] == 2.0


def test_growing_error_fails_shrink():
    errors = settling(10, -3, ratio=1.2)
    assert correction(errors, errors / PS)["shrink_ok"] == 0.0


def test_error_that_halves_only_barely():
    errors = np.array([10, 4, 3, 2.1]) * PS
    assert correction(errors, errors / PS)["shrink_ok"] == 0.0
    errors[-1] = 1.9 * PS
    assert correction(errors, errors / PS)["shrink_ok"] == 1.0


def test_bad_inputs_raise():
    errors = settling(10, -3)
    with pytest.raises(MeasureError):
        correction(errors, errors[:-1])
    with pytest.raises(MeasureError):
        correction(errors[:2], errors[:2])
    with pytest.raises(MeasureError):
        correction(np.append(errors[:-1], np.nan), errors)
    with pytest.raises(MeasureError):
        correction(None, errors)
    with pytest.raises(MeasureError):
        correction(errors, errors, floor=0)
