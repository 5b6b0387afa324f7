"""Behavioural loop model tests"""

import math
import re

import numpy as np
import pytest

import behavioural as model
from measure import MeasureError

from model import fit

FREF = 312.5e6
CORNER = {"name": "tt_25c", "vdd": 0.7,
          "params": {"rscale": 1.0, "cscale": 1.0, "fref_hz": FREF}}


def figures(**changes):
    """A whole set of block figures as the block benches print them."""
    values = {
        "ring_ks_per_v": 0.104, "ring_kf_per_v": 2.13, "ring_mux_delay_ps": 18.42,
        "ring_lock_ghz": 4.69, "ring_lock_band": 2, "cp_icp_up_ua": 19.6, "cp_icp_dn_ua": 19.58,
        "cp_iacq_ua": 2.48, "pfd_reset_ps": 28.2, "selgen_div_tff_ps": 28.2,
        "selgen_sel_gate_ps": 4.78, "refpath_refd_minus_refp_mid_ps": 13.2,
        "refpath_clkbuf_delay_rise_ps": 41.2, "refpath_dcdl_lsb_mean_ps": 1.18,
        "refpath_dcdl_range_lo_ps": -38.1, "refpath_dcdl_range_hi_ps": 36.6,
        "ring_band02_lo_ghz": 2.896, "ring_band02_preset_ghz": 4.686, "ring_band02_hi_ghz": 5.540,
        "ring_band31_lo_ghz": 1.540, "ring_band31_preset_ghz": 2.557, "ring_band31_hi_ghz": 3.047,
    }
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


# Closed-loop bandwidth

def test_bandwidth_of_g_020_matches_the_hand_value():
    # cos(wT) = (1 + 0.64 - 0.08) / 1.6 = 0.975, w T = 0.224073 rad, f = 0.224073 / 2 pi * 312.5 MHz
    print("g = 0.20 against 11.145 MHz by hand")
    assert model.closed_loop_3db(0.20, FREF) == pytest.approx(11.1446e6, rel=1e-4)


def test_bandwidth_window_ends():
    print("g = 0.148 and 0.259 against the 8 and 15 MHz ends")
    assert model.closed_loop_3db(0.148, FREF) == pytest.approx(8.0e6, rel=0.01)
    assert model.closed_loop_3db(0.259, FREF) == pytest.approx(15.0e6, rel=0.01)


def test_bandwidth_is_where_the_response_falls_by_3_db():
    for g in (0.05, 0.2, 0.29, 0.7):
        width = model.closed_loop_3db(g, FREF)
        z = np.exp(2j * math.pi * width / FREF)
        assert abs(g / (z - 1 + g)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_bandwidth_above_g_of_1_is_half_the_reference():
    assert model.closed_loop_3db(1.3, FREF) == pytest.approx(FREF / 2)


@pytest.mark.parametrize("g", [0.0, -0.1, 2.0, 2.5, float("nan"), None, "fast"])
def test_bandwidth_refuses_an_unstable_or_garbled_g(g):
    with pytest.raises(MeasureError):
        model.closed_loop_3db(g, FREF)


# g from settling

@pytest.mark.parametrize("g", [0.2, 0.45, 1.3])
def test_gain_from_a_known_decay(g):
    print(f"decay of a first-order loop with g = {g}")
    errors = 3e-12 + 5e-12 * (1 - g) ** np.arange(14)
    assert model.settling_gain(errors) == pytest.approx(g, rel=1e-9)


def test_gain_ignores_the_settled_offset_and_sign():
    errors = -7e-12 - 2e-12 * 0.8 ** np.arange(12)
    assert model.settling_gain(errors) == pytest.approx(0.2, rel=1e-9)


def test_gain_stops_at_the_noise_floor():
    errors = 5e-12 * 0.8 ** np.arange(40)
    errors[25:] = errors[25] + 1e-16 * (-1) ** np.arange(15)
    assert model.settling_gain(errors) == pytest.approx(0.2, rel=1e-6)


def test_gain_from_the_first_correction():
    errors = np.array([0.0, 0.0, -5e-12, 1e-12, 0.2e-12]) + 2e-12
    assert model.step_gain(errors, 2) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("errors", [
    np.zeros(10), [1e-12, 2e-12], [1e-12, 0.5e-12, 0.8e-12, 0.1e-12, 0.6e-12, 0.0],
    [1e-12, float("nan"), 0.2e-12, 0.1e-12], None, "errors",
])
def test_gain_refuses_a_record_without_a_decay(errors):
    with pytest.raises(MeasureError):
        model.settling_gain(errors)


def test_code_choice_takes_the_nearest_g_from_either_side():
    currents = 1.2 ** (np.arange(16) - 4)
    assert model.pick_code(0.2, 4, currents) == 4
    assert model.pick_code(0.2 * 1.2 ** 2, 4, currents) == 2
    assert model.pick_code(0.2 / 1.2 ** 3, 4, currents) == 7
    assert model.pick_code(10.0, 4, currents) == 0
    assert model.pick_code(0.001, 4, currents) == 15


# TIE

def test_tie_of_a_known_sine():
    print("edges moved by a 3 ps sine at 20 MHz: 6 ps peak to peak")
    period = 1 / (15 * FREF)
    count = np.arange(int(4 * 15 * FREF / 20e6))
    ideal = 1e-9 + count * period
    edges = ideal + 3e-12 * np.sin(2 * math.pi * 20e6 * ideal + 0.3)
    assert model.tie_pp(edges, 1e-9, 1e-9 + 2 / 20e6) == pytest.approx(6e-12, rel=1e-3)


def test_tie_removes_a_frequency_offset():
    edges = np.arange(200) * 213.3e-12 * 1.001
    assert model.tie_pp(edges, 0, 1) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [3e-9, 2e-9, 4e-9, 5e-9], None, [1e-9, float("inf"), 2e-9]])
def test_tie_refuses_bad_edges(edges):
    with pytest.raises(MeasureError):
        model.tie_pp(edges, 0, 1)


def test_tie_refuses_an_empty_window():
    with pytest.raises(MeasureError):
        model.tie_pp(np.arange(10) * 1e-10, 5e-9, 6e-9)


# Per-cycle error

def test_cycle_errors_pair_div_with_the_nearest_refd():
    time = np.linspace(0, 10e-9, 100001)
    refd = 0.7 * ((time % 3.2e-9) > 1e-9)
    div = 0.7 * (((time - 4e-12) % 3.2e-9) > 1e-9)
    errors, edges = model.cycle_errors(time, refd, div, 0.35)
    assert errors == pytest.approx([4e-12] * edges.size, abs=0.2e-12)


# Fit

def test_quadratic_through_three_points():
    print("parabola through (0.2, 3), (0.325, 5), (0.45, 6) GHz")
    curve = fit.quadratic(fit.POINTS, [3e9, 5e9, 6e9])
    assert np.polyval(curve, list(fit.POINTS)) == pytest.approx([3e9, 5e9, 6e9], rel=1e-12)
    # second difference 6 - 2*5 + 3 = -1 GHz over 0.125 V steps
    assert curve[0] == pytest.approx(-1e9 / (2 * 0.125 ** 2), rel=1e-9)


def test_lock_voltage_and_gain():
    curve = fit.quadratic(fit.POINTS, [3e9, 5e9, 6e9])
    voltage = fit.lock_voltage(curve, 5e9)
    assert voltage == pytest.approx(0.325, abs=1e-9)
    assert fit.gain(curve, voltage) == pytest.approx((6e9 - 3e9) / 0.25 / 5e9, rel=1e-9)
    assert fit.lock_voltage(curve, 7e9) is None


@pytest.mark.parametrize("points", [[3e9, 5e9], [3e9, -5e9, 6e9], [3e9, float("nan"), 6e9]])
def test_quadratic_refuses_bad_points(points):
    with pytest.raises(fit.FitError):
        fit.quadratic(fit.POINTS[: len(points)] if len(points) < 3 else fit.POINTS, points)


def test_parameters_from_figures():
    model_parameters = fit.parameters(figures(), CORNER)
    assert sorted(model_parameters["bands"]) == [2, 31]
    assert model_parameters["c1"] == pytest.approx(250e-15)
    assert model_parameters["c2"] == pytest.approx(25e-15)
    assert model_parameters["r1"] == pytest.approx(150e3)
    assert model_parameters["mux"] == pytest.approx(18.42e-12 * 4.69e9)
    assert model_parameters["pump"]["up"][4] == pytest.approx(19.6e-6)
    assert model_parameters["pump"]["up"][0] == pytest.approx(19.6e-6 / 1.2 ** 4)
    assert "scaled by 1.2" in model_parameters["notes"][0]


def test_the_mux_follows_ref_exactly_without_a_core_slope():
    assert fit.parameters(figures(), CORNER)["mux_slope"] == 0.0
    values = figures()
    values["core_mux_slope"] = -0.015
    assert fit.parameters(values, CORNER)["mux_slope"] == pytest.approx(-0.015)
    values["core_mux_slope"] = "fast"
    with pytest.raises(fit.FitError, match="core_mux_slope"):
        fit.parameters(values, CORNER)


def test_passives_follow_the_corner_scales():
    corner = {"name": "ss", "vdd": 0.665, "params": {"rscale": 1.2, "cscale": 0.8, "fref_hz": FREF}}
    model_parameters = fit.parameters(figures(), corner)
    assert model_parameters["c1"] == pytest.approx(200e-15)
    assert model_parameters["r1"] == pytest.approx(180e3)


def dac_figures(base=5.0, levels=None):
    """PDAC figures at 0.325 V and at the table's other voltages, each level a share of the centre."""
    levels = levels or {200: 0.5, 250: 0.7, 400: 1.3, 450: 1.45}
    codes = {f"cp_icp_code{code:02d}_ua": base * 1.2 ** code for code in range(16)}
    for millivolts, share in levels.items():
        codes |= {f"cp_icp_code{code:02d}_v{millivolts:03d}_ua": share * base * 1.2 ** code for code in range(16)}
    return codes


def test_pump_dac_figures_are_used_when_given():
    codes = dac_figures()
    model_parameters = fit.parameters(figures(**codes), CORNER)
    assert model_parameters["pump"]["up"][9] == pytest.approx(5e-6 * 1.2 ** 9 * 19.6 / 19.59, rel=1e-9)
    assert model_parameters["pump"]["down"][0] == pytest.approx(5e-6 * 19.58 / 19.59, rel=1e-9)
    assert "code figures" in model_parameters["notes"][0]


def test_pump_dac_table_does_not_depend_on_the_code_of_the_single_figures():
    codes = dac_figures()
    at_eight = 5.0 * 1.2 ** 8
    model_parameters = fit.parameters(figures(cp_icp_up_ua=at_eight, cp_icp_dn_ua=at_eight,
                                              cp_iacq_ua=0.1 * at_eight, **codes), CORNER)
    assert model_parameters["pump"]["up"][0] == pytest.approx(5e-6, rel=1e-9)
    assert model_parameters["pump"]["acquire"][15] == pytest.approx(0.5e-6 * 1.2 ** 15, rel=1e-9)


def test_pump_dac_figures_must_be_whole_and_rising():
    codes = dac_figures()
    del codes["cp_icp_code15_ua"]
    with pytest.raises(fit.FitError, match="code15"):
        fit.parameters(figures(**codes), CORNER)
    codes = dac_figures() | {f"cp_icp_code{code:02d}_ua": 5.0 * 1.2 ** (15 - code) for code in range(16)}
    with pytest.raises(fit.FitError, match="rise"):
        fit.parameters(figures(**codes), CORNER)


# Pump table in VCTRL

def test_pump_table_is_read_at_the_lock_voltage():
    print("a quartic through shares 0.5, 0.7, 1, 1.3 and 1.45 at 0.20, 0.25, 0.325, 0.40 and 0.45 V")
    pump = fit.parameters(figures(**dac_figures()), CORNER)["pump"]
    levels = [0.2, 0.25, 0.325, 0.4, 0.45]
    for volt, share in zip(levels, [0.5, 0.7, 1.0, 1.3, 1.45]):
        assert fit.pump_at(pump, volt)["up"] == pytest.approx(pump["up"] * share, rel=1e-9)
    curve = np.polyfit(levels, [0.5, 0.7, 1.0, 1.3, 1.45], 4)
    found = fit.pump_at(pump, 0.27)
    assert found["down"][6] == pytest.approx(pump["down"][6] * np.polyval(curve, 0.27), rel=1e-9)
    assert found["acquire"][12] == pytest.approx(pump["acquire"][12] * np.polyval(curve, 0.27), rel=1e-9)


def test_pump_table_follows_each_code_on_its_own():
    codes = dac_figures()
    codes["cp_icp_code15_v450_ua"] = 0.9 * codes["cp_icp_code15_ua"]
    pump = fit.parameters(figures(**codes), CORNER)["pump"]
    found = fit.pump_at(pump, 0.45)
    assert found["up"][15] / pump["up"][15] == pytest.approx(0.9)
    assert found["up"][14] / pump["up"][14] == pytest.approx(1.45)


@pytest.mark.parametrize("voltage", [0.15, 0.5, None, "high"])
def test_pump_table_refuses_a_voltage_outside_the_window(voltage):
    pump = fit.parameters(figures(**dac_figures()), CORNER)["pump"]
    with pytest.raises(fit.FitError):
        fit.pump_at(pump, voltage)


@pytest.mark.parametrize("dropped", ["cp_icp_code04_v250_ua", "cp_icp_code00_v450_ua"])
def test_pump_table_needs_every_code_at_every_voltage(dropped):
    codes = dac_figures()
    del codes[dropped]
    with pytest.raises(fit.FitError, match=dropped[-10:-3] if "v450" in dropped else "250 mV"):
        fit.parameters(figures(**codes), CORNER)


def test_pump_table_needs_both_window_ends():
    codes = dac_figures(levels={250: 0.7, 400: 1.3, 450: 1.45})
    with pytest.raises(fit.FitError, match="window ends"):
        fit.parameters(figures(**codes), CORNER)


def test_pump_table_without_codes_is_flat_and_says_so():
    model_parameters = fit.parameters(figures(), CORNER)
    pump = model_parameters["pump"]
    assert fit.pump_at(pump, 0.2)["up"] == pytest.approx(pump["up"])
    assert "the same at every VCTRL" in model_parameters["notes"][0]


# Pump charge at lock

def test_pump_charge_lies_on_a_line_in_i_cp_through_the_measured_codes():
    print("-0.008 fC at 5 uA and 0.016 fC at 21.5 uA: 0.0016 fC a uA")
    charges = {"cp_q_cycle_code00_fc": -0.008, "cp_q_cycle_code08_fc": 0.016}
    pump = fit.parameters(figures(**dac_figures(), **charges), CORNER)["pump"]
    currents = 5.0 * 1.2 ** np.arange(16)
    slope = 0.024 / (currents[8] - currents[0])
    assert fit.pump_charge(pump, 0) == pytest.approx(-0.008e-15)
    assert fit.pump_charge(pump, 8) == pytest.approx(0.016e-15)
    assert fit.pump_charge(pump, 3) == pytest.approx((-0.008 + slope * (currents[3] - 5.0)) * 1e-15, rel=1e-6)
    assert fit.pump_charge(pump, 15) == pytest.approx((-0.008 + slope * (currents[15] - 5.0)) * 1e-15, rel=1e-6)


def test_one_measured_charge_holds_at_every_code():
    pump = fit.parameters(figures(**dac_figures(), cp_q_cycle_code04_fc=0.01), CORNER)["pump"]
    assert fit.pump_charge(pump, 4) == pytest.approx(0.01e-15)
    assert fit.pump_charge(pump, 11) == pytest.approx(0.01e-15)


def test_pump_charge_is_zero_without_a_figure_and_noted():
    model_parameters = fit.parameters(figures(**dac_figures()), CORNER)
    assert fit.pump_charge(model_parameters["pump"], 5) == 0.0
    assert "no net charge" in model_parameters["notes"][0]


@pytest.mark.parametrize("changes, message", [
    ({"cp_q_cycle_code16_fc": 0.01}, "outside"), ({"cp_q_cycle_code03_fc": float("nan")}, "not finite"),
    ({"cp_q_cycle_code03_fc": "small"}, "not a number"),
])
def test_pump_charge_refuses_garbled_figures(changes, message):
    with pytest.raises(fit.FitError, match=message):
        fit.parameters(figures(**dac_figures(), **changes), CORNER)


def test_the_model_deck_carries_the_charge_as_a_current(tmp_path):
    charges = {"cp_q_cycle_code00_fc": -0.01, "cp_q_cycle_code15_fc": -0.01}
    model_parameters = fit.parameters(figures(**dac_figures(), **charges), CORNER) | {"ron": 500.0}
    deck = model.write_deck(model_parameters, 15, 2, 3, 10)
    leak = float(re.search(r"\.param pump_leak=(\S+)", deck)[1])
    assert leak == pytest.approx(-0.01e-15 * FREF)
    assert "leak={pump_leak}" in deck


# K_f at the lock point

def lock_run(n=15, band=2, kf=2.0, vctrl=0.32):
    return {f"ring_n{n}_band": band, f"ring_n{n}_kf_per_v": kf, f"ring_n{n}_kf_vctrl": vctrl}


def test_local_curve_has_the_given_slope_and_the_band_curvature():
    curve = np.array([-20e9, 20e9, 0.5e9])
    local = fit.local_curve(curve, 0.3, 1.5)
    frequency = np.polyval(curve, 0.3)
    assert np.polyval(local["curve"], 0.3) == pytest.approx(frequency)
    assert fit.gain(local["curve"], 0.3) == pytest.approx(1.5)
    assert np.polyder(local["curve"], 2)[0] == pytest.approx(np.polyder(curve, 2)[0])
    assert local["volts"] == pytest.approx([0.275, 0.3, 0.325])


@pytest.mark.parametrize("kf", [0.0, -1.0, float("nan")])
def test_local_curve_refuses_a_slope_that_is_not_positive(kf):
    with pytest.raises(fit.FitError):
        fit.local_curve(np.array([-20e9, 20e9, 0.5e9]), 0.3, kf)


def test_lock_run_scales_k_f_of_every_band_of_its_n():
    base = fit.parameters(figures(), CORNER)
    parabola = fit.gain(base["bands"][2]["curve"], 0.32)
    voltage = fit.lock_bands(base, 15)[2]
    model_parameters = fit.parameters(figures(**lock_run(kf=0.88 * parabola)), CORNER)
    assert model_parameters["kf_ratio"][15] == pytest.approx(0.88)
    local = model_parameters["bands"][2]["local"][15]
    assert fit.gain(local["curve"], voltage) == pytest.approx(0.88 * fit.gain(base["bands"][2]["curve"], voltage))
    assert model.tuning(model_parameters, 15, 2) is local
    assert model.tuning(model_parameters, 8, 31) is model_parameters["bands"][31]
    assert any("no lock run" in note and "N = 8" in note for note in model_parameters["notes"])


@pytest.mark.parametrize("ratio", [0.8, 1.1])
def test_lock_run_ratio_keeps_its_sign_of_error(ratio):
    base = fit.parameters(figures(), CORNER)
    parabola = fit.gain(base["bands"][31]["curve"], 0.31)
    found = fit.parameters(figures(**lock_run(8, 31, ratio * parabola, 0.31)), CORNER)
    assert found["kf_ratio"][8] == pytest.approx(ratio)
    assert 15 not in found["kf_ratio"]


@pytest.mark.parametrize("changes, message", [
    ({"ring_n15_kf_vctrl": None}, "incomplete"), ({"ring_n15_band": 7}, "no tuning"),
    ({"ring_n15_kf_per_v": -1.0}, "positive"), ({"ring_n15_kf_per_v": "steep"}, "not a number"),
])
def test_lock_run_figures_must_be_whole_and_sound(changes, message):
    with pytest.raises(fit.FitError, match=message):
        fit.parameters(figures(**(lock_run() | changes)), CORNER)


def test_case_currents_are_read_at_the_case_lock_point():
    model_parameters = fit.parameters(figures(**dac_figures()), CORNER)
    currents, voltage = model.case_currents(model_parameters, 15, 2)
    expected = fit.lock_voltage(model_parameters["bands"][2]["curve"], model.equilibrium(model_parameters, 15),
                                (0.0, 0.7))
    assert voltage == pytest.approx(expected)
    assert currents == pytest.approx(fit.pump_at(model_parameters["pump"], voltage)["up"])


@pytest.mark.parametrize("changes, message", [
    ({"cp_icp_up_ua": None}, "cp_icp_up_ua is missing"),
    ({"pfd_reset_ps": float("nan")}, "not finite"),
    ({"cp_iacq_ua": -2.0}, "positive"),
    ({"ring_band02_hi_ghz": None}, "band 02 lacks"),
    ({"ring_mux_delay_ps": "fast"}, "not a number"),
])
def test_parameters_refuse_missing_or_garbled_figures(changes, message):
    with pytest.raises(fit.FitError, match=message):
        fit.parameters(figures(**changes), CORNER)


def test_parameters_without_the_delay_line_sweep_have_no_trim():
    trimless = figures(refpath_dcdl_lsb_mean_ps=None, refpath_dcdl_range_lo_ps=None, refpath_dcdl_range_hi_ps=None)
    model_parameters = fit.parameters(trimless, CORNER)
    assert model_parameters["trim_lsb"] is None and model_parameters["trim_range"] is None
    with pytest.raises(model.spice.SimulationError, match="TRIM"):
        model.trim_offset("unused", model_parameters, 15, 2, 4)
    assert fit.parameters(figures(), CORNER)["trim_lsb"] == pytest.approx(1.18e-12)


def test_band_points_default_to_the_fixed_voltages():
    assert fit.parameters(figures(), CORNER)["bands"][2]["volts"] == pytest.approx(list(fit.POINTS))


@pytest.mark.parametrize("changes, message", [
    ({"ring_band02_lo_v": 0.3, "ring_band02_preset_v": 0.325}, "ring_band02_hi_v"),
    ({"ring_band02_lo_v": 0.35, "ring_band02_preset_v": 0.325, "ring_band02_hi_v": 0.3}, "rise"),
    ({"ring_band02_lo_v": 0.3, "ring_band02_preset_v": "x", "ring_band02_hi_v": 0.35}, "not a number"),
])
def test_band_voltages_must_be_whole_and_rising(changes, message):
    with pytest.raises(fit.FitError, match=message):
        fit.parameters(figures(**changes), CORNER)


def test_parameters_refuse_part_of_the_trim_figures():
    with pytest.raises(fit.FitError, match="refpath_dcdl_range_hi_ps"):
        fit.parameters(figures(refpath_dcdl_range_hi_ps=None), CORNER)


def test_read_figures_from_a_bench_log():
    text = "# ring bench\nring: lock run\nring_ks_per_v = 0.104274\n  band 00 at 0.2 V: 3 GHz\ncp_icp_up_ua = 19.5971\n"
    assert fit.read_figures(text) == {"ring_ks_per_v": 0.104274, "cp_icp_up_ua": 19.5971}


@pytest.mark.parametrize("text", ["", "# only comments\n", "cp_icp_up_ua = twenty\n"])
def test_read_figures_refuses_garbled_logs(text):
    with pytest.raises(fit.FitError):
        fit.read_figures(text)


def test_lock_bands_keep_only_bands_reaching_the_target():
    model_parameters = fit.parameters(figures(), CORNER)
    assert list(fit.lock_bands(model_parameters, 15)) == [2]
    assert list(fit.lock_bands(model_parameters, 8)) == [31]


# Filter bypass

def test_bypass_refuses_a_filter_without_the_expected_cell(tmp_path):
    garbled = tmp_path / "lpf.sp"
    garbled.write_text("* Loop filter\n.subckt lpf VDD VSS VCTRL\nR1 VCTRL 0 1k\n.ends lpf\n")
    with pytest.raises(model.spice.SimulationError, match="no lpf cell"):
        model.bypass_resistance(tmp_path, "tt_25c", path=garbled)


# Whole model

def test_model_answers_a_reference_step_with_the_right_sign(tmp_path):
    print("20 ps REF step on the model at tt_25c, band 02, N = 15")
    errors = model.step_response("tt_25c", figures(), tmp_path, log=print)
    settled = errors[-1]

    # DIV is early by the whole step in the step's cycle, then the loop corrects it upwards
    assert errors[0] - settled == pytest.approx(-20e-12, abs=0.5e-12)
    assert errors[1] - settled > 2e-12
    assert np.all(np.diff(errors[1:8]) < 0)
    assert abs(errors[-1] - errors[-2]) < 0.1e-12


# Worst case

@pytest.mark.parametrize("widths, worst", [
    ({"a": 20e6, "b": 5e6}, "a"), ({"a": 5e6, "b": 20e6}, "b"),
    ({"a": 7e6, "b": 16.5e6}, "b"), ({"a": 16.5e6, "b": 7e6}, "a"),
    ({"a": 9e6, "b": 11e6, "c": 14.5e6}, "c"), ({"a": 14.5e6, "b": 11e6, "c": 9e6}, "a"),
])
def test_worst_case_is_furthest_from_the_window(widths, worst):
    assert model.worst_case(widths) == worst


@pytest.mark.parametrize("widths", [{}, {"a": float("nan")}, {"a": None}])
def test_worst_case_refuses_missing_bandwidths(widths):
    with pytest.raises(MeasureError):
        model.worst_case(widths)


def test_parameters_note_a_miscounting_divider():
    notes = fit.parameters(figures(divider_div_count_ok=0), CORNER)["notes"]
    assert any("divider_div_count_ok" in note for note in notes)
    assert not any("divider" in note for note in fit.parameters(figures(divider_div_count_ok=1), CORNER)["notes"])


# Bands judged for the bandwidth

def ladder(presets_ghz, lock_band=None):
    """Bands with straight tuning lines of 4 GHz/V through their presets."""
    bands = {}
    for band, preset in enumerate(presets_ghz):
        points = [preset * 1e9 + 4e9 * (volts - 0.325) for volts in (0.20, 0.325, 0.45)]
        bands[band] = {"curve": fit.quadratic([0.20, 0.325, 0.45], points), "points": points}
    return {"fref": FREF, "bands": bands, "lock_band": lock_band}


def test_used_bands_are_the_kept_band_and_its_inner_neighbours():
    # N = 8 is 2.5 GHz; band 2 has its preset there, bands 1 and 3 lock 0.05 V away
    used = model.used_bands(ladder([2.9, 2.7, 2.5, 2.3, 2.1]), 8)
    assert sorted(used) == [1, 2, 3]
    assert used[2] == pytest.approx(0.325)
    assert used[1] == pytest.approx(0.275)
    assert used[3] == pytest.approx(0.375)


@pytest.mark.parametrize("presets", [[3.0, 2.5, 2.05], [2.05, 2.5, 3.0]])
def test_used_bands_leave_out_a_neighbour_near_a_window_end(presets):
    assert sorted(model.used_bands(ladder(presets), 8)) == [1]


# Inputs of the calibrated model

def whole_set(**changes):
    """Block figures with every input that the model's rows need."""
    extra = dac_figures() | {"cp_q_cycle_code00_fc": -0.008, "cp_q_cycle_code12_fc": 0.11,
                             "divider_div_count_ok": 1, "selgen_sel_div_count_ok": 1}
    return figures(**(extra | changes))


def test_a_whole_set_of_figures_is_complete():
    fit.complete(whole_set())


@pytest.mark.parametrize("dropped", ["cp_icp_code07_ua", "refpath_dcdl_lsb_mean_ps", "divider_div_count_ok",
                                     "selgen_sel_div_count_ok"])
def test_the_model_names_a_missing_input(dropped):
    with pytest.raises(fit.FitError, match=dropped):
        fit.complete(whole_set(**{dropped: None}))


def test_the_model_needs_a_net_charge_figure():
    with pytest.raises(fit.FitError, match="cp_q_cycle_codeNN_fc"):
        fit.complete(whole_set(cp_q_cycle_code00_fc=None, cp_q_cycle_code12_fc=None))


@pytest.mark.parametrize("name", ["divider_div_count_ok", "selgen_sel_div_count_ok"])
def test_a_miscounting_divider_stops_the_model(name):
    with pytest.raises(fit.FitError, match="miscounts"):
        fit.complete(whole_set(**{name: 0}))


def test_k_s_is_needed_only_for_the_supply_figures():
    import behavioural

    model_parameters = fit.parameters(figures(ring_ks_per_v=None), CORNER)
    assert model_parameters["ks"] is None
    assert fit.parameters(figures(), CORNER)["ks"] == pytest.approx(0.104)
    with pytest.raises(fit.FitError, match="ring_ks_per_v"):
        behavioural.supply(None, model_parameters, CORNER, 2, 4)
