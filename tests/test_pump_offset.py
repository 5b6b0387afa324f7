"""Tests of the pump offset conversion"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pump_offset  # noqa: E402


def test_known_offset():
    # 0.1 fC left on VCTRL at 5 uA is cancelled by DIV leading by 20 ps
    assert pump_offset.static_offset_ps(0.1e-15, 5e-6) == pytest.approx(-20.0)


def test_charge_taken_from_vctrl_makes_div_late():
    assert pump_offset.static_offset_ps(-0.15e-15, 6.9e-6) == pytest.approx(21.74, abs=0.01)


def test_offset_scales_inversely_with_current():
    low = pump_offset.static_offset_ps(0.1e-15, 4e-6)
    high = pump_offset.static_offset_ps(0.1e-15, 8e-6)
    assert low == pytest.approx(2 * high)


@pytest.mark.parametrize("current", [0.0, -5e-6])
def test_no_pump_current_fails(current):
    with pytest.raises(measure.MeasureError):
        pump_offset.static_offset_ps(0.1e-15, current)


@pytest.mark.parametrize("charge", [None, "garbled", float("nan")])
def test_bad_charge_fails(charge):
    with pytest.raises(measure.MeasureError):
        pump_offset.static_offset_ps(charge, 5e-6)
