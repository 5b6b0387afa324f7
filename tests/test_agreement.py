"""Step comparison tests"""

import numpy as np
import pytest

import agreement
from measure import MeasureError

from model import fit

PS = 1e-12
CORNER = {"name": "tt_25c", "vdd": 0.7, "params": {"rscale": 1.0, "cscale": 1.0, "fref_hz": 312.5e6}}


def decay(g, cycles=7, pre=0.0, first=4 * PS, step=-20 * PS):
    """DIV - REFD of a first-order loop from the step cycle on."""
    return np.concatenate([[pre + step], pre + first * (1 - g) ** np.arange(cycles - 1)])


def record(g=0.2, cycles=7, pre_error=-4.2 * PS, pre_vctrl=0.321, first=4 * PS, swing=2e-3):
    """A step response as both runs give it."""
    vctrl = pre_vctrl + swing * np.concatenate([[0.0], (1 - g) ** np.arange(cycles - 1)])
    return {"errors_s": decay(g, cycles, pre_error, first), "vctrl_v": vctrl,
            "pre_error_s": pre_error, "pre_vctrl_v": pre_vctrl}


# Loop gain

@pytest.mark.parametrize("g", [0.2, 0.4, 0.1, 1.5])
def test_loop_gain_of_a_known_decay(g):
    print(f"first-order decay with g = {g}")
    assert agreement.loop_gain(decay(g), 0.0) == pytest.approx(g, rel=1e-9)


def test_loop_gain_catches_a_factor_of_two():
    assert agreement.loop_gain(decay(0.2), 0.0) != pytest.approx(0.4, rel=0.1)
    assert agreement.loop_gain(decay(0.4), 0.0) != pytest.approx(0.2, rel=0.1)


def test_loop_gain_skips_the_step_cycle_and_keeps_the_pre_step_value():
    errors = decay(0.2, pre=-4.2 * PS)
    errors[0] = 17 * PS
    assert agreement.loop_gain(errors, -4.2 * PS) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("first", [4 * PS, -4 * PS])
def test_loop_gain_holds_for_either_sign_of_the_correction(first):
    assert agreement.loop_gain(decay(0.25, first=first), 0.0) == pytest.approx(0.25, rel=1e-9)


def test_loop_gain_about_the_wrong_value_is_wrong():
    # Taken about zero, a -4.2 ps offset looks like a loop that hardly corrects
    assert agreement.loop_gain(decay(0.2, pre=-4.2 * PS), 0.0) < 0.1


def test_loop_gain_is_robust_to_the_record_length():
    print("g = 0.2 with a 0.02 ps alternating ripple, 7 and 16 cycles")
    ripple = 0.02 * PS * (-1) ** np.arange(16)
    short = agreement.loop_gain(decay(0.2, 7) + ripple[:7], 0.0)
    long = agreement.loop_gain(decay(0.2, 16) + ripple, 0.0)
    assert short == pytest.approx(0.2, abs=0.01)
    assert long == pytest.approx(0.2, abs=0.01)
    assert agreement.loop_gain(decay(0.2, 4), 0.0) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("errors, pre", [
    (decay(0.2, 3), 0.0),
    (decay(0.2)[:1], 0.0),
    (np.array([-20, 0.01, 0.008, 0.006]) * PS, 0.0),
    (np.where(np.arange(7) == 3, np.nan, decay(0.2)), 0.0),
    (None, 0.0),
    (["a", "b", "c", "d"], 0.0),
    (decay(0.2), None),
    (decay(0.2), float("nan")),
    (decay(0.2).reshape(7, 1), 0.0),
])
def test_loop_gain_refuses_short_or_garbled_records(errors, pre):
    with pytest.raises(MeasureError):
        agreement.loop_gain(errors, pre)


# Step error

def test_equal_responses_agree_whatever_their_offsets():
    transistor = record()
    model = record(pre_error=1.5 * PS, pre_vctrl=0.318)
    found = agreement.step_error(transistor, model)
    assert found["step_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_half_the_response_is_fifty_per_cent():
    print("model with half the transistors' response")
    found = agreement.step_error(record(), record(first=2 * PS, swing=1e-3))
    assert found["vctrl_err_pct"] == pytest.approx(50.0)
    assert found["div_err_pct"] == pytest.approx(50.0)
    assert found["step_err_pct"] == pytest.approx(50.0)


def test_the_transistors_peak_normalises_the_difference():
    found = agreement.step_error(record(first=2 * PS, swing=1e-3), record())
    assert found["div_err_pct"] == pytest.approx(100.0)
    assert found["vctrl_err_pct"] == pytest.approx(100.0)


def test_a_swapped_sign_is_caught():
    found = agreement.step_error(record(), record(first=-4 * PS, swing=-2e-3))
    assert found["div_err_pct"] == pytest.approx(200.0)
    assert found["vctrl_err_pct"] == pytest.approx(200.0)


def test_the_step_cycle_of_div_is_not_compared():
    model = record()
    model["errors_s"] = model["errors_s"].copy()
    model["errors_s"][0] += 15 * PS
    assert agreement.step_error(record(), model)["div_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slow, larger", [("vctrl", "vctrl_err_pct"), ("div", "div_err_pct")])
@pytest.mark.parametrize("order", ["transistor first", "model first"])
def test_the_larger_comparison_is_kept(slow, larger, order):
    print(f"{larger} is the larger, {order}")
    transistor = record()
    model = record(g=0.3)
    if slow == "vctrl":
        model["errors_s"] = decay(0.22, pre=model["pre_error_s"])
    else:
        model["vctrl_v"] = model["pre_vctrl_v"] + 2e-3 * np.concatenate([[0.0], 0.78 ** np.arange(6)])
    pair = (transistor, model) if order == "transistor first" else (model, transistor)
    found = agreement.step_error(*pair)
    other = "div_err_pct" if larger == "vctrl_err_pct" else "vctrl_err_pct"
    assert found[larger] > found[other] > 0
    assert found["step_err_pct"] == found[larger]


def test_records_of_unequal_length_compare_over_the_shorter():
    transistor = record(cycles=7)
    model = record(cycles=16)
    model["errors_s"][7:] += 3 * PS
    model["vctrl_v"][7:] += 1e-3
    assert agreement.step_error(transistor, model)["step_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert agreement.step_error(model, transistor)["step_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("key", agreement.RESPONSE_KEYS)
@pytest.mark.parametrize("damage", ["missing", "nan", "none"])
def test_a_missing_or_garbled_key_fails(key, damage):
    broken = record()
    if damage == "missing":
        del broken[key]
    elif damage == "nan":
        broken[key] = broken[key] * np.nan
    else:
        broken[key] = None
    with pytest.raises(MeasureError):
        agreement.step_error(broken, record())
    with pytest.raises(MeasureError):
        agreement.step_error(record(), broken)


def test_a_flat_transistor_response_fails():
    flat = record(first=0.0, swing=0.0)
    with pytest.raises(MeasureError, match="peak"):
        agreement.step_error(flat, record())


@pytest.mark.parametrize("given", [None, [1, 2, 3], "errors"])
def test_a_response_that_is_not_a_record_fails(given):
    with pytest.raises(MeasureError):
        agreement.step_error(given, record())


# Block figures

def test_band_figures_carry_the_fit_names():
    found = agreement.band_figures(10, [4.5e9, 4.7e9, 4.85e9])
    assert found == {"ring_band10_lo_ghz": pytest.approx(4.5), "ring_band10_preset_ghz": pytest.approx(4.7),
                     "ring_band10_hi_ghz": pytest.approx(4.85), "ring_band10_lo_v": pytest.approx(0.300),
                     "ring_band10_preset_v": pytest.approx(0.325), "ring_band10_hi_v": pytest.approx(0.350)}


def test_the_fit_tunes_the_band_through_the_given_voltages():
    print("a parabola through 4.5, 4.7 and 4.85 GHz at 0.300, 0.325 and 0.350 V")
    values = figures() | agreement.band_figures(10, [4.5e9, 4.7e9, 4.85e9])
    model_parameters = fit.parameters(values, CORNER)
    curve = model_parameters["bands"][10]["curve"]
    assert model_parameters["bands"][10]["volts"] == pytest.approx([0.300, 0.325, 0.350])
    assert np.polyval(curve, 0.325) == pytest.approx(4.7e9)
    assert np.polyval(np.polyder(curve), 0.325) == pytest.approx((4.85e9 - 4.5e9) / 0.05)


@pytest.mark.parametrize("frequencies", [[4.5e9, 4.7e9], [4.5e9, float("nan"), 4.85e9], None])
def test_band_figures_refuse_a_short_or_garbled_tuning(frequencies):
    with pytest.raises(MeasureError):
        agreement.band_figures(10, frequencies)


def pump_grids():
    """Probe currents in uA as the pump bench reads them: up and acquisition up flow out of VCTRL."""
    points = np.round(np.arange(0.2, 0.4501, 0.025), 3)
    table = 5.0 * 1.2 ** np.arange(16)
    spread = 1 + 0.4 * (points - 0.325)
    grids = {"up": -1.02 * np.outer(table, spread), "down": 0.98 * np.outer(table, spread),
             "acq_up": -0.1 * np.outer(table, spread), "acq_down": 0.1 * np.outer(table, spread)}
    return points, grids, table


@pytest.mark.parametrize("code", [3, 7])
def test_pump_figures_read_the_code_at_the_window_centre(code):
    points, grids, table = pump_grids()
    found = agreement.pump_figures(points, grids, code)
    assert found["cp_icp_up_ua"] == pytest.approx(1.02 * table[code])
    assert found["cp_icp_dn_ua"] == pytest.approx(0.98 * table[code])
    assert found["cp_iacq_ua"] == pytest.approx(0.1 * table[code])
    assert found["cp_icp_code15_ua"] == pytest.approx(table[15])


def test_the_fit_puts_the_measured_currents_at_the_pump_code():
    points, grids, table = pump_grids()
    pump = fit.pump_table(agreement.pump_figures(points, grids, 3))
    assert pump["up"][3] == pytest.approx(1.02 * table[3] * 1e-6)
    assert pump["down"][3] == pytest.approx(0.98 * table[3] * 1e-6)
    assert pump["acquire"][3] == pytest.approx(0.1 * table[3] * 1e-6)


@pytest.mark.parametrize("code", [-1, 16])
def test_pump_figures_refuse_a_code_outside_the_dac(code):
    points, grids, _ = pump_grids()
    with pytest.raises(MeasureError):
        agreement.pump_figures(points, grids, code)


def test_given_pump_grids_give_the_currents_without_a_run():
    points, grids, table = pump_grids()
    found = agreement.pump_currents("tt_25c", 7, log=lambda text: None, grid=(points, grids))
    assert found["cp_icp_up_ua"] == pytest.approx(1.02 * table[7])
    assert found["cp_icp_dn_ua"] == pytest.approx(0.98 * table[7])


def test_the_table_from_the_grids_averages_up_and_down():
    import cp
    points, grids, table = pump_grids()
    assert cp.table_from(points, grids) == pytest.approx(table.tolist())


# Select run reuse

SELECT = {"tff": 29.2, "gate": 4.8, "count_ok": True, "frequency": 4.6875e9, "code": 7}


def test_a_given_select_run_gives_the_delays():
    found = agreement.select_delays("tt_25c", log=lambda text: None, found=SELECT)
    assert found == {"selgen_div_tff_ps": 29.2, "selgen_sel_gate_ps": 4.8, "selgen_sel_div_count_ok": 1.0}


def test_a_given_select_run_without_a_delay_fails():
    with pytest.raises(MeasureError):
        agreement.select_delays("tt_25c", log=lambda text: None,
                                found={key: value for key, value in SELECT.items() if key != "tff"})


@pytest.mark.parametrize("changed, same", [({}, True), ({"frequency": 2.5e9}, False), ({"code": 0}, False),
                                           ({"frequency": "fast"}, False), ({"code": None}, False)])
def test_only_the_n15_run_is_taken_again(changed, same):
    assert agreement.same_select_run(SELECT | changed) is same
    assert agreement.same_select_run({key: value for key, value in SELECT.items() if key != "code"}) is False


# Model run

def figures():
    """Block figures of band 10 at tt_25c, PDAC 3, as model_figures gives them."""
    values = {
        "ring_ks_per_v": 0.25, "ring_kf_per_v": 2.3, "ring_mux_delay_ps": 18.4, "ring_lock_ghz": 4.6875,
        "ring_lock_band": 10, "pfd_reset_ps": 27.3, "selgen_div_tff_ps": 29.2, "selgen_sel_gate_ps": 4.8,
        "refpath_refd_minus_refp_mid_ps": 13.2, "refpath_clkbuf_delay_rise_ps": 41.2,
        "refpath_dcdl_lsb_mean_ps": 1.18, "refpath_dcdl_range_lo_ps": -38.1, "refpath_dcdl_range_hi_ps": 36.6,
    }
    values |= agreement.band_figures(10, [4.43e9, 4.735e9, 4.98e9])
    points, grids, _ = pump_grids()
    values |= agreement.pump_figures(points, grids, 3)
    return values


def test_model_step_answers_the_reference_step(tmp_path):
    print("20 ps REF step on the model at tt_25c, band 10, PDAC 3")
    found = agreement.model_step("tt_25c", figures(), 10, 3, log=print, folder=tmp_path)
    errors = found["errors_s"] - found["pre_error_s"]
    assert errors.size >= 7 and found["vctrl_v"].size == errors.size

    # DIV is early by the whole step in the step's cycle, then the loop pulls it back
    assert errors[0] == pytest.approx(-20 * PS, abs=0.5 * PS)
    assert errors[1] > 1 * PS
    assert 0.05 < found["g"] < 0.6
    assert agreement.step_error(found, found)["step_err_pct"] == 0.0


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_the_model_mux_follows_the_ring_lead(tmp_path, slope):
    print(f"injected edge {slope * 1e3:+.0f} fs a ps of the ring's lead, against one that follows REF")
    plain = agreement.model_step("tt_25c", figures(), 10, 3, log=print, folder=tmp_path / "plain")
    moved = agreement.model_step("tt_25c", figures() | {"core_mux_slope": slope}, 10, 3, log=print,
                                 folder=tmp_path / "moved")
    first = [(found["errors_s"][1] - found["pre_error_s"]) for found in (plain, moved)]

    # The ring leads REF by the 20 ps step, so the injected edge lands slope x 20 ps later
    assert first[1] - first[0] == pytest.approx(slope * 20 * PS, rel=0.3)


def test_model_step_refuses_a_band_without_tuning(tmp_path):
    with pytest.raises(agreement.spice.SimulationError, match="band 11"):
        agreement.model_step("tt_25c", figures(), 11, 3, log=print, folder=tmp_path)


# Reference path at mid TRIM

def path_vectors(refd_ps, refp_ps, cycles=3, period=1e-9, vdd=0.7, step=1e-12):
    """Square REFIN and its REFD and REFP copies, delayed by the given amounts (ps)."""
    time_points = np.arange(0, (cycles + 2.5) * period, step)

    def square(delay):
        phase = ((time_points - delay - period) % period) / period
        return np.where(phase < 0.5, vdd, 0.0)

    return {"time": time_points, "v(refin)": square(0.0), "v(refd)": square(refd_ps * PS),
            "v(refp)": square(refp_ps * PS)}


@pytest.mark.parametrize("refd, refp", [(45.0, 13.0), (13.0, 45.0)])
def test_code_path_is_refd_less_refp(refd, refp):
    print(f"REFD {refd} ps and REFP {refp} ps after REFIN")
    found = agreement.code_path(path_vectors(refd, refp), 0.7)
    assert found == pytest.approx(refd - refp, abs=1.0)


def test_code_path_gives_refd_after_the_input_as_well():
    difference, after_input = agreement.code_path(path_vectors(45.0, 13.0), 0.7, after_input=True)
    assert difference == pytest.approx(32.0, abs=1.0)
    assert after_input == pytest.approx(45.0, abs=1.0)


def test_code_path_needs_every_measured_cycle():
    with pytest.raises(MeasureError, match="reference edges"):
        agreement.code_path(path_vectors(45.0, 13.0, cycles=1), 0.7)


def test_code_path_refuses_a_missing_or_stuck_output():
    vectors = path_vectors(45.0, 13.0)
    del vectors["v(refd)"]
    with pytest.raises(MeasureError):
        agreement.code_path(vectors, 0.7)
    vectors = path_vectors(45.0, 13.0)
    vectors["v(refd)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        agreement.code_path(vectors, 0.7)


# Injection on the core

PERIOD = 3.2e-9


def core_record(first, volt, slope, kf, offset=2 * PS):
    """DIV - REFD of the injection cycle and the next, pump off, with VCTRL held at volt."""
    second = offset - slope * first - PERIOD * kf * (volt - 0.34)
    return {"errors": np.array([first, second]), "vctrl": np.array([volt, volt])}


def core_records(slope, kf, base=1.5 * PS, late=-18.5 * PS, raised=0.343):
    return (core_record(base, 0.34, slope, kf), core_record(late, 0.34, slope, kf),
            core_record(base + 0.4 * PS, raised, slope, kf))


@pytest.mark.parametrize("slope, kf", [(0.0155, 1.06), (-0.015, 3.73), (0.0, 2.2)])
def test_core_injection_gives_a_known_slope_and_kf(slope, kf):
    print(f"injected edge {slope * 1e3:+.1f} fs/ps, K_f {kf} /V")
    found = agreement.core_injection(*core_records(slope, kf), PERIOD)
    assert found["core_mux_slope"] == pytest.approx(slope, abs=1e-6)
    assert found["core_kf_per_v"] == pytest.approx(kf, rel=1e-6)


def test_core_injection_keeps_the_sign_of_the_slope():
    early = agreement.core_injection(*core_records(0.015, 1.0), PERIOD)["core_mux_slope"]
    late = agreement.core_injection(*core_records(-0.015, 1.0), PERIOD)["core_mux_slope"]
    assert early > 0 > late


def test_core_injection_takes_either_order_of_the_injections():
    print("the late run meets the ring 20 ps after the base run, and then 20 ps before it")
    ahead = agreement.core_injection(*core_records(0.012, 1.1, late=-18.5 * PS), PERIOD)
    behind = agreement.core_injection(*core_records(0.012, 1.1, late=21.5 * PS), PERIOD)
    assert ahead["core_mux_slope"] == pytest.approx(behind["core_mux_slope"], abs=1e-6)
    assert ahead["core_kf_per_v"] == pytest.approx(behind["core_kf_per_v"], rel=1e-6)


def test_core_injection_takes_the_slope_off_kf():
    base, late, raised = core_records(0.02, 1.0)
    raised["errors"][0] += 10 * PS
    raised["errors"][1] -= 0.02 * 10 * PS
    assert agreement.core_injection(base, late, raised, PERIOD)["core_kf_per_v"] == pytest.approx(1.0, rel=1e-6)


def test_core_injection_catches_a_factor_of_two_in_kf():
    base, late, raised = core_records(0.0, 1.0)
    found = agreement.core_injection(base, late, raised, 2 * PERIOD)["core_kf_per_v"]
    assert found == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "close", "same_volts", "slower", "record"])
def test_core_injection_refuses_a_missing_or_garbled_run(damage):
    base, late, raised = core_records(0.015, 1.0)
    if damage == "missing":
        del late["errors"]
    elif damage == "nan":
        raised["vctrl"][0] = np.nan
    elif damage == "short":
        base["errors"] = base["errors"][:1]
    elif damage == "close":
        late["errors"][0] = base["errors"][0] + 1 * PS
    elif damage == "same_volts":
        raised["vctrl"] = base["vctrl"].copy()
    elif damage == "slower":
        raised["errors"][1] += 40 * PS
    else:
        late = [1.0, 2.0]
    with pytest.raises(MeasureError):
        agreement.core_injection(base, late, raised, PERIOD)


def test_core_injection_refuses_a_bad_period():
    with pytest.raises(MeasureError):
        agreement.core_injection(*core_records(0.015, 1.0), 0.0)


# VCTRL samples

def test_vctrl_is_sampled_a_quarter_period_before_each_refd_edge():
    print("VCTRL ramp of 1 V/ns read before REFD edges at 1.0, 4.2 and 7.4 ns")
    time_points = np.linspace(0, 8e-9, 8001)
    period = 3.2e-9
    edges = np.array([1.0e-9, 4.2e-9, 7.4e-9])
    found = agreement.vctrl_samples(time_points, time_points * 1e9, edges, period)
    assert found == pytest.approx((edges - period / 4) * 1e9)


def test_vctrl_samples_miss_the_pump_pulse_at_the_edge():
    time_points = np.linspace(0, 8e-9, 8001)
    vctrl = 0.32 - 3e-3 * ((time_points > 4.18e-9) & (time_points < 4.25e-9))
    found = agreement.vctrl_samples(time_points, vctrl, [1.0e-9, 4.2e-9], 3.2e-9)
    assert found == pytest.approx([0.32, 0.32])


@pytest.mark.parametrize("edges, period", [
    ([0.5e-9, 4.2e-9], 3.2e-9),
    ([1.0e-9, 8.5e-9], 3.2e-9),
    ([4.2e-9, 1.0e-9], 3.2e-9),
    ([1.0e-9, float("nan")], 3.2e-9),
    ([1.0e-9, 4.2e-9], 0.0),
    ([], 3.2e-9),
])
def test_vctrl_samples_refuse_edges_outside_the_record_or_garbled(edges, period):
    time_points = np.linspace(0, 8e-9, 8001)
    with pytest.raises(MeasureError):
        agreement.vctrl_samples(time_points, np.full(time_points.size, 0.32), edges, period)


def test_vctrl_samples_refuse_a_short_waveform():
    with pytest.raises(MeasureError):
        agreement.vctrl_samples(np.linspace(0, 8e-9, 10), np.full(9, 0.32), [4.2e-9], 3.2e-9)


def test_a_model_still_settling_before_the_step_fails(tmp_path):
    print("pump mismatch of 4 % leaves the model settling after 4 cycles")
    _, model, folder = agreement.behavioural.prepare("tt_25c", figures(), tmp_path, log=print)
    with pytest.raises(agreement.spice.SimulationError, match="still moves"):
        agreement.behavioural.reference_step(folder, model, 15, 10, 3, 20 * PS, settle=4)
