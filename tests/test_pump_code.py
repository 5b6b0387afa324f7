"""Tests of the pump code choice"""

import numpy as np
import pytest

from measure import MeasureError, loop_gain, pump_code

TABLE = 4e-6 * 1.2 ** np.arange(16)


def test_loop_gain_of_the_first_loop():
    # 2.13 /V, 19.6 uA, 3.2 ns, 275 fF gives 0.486
    assert loop_gain(2.13, 19.6e-6, 275e-15, 3.2e-9) == pytest.approx(0.4858, rel=1e-3)


def test_code_nearest_the_target_gain():
    code, gain = pump_code(2.13, TABLE, 275e-15, 3.2e-9)
    expected = int(np.argmin(np.abs(np.log(2.13 * TABLE * 3.2e-9 / 275e-15 / 0.20))))
    assert code == expected == 4
    assert gain == pytest.approx(2.13 * TABLE[4] * 3.2e-9 / 275e-15)


def test_low_gain_takes_a_higher_code():
    low, _ = pump_code(0.40, TABLE, 275e-15, 3.2e-9)
    high, _ = pump_code(3.95, TABLE, 275e-15, 3.2e-9)
    assert low > high
    assert (low, high) == (13, 0)


@pytest.mark.parametrize("table", [[], [1e-6], TABLE[::-1], np.r_[TABLE[:3], 0.0], [1e-6, float("nan")]])
def test_a_bad_pump_table_fails(table):
    with pytest.raises(MeasureError):
        pump_code(2.13, table, 275e-15, 3.2e-9)


@pytest.mark.parametrize("kf", [0.0, -1.0, float("nan")])
def test_a_bad_gain_fails(kf):
    with pytest.raises(MeasureError):
        pump_code(kf, TABLE, 275e-15, 3.2e-9)
