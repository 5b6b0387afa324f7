"""Phase-frequency detector figure tests"""

import numpy as np
import pytest

import measure
import pfd
from test_blocks import logic_wave

PS = 1e-12
TREF = 3.2e-9
START = 2 * TREF
VDD = 0.7
RESET = 28 * PS


def phase_record(late_dn=0.0, gain=1.0):
    """UP from REF and DN from DIV, both cleared RESET after the later edge, DN late_dn later."""
    time = np.arange(0.0, START + 8 * TREF, 0.5 * PS)
    up_rises, up_falls, dn_rises, dn_falls = [], [], [], []
    for k, error in enumerate(pfd.ERRORS_PS):
        ref = START + k * TREF
        div = ref + gain * error * PS
        clear = max(ref, div) + RESET
        up_rises.append(ref)
        up_falls.append(clear)
        dn_rises.append(div)
        dn_falls.append(clear + late_dn)
    return {"time": time, "v(up)": logic_wave(time, up_rises, up_falls, VDD),
            "v(dn)": logic_wave(time, dn_rises, dn_falls, VDD)}


# Reset pulse

def test_reset_width_of_one_pulse():
    time = np.arange(0.0, 400 * PS, 0.5 * PS)
    wave = logic_wave(time, [100 * PS, 300 * PS], [128 * PS, 340 * PS], VDD)
    assert pfd.reset_width(time, wave, VDD / 2, 50 * PS, 250 * PS) == pytest.approx(28 * PS)
    assert pfd.reset_width(time, wave, VDD / 2, 200 * PS, 390 * PS) == pytest.approx(40 * PS)


def test_reset_width_is_zero_without_a_pulse_in_the_window():
    time = np.arange(0.0, 400 * PS, 0.5 * PS)
    wave = logic_wave(time, [300 * PS], [340 * PS], VDD)
    assert pfd.reset_width(time, wave, VDD / 2, 50 * PS, 250 * PS) == 0.0


def test_reset_width_refuses_a_pulse_that_stays_high():
    time = np.arange(0.0, 400 * PS, 0.5 * PS)
    wave = logic_wave(time, [100 * PS], [300 * PS], VDD)
    with pytest.raises(measure.MeasureError, match="falling edge"):
        pfd.reset_width(time, wave, VDD / 2, 50 * PS, 250 * PS)


def test_reset_width_refuses_a_flat_signal():
    time = np.arange(0.0, 400 * PS, 0.5 * PS)
    with pytest.raises(measure.MeasureError, match="no rise edge"):
        pfd.reset_width(time, np.zeros(time.size), VDD / 2, 50 * PS, 250 * PS)


# Phase sweep

def test_figures_of_an_ideal_detector():
    figures = pfd.figures_from(phase_record(), VDD, TREF, START)
    for error, name in zip(pfd.ERRORS_PS, pfd.NAMES):
        assert figures[f"net_{name}_ps"] == pytest.approx(error, abs=1e-6)
    assert figures["reset_up_ps"] == pytest.approx(28, abs=1e-6)
    assert figures["reset_dn_ps"] == pytest.approx(28, abs=1e-6)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["deadzone_free"] == 1.0
    assert figures["hold_error_ps"] == pytest.approx(0.0, abs=1e-6)


def test_figures_follow_the_gain():
    figures = pfd.figures_from(phase_record(gain=0.5), VDD, TREF, START)
    assert figures["gain"] == pytest.approx(0.5, abs=1e-6)
    assert figures["net_p20_ps"] == pytest.approx(10, abs=1e-6)
    assert figures["hold_error_ps"] == pytest.approx(-500, abs=1e-6)


@pytest.mark.parametrize("late_dn", [2 * PS, -2 * PS])
def test_figures_take_the_longer_reset_and_the_net_offset(late_dn):
    figures = pfd.figures_from(phase_record(late_dn), VDD, TREF, START)
    assert figures["reset_dn_ps"] == pytest.approx(28 + late_dn / PS, abs=1e-6)
    assert figures["reset_ps"] == pytest.approx(28 + max(0.0, late_dn / PS), abs=1e-6)
    assert figures["net_0_ps"] == pytest.approx(-late_dn / PS, abs=1e-6)
    assert figures["hold_error_ps"] == pytest.approx(-late_dn / PS, abs=1e-6)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["deadzone_free"] == 0.0


def test_figures_refuse_a_missing_output():
    record = phase_record()
    del record["v(dn)"]
    with pytest.raises(measure.MeasureError, match="v\\(dn\\)"):
        pfd.figures_from(record, VDD, TREF, START)


def test_figures_refuse_a_short_record():
    record = phase_record()
    keep = record["time"] < START + 6 * TREF
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(measure.MeasureError, match="window"):
        pfd.figures_from(record, VDD, TREF, START)
