"""Charge pump figure tests"""

import numpy as np
import pytest

import cp
import measure
from spice import SimulationError

CONTROL = np.linspace(0.20, 0.45, 11)


def sweep(up=20e-6, down=19.6e-6, acq_up=2.5e-6, acq_down=2.4e-6, both=0.05e-6, off=0.1e-9):
    """Probe currents as ngspice gives them, the pushing probes negative."""
    flat = np.ones(CONTROL.size)
    return {"v(v-sweep)": CONTROL.copy(), "i(vsense_up)": -up * flat,
            "i(vsense_down)": down * flat, "i(vsense_acq_up)": -acq_up * flat,
            "i(vsense_acq_down)": acq_down * flat, "i(vsense_both)": -both * flat,
            "i(vsense_off)": -off * flat}


# Up/down mismatch

@pytest.mark.parametrize("up, down", [([20.0, 20.0], [19.0, 21.0]), ([20.0, 20.0], [21.0, 19.0])])
def test_mismatch_takes_the_worst_point(up, down):
    assert cp.mismatch_pct(up, down) == pytest.approx(100 / 19.5, rel=1e-12)


def test_mismatch_ignores_the_sign_of_the_currents():
    assert cp.mismatch_pct([-20.0], [19.0]) == pytest.approx(100 / 19.5, rel=1e-12)
    assert cp.mismatch_pct([19.0], [-20.0]) == pytest.approx(100 / 19.5, rel=1e-12)


@pytest.mark.parametrize("up, down, message", [
    ([], [], "pair"), ([20.0, 20.0], [20.0], "pair"), ([0.0], [0.0], "zero"),
])
def test_mismatch_refuses_bad_input(up, down, message):
    with pytest.raises(SimulationError, match=message):
        cp.mismatch_pct(up, down)


# DC sweep

def test_static_figures_of_a_known_sweep():
    figures = cp.static_figures(sweep())
    assert figures["icp_up_ua"] == pytest.approx(20.0)
    assert figures["icp_dn_ua"] == pytest.approx(19.6)
    assert figures["mismatch_pct"] == pytest.approx(100 * 0.4 / 19.8)
    assert figures["iacq_ua"] == pytest.approx(2.45)
    assert figures["iacq_mismatch_pct"] == pytest.approx(100 * 0.1 / 2.45)
    assert figures["inet_both_ua"] == pytest.approx(0.05)
    assert figures["ioff_na"] == pytest.approx(0.1)


def test_static_figures_read_the_centre_of_the_window():
    vectors = sweep()
    vectors["i(vsense_up)"] = -(10e-6 + 40e-6 * (CONTROL - 0.20))
    assert cp.static_figures(vectors)["icp_up_ua"] == pytest.approx(10.0 + 40 * 0.125)


def test_static_figures_take_the_worst_leak_of_either_sign():
    vectors = sweep()
    vectors["i(vsense_off)"] = np.linspace(-2e-9, 5e-9, CONTROL.size)
    assert cp.static_figures(vectors)["ioff_na"] == pytest.approx(5.0)
    vectors["i(vsense_off)"] = -vectors["i(vsense_off)"]
    assert cp.static_figures(vectors)["ioff_na"] == pytest.approx(5.0)


def test_static_figures_refuse_a_missing_probe():
    vectors = sweep()
    del vectors["i(vsense_down)"]
    with pytest.raises(measure.MeasureError, match="vsense_down"):
        cp.static_figures(vectors)


@pytest.mark.parametrize("size, value", [(11, np.nan), (10, 0.0)])
def test_static_figures_refuse_a_garbled_probe(size, value):
    vectors = sweep()
    vectors["i(vsense_both)"] = np.full(size, value)
    with pytest.raises(SimulationError, match="vsense_both"):
        cp.static_figures(vectors)


def test_static_figures_refuse_a_short_sweep():
    vectors = {name: values[:6] for name, values in sweep().items()}
    with pytest.raises(SimulationError, match="whole control window"):
        cp.static_figures(vectors)


# Pulse transient

PULSE = {"vctrl_preset": 0.3251, "up_width": 19.3e-12, "dn_width": 20.0e-12, "q_up": 0.384e-15,
         "q_down": -0.383e-15, "q_both": 0.7e-18, "q_quiet": 0.01e-18, "pump_current": -66.6e-6}


def test_pulse_figures_scale_and_sign():
    figures = cp.pulse_figures(PULSE, 0.325, 0.7)
    assert figures["q_up_fc"] == pytest.approx(0.384)
    assert figures["q_dn_fc"] == pytest.approx(-0.383)
    assert figures["q_both_fc"] == pytest.approx(0.0007)
    assert figures["up_width_ps"] == pytest.approx(19.3)
    assert figures["dn_width_ps"] == pytest.approx(20.0)
    assert figures["preset_err_mv"] == pytest.approx(0.1)
    assert figures["cp_power_uw"] == pytest.approx(46.62)


def test_pulse_figures_preset_error_either_side():
    low = dict(PULSE, vctrl_preset=0.3248)
    assert cp.pulse_figures(low, 0.325, 0.7)["preset_err_mv"] == pytest.approx(0.2)


def test_pulse_figures_refuse_a_missing_measure():
    values = dict(PULSE)
    del values["q_both"]
    with pytest.raises(measure.MeasureError, match="q_both"):
        cp.pulse_figures(values, 0.325, 0.7)
