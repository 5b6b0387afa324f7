"""Charge pump figure tests"""

import numpy as np
import pytest

import cp
import measure
from spice import SimulationError

VDD = 0.7
POINTS = np.round(np.arange(0.20, 0.4501, 0.025), 3)
CENTRE = 5
HIGH = POINTS.size - 1
TABLE = 4.0 * 1.2 ** np.arange(16)


def grid_vectors(currents, probes, swept=range(16)):
    """A DC run as ngspice leaves it: control inside, code outside, probes in A.

    currents maps a probe to a function of (code, control) giving the pump's current in uA,
    positive into VCTRL; the probe reads the shunt's share on top.
    """
    swept = list(swept)
    codes = np.repeat(swept, POINTS.size)
    control = np.tile(POINTS, len(swept))
    vectors = {"v(control)": control}
    for bit in range(4):
        vectors[f"v(pdac{bit})"] = np.where(codes >> bit & 1, VDD, 0.0)
    for name in probes:
        values = np.array([currents[name](code, level) for code, level in zip(codes, control)])
        vectors[f"i(vsense_{name})"] = values * 1e-6 + control / cp.SHUNT_OHM
    return vectors


def match_vectors(up_scale=1.0, down_scale=1.0, acq=0.1, slope=0.0):
    def level(code, control):
        return TABLE[code] * (1 + slope * (control - 0.325))
    return grid_vectors({
        "up": lambda code, control: -up_scale * level(code, control),
        "down": lambda code, control: down_scale * level(code, control),
        "acq_up": lambda code, control: -acq * level(code, control),
        "acq_down": lambda code, control: acq * level(code, control),
    }, cp.MATCH_PROBES)


def gcal_vectors(up=0.275, down=0.275, both=0.02, off=0.5e-3, swept=cp.GCAL_CODES):
    return grid_vectors({
        "gcal_up": lambda code, control: -up * TABLE[code],
        "gcal_down": lambda code, control: down * TABLE[code],
        "both": lambda code, control: both * (1 if code % 2 else -1),
        "off": lambda code, control: off,
    }, cp.GCAL_PROBES, swept)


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


# Probe grid

def test_probe_grid_takes_off_the_shunt_and_sorts_codes():
    points, grids = cp.probe_grid(match_vectors(), cp.MATCH_PROBES, VDD, "cp_match")
    assert points == pytest.approx(POINTS)
    assert grids["down"][:, CENTRE] == pytest.approx(TABLE, rel=1e-9)
    assert grids["up"][5, 0] == pytest.approx(-TABLE[5], rel=1e-9)


def test_probe_grid_reads_the_code_from_the_pdac_lines():
    vectors = match_vectors()
    vectors["v(pdac3)"] = VDD - vectors["v(pdac3)"]
    points, grids = cp.probe_grid(vectors, cp.MATCH_PROBES, VDD, "cp_match")
    assert grids["down"][0, CENTRE] == pytest.approx(TABLE[8], rel=1e-9)


def test_probe_grid_refuses_a_missing_probe():
    vectors = match_vectors()
    del vectors["i(vsense_acq_down)"]
    with pytest.raises(measure.MeasureError, match="acq_down"):
        cp.probe_grid(vectors, cp.MATCH_PROBES, VDD, "cp_match")


def test_probe_grid_refuses_a_garbled_probe():
    vectors = match_vectors()
    vectors["i(vsense_up)"] = vectors["i(vsense_up)"].copy()
    vectors["i(vsense_up)"][7] = np.nan
    with pytest.raises(SimulationError, match="vsense_up"):
        cp.probe_grid(vectors, cp.MATCH_PROBES, VDD, "cp_match")


def test_probe_grid_refuses_a_missing_code():
    vectors = {name: values[:-3] for name, values in match_vectors().items()}
    with pytest.raises(SimulationError, match="missed a code"):
        cp.probe_grid(vectors, cp.MATCH_PROBES, VDD, "cp_match")


def test_probe_grid_refuses_a_missing_window_end():
    vectors = match_vectors()
    vectors["v(control)"] = np.where(vectors["v(control)"] > 0.4, 0.4, vectors["v(control)"])
    with pytest.raises(SimulationError, match="0.45"):
        cp.probe_grid(vectors, cp.MATCH_PROBES, VDD, "cp_match")


# Code steps

def test_step_figures_of_a_geometric_table():
    figures = cp.step_figures(TABLE)
    assert figures["icp_step_max"] == pytest.approx(1.2)
    assert figures["icp_step_min"] == pytest.approx(1.2)
    assert figures["icp_range"] == pytest.approx(1.2 ** 15)


@pytest.mark.parametrize("where", [3, 11])
def test_step_figures_find_the_worst_step_anywhere(where):
    table = TABLE.copy()
    table[where + 1:] *= 1.1
    figures = cp.step_figures(table)
    assert figures["icp_step_max"] == pytest.approx(1.32)
    assert figures["icp_step_min"] == pytest.approx(1.2)


def test_step_figures_show_a_step_down():
    table = TABLE.copy()
    table[8] = table[6]
    assert cp.step_figures(table)["icp_step_min"] < 1.0


@pytest.mark.parametrize("table", [TABLE[:15], np.append(TABLE[:15], np.nan), -TABLE])
def test_step_figures_refuse_a_bad_table(table):
    with pytest.raises(SimulationError, match="16 positive"):
        cp.step_figures(table)


# Static figures

def test_match_figures_of_a_known_sweep():
    points, grids = cp.probe_grid(match_vectors(down_scale=0.98), cp.MATCH_PROBES, VDD, "cp_match")
    figures, table = cp.match_figures(points, grids)
    assert figures["icp_code00_ua"] == pytest.approx(4.0 * 0.99)
    assert figures["icp_code15_ua"] == pytest.approx(TABLE[15] * 0.99)
    assert table == pytest.approx(TABLE * 0.99)
    assert figures["icp_up_ua"] == pytest.approx(TABLE[8])
    assert figures["icp_dn_ua"] == pytest.approx(TABLE[8] * 0.98)
    assert figures["mismatch_pct"] == pytest.approx(100 * 0.02 / 0.99)
    assert figures["iacq_icp_ratio"] == pytest.approx(0.1 / 0.99)
    assert figures["iacq_ua"] == pytest.approx(0.1 * TABLE[8])
    assert figures["icp_step_max"] == pytest.approx(1.2)


def test_match_figures_read_the_centre_of_the_window():
    points, grids = cp.probe_grid(match_vectors(slope=2.0), cp.MATCH_PROBES, VDD, "cp_match")
    figures, _ = cp.match_figures(points, grids)
    assert figures["icp_code03_ua"] == pytest.approx(TABLE[3])


@pytest.mark.parametrize("code, label", [(0, "low"), (8, "mid"), (15, "high")])
def test_match_figures_take_mismatch_at_each_checked_code(code, label):
    points, grids = cp.probe_grid(match_vectors(), cp.MATCH_PROBES, VDD, "cp_match")
    grids["down"][code, HIGH] *= 1.04
    figures, _ = cp.match_figures(points, grids)
    assert figures[f"mismatch_{label}_pct"] == pytest.approx(100 * 0.04 / 1.02)
    assert figures["mismatch_pct"] == pytest.approx(100 * 0.04 / 1.02)


def test_gcal_figures_of_a_known_sweep():
    points, grids = cp.probe_grid(gcal_vectors(down=0.27), cp.GCAL_PROBES, VDD, "cp_gcal",
                                  cp.GCAL_CODES)
    figures = cp.gcal_figures(points, grids, TABLE)
    assert figures["gcal_up_ua"] == pytest.approx(0.275 * TABLE[8])
    assert figures["gcal_dn_ua"] == pytest.approx(0.27 * TABLE[8])
    assert figures["gcal_icp_ratio"] == pytest.approx(0.27)
    assert figures["inet_both_ua"] == pytest.approx(0.02)
    assert figures["ioff_na"] == pytest.approx(0.5)


def test_gcal_figures_refuse_a_reversed_current():
    points, grids = cp.probe_grid(gcal_vectors(up=-0.275), cp.GCAL_PROBES, VDD, "cp_gcal",
                                  cp.GCAL_CODES)
    with pytest.raises(SimulationError, match="wrong way"):
        cp.gcal_figures(points, grids, TABLE)


def test_gcal_sweep_covers_the_ends_and_the_pulse_code():
    assert cp.GCAL_CODES[0] <= 1 and cp.GCAL_CODES[-1] == 15 and cp.PULSE_CODE in cp.GCAL_CODES


def test_gcal_grid_refuses_a_missing_code():
    vectors = gcal_vectors(swept=(1, 15))
    with pytest.raises(SimulationError, match="missed a code"):
        cp.probe_grid(vectors, cp.GCAL_PROBES, VDD, "cp_gcal", cp.GCAL_CODES)


@pytest.mark.parametrize("weak", [1, 15])
def test_gcal_ratio_takes_the_weakest_swept_code(weak):
    def down(code, control):
        return (0.2 if code == weak else 0.275) * TABLE[code]
    vectors = gcal_vectors()
    vectors["i(vsense_gcal_down)"] = (np.array([down(code, level) for code, level in zip(
        np.repeat(cp.GCAL_CODES, POINTS.size), np.tile(POINTS, len(cp.GCAL_CODES)))]) * 1e-6
        + vectors["v(control)"] / cp.SHUNT_OHM)
    points, grids = cp.probe_grid(vectors, cp.GCAL_PROBES, VDD, "cp_gcal", cp.GCAL_CODES)
    figures = cp.gcal_figures(points, grids, TABLE)
    assert figures["gcal_icp_ratio"] == pytest.approx(0.2)
    assert figures["gcal_mismatch_pct"] == pytest.approx(100 * 0.075 / 0.2375)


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


# Table across the window

def test_table_at_interpolates_in_vctrl():
    print("I_cp rising 2 %/10 mV about 0.325 V, read at 0.31 V")
    points, grids = cp.probe_grid(match_vectors(slope=2.0, down_scale=0.98), cp.MATCH_PROBES, VDD, "cp_match")
    found = cp.table_at(points, grids, 0.31)
    assert found == pytest.approx(TABLE * 0.99 * (1 + 2.0 * (0.31 - 0.325)), rel=1e-9)
    assert cp.table_at(points, grids, 0.45) == pytest.approx(TABLE * 0.99 * 1.25, rel=1e-9)


@pytest.mark.parametrize("voltage", [0.15, 0.5, None, "low"])
def test_table_at_refuses_a_voltage_off_the_sweep(voltage):
    points, grids = cp.probe_grid(match_vectors(), cp.MATCH_PROBES, VDD, "cp_match")
    with pytest.raises((SimulationError, measure.MeasureError)):
        cp.table_at(points, grids, voltage)


def test_level_figures_give_every_code_at_every_table_voltage():
    points, grids = cp.probe_grid(match_vectors(slope=-1.0), cp.MATCH_PROBES, VDD, "cp_match")
    figures, table = cp.match_figures(points, grids)
    assert figures["icp_code07_v200_ua"] == pytest.approx(TABLE[7] * 1.125)
    assert figures["icp_code07_v450_ua"] == pytest.approx(TABLE[7] * 0.875)
    assert figures["icp_code15_v250_ua"] == pytest.approx(TABLE[15] * 1.075)
    assert "icp_code07_v325_ua" not in figures
    assert figures["icp_v200_ratio_min"] == pytest.approx(1.125)
    assert figures["icp_v450_ratio_max"] == pytest.approx(0.875)


@pytest.mark.parametrize("where, label", [(2, "min"), (13, "max")])
def test_level_figures_take_the_least_and_largest_ratio(where, label):
    points, grids = cp.probe_grid(match_vectors(), cp.MATCH_PROBES, VDD, "cp_match")
    grids["up"][where, 0] *= 0.9 if label == "min" else 1.1
    grids["down"][where, 0] *= 0.9 if label == "min" else 1.1
    figures, _ = cp.match_figures(points, grids)
    assert figures[f"icp_v200_ratio_{label}"] == pytest.approx(0.9 if label == "min" else 1.1)
    assert figures[f"icp_v200_ratio_{'max' if label == 'min' else 'min'}"] == pytest.approx(1.0)


def test_level_figures_refuse_a_current_that_flows_the_wrong_way():
    points, grids = cp.probe_grid(match_vectors(), cp.MATCH_PROBES, VDD, "cp_match")
    grids["up"][4, -1] = -grids["up"][4, -1]
    grids["down"][4, -1] = -grids["down"][4, -1]
    with pytest.raises(SimulationError, match="0.45"):
        cp.match_figures(points, grids)


def test_probe_grid_refuses_a_sweep_without_an_inner_table_voltage():
    vectors = match_vectors()
    vectors["v(control)"] = np.where(np.isclose(vectors["v(control)"], 0.25), 0.2375, vectors["v(control)"])
    with pytest.raises(SimulationError, match="0.25"):
        cp.probe_grid(vectors, cp.MATCH_PROBES, VDD, "cp_match")
