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


# Start from rest

PRINTED = """
xpump.up_ref = 4.594e-01
xpump.down_gate = 2.401e-01
xbias.sum = 3.1e-01
vbpcp = 4.5e-01
vbncp = 2.6e-01
vctrl = 3.25e-01
"""


@pytest.mark.parametrize("code, high", [(5, (0, 2)), (10, (1, 3))])
def test_rest_lines_hold_the_printed_nodes_and_the_code(code, high):
    lines = pump_offset.rest_lines(PRINTED, code, 0.7)
    text = " ".join(lines)
    assert all(line.startswith(".ic ") for line in lines)
    assert "v(xpump.up_ref)=0.4594" in text and "v(xbias.sum)=0.31" in text and "v(vbpcp)=0.45" in text
    assert "v(vctrl)" not in text
    for bit in range(4):
        assert f"v(pdac{bit})={0.7 if bit in high else 0:g}" in text
    assert "v(preset)=0 " in text + " " and "v(upb)=0.7" in text


@pytest.mark.parametrize("printed", ["", "xbias.sum = 0.31\nvbpcp = 0.45\n", "xpump.up_ref = 0.46\n"])
def test_rest_lines_refuse_a_print_without_the_pump(printed):
    with pytest.raises(pump_offset.spice.SimulationError):
        pump_offset.rest_lines(printed, 0, 0.7)
