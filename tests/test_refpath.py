"""Reference path and clock buffer figure tests"""

import numpy as np
import pytest

import measure
import refpath
from spice import SimulationError
from test_blocks import logic_wave

PS = 1e-12
TREF = 1e-9
VDD = 0.7


def line_delays(first=150 * PS, step=1.2 * PS, changes=None):
    steps = np.full(refpath.CODES - 1, step)
    for code, value in (changes or {}).items():
        steps[code] = value
    return first + np.concatenate([[0.0], np.cumsum(steps)])


def sweep_record(delays, refp_delay=140 * PS, rise_skew=0.5 * PS, fall_skew=0.8 * PS):
    """REFIN at 1 GHz from 2 ns, REFD late by each code's delay, REFN the complement of REFP."""
    time = np.arange(0.0, 2 * TREF + (refpath.CODES + 0.5) * TREF, 1 * PS)
    rises = 2 * TREF + TREF * np.arange(refpath.CODES)
    falls = rises + TREF / 2
    refp_rises, refp_falls = rises + refp_delay, falls + refp_delay
    return {"time": time,
            "v(refin)": logic_wave(time, rises, falls, VDD, 15 * PS),
            "v(refd)": logic_wave(time, rises + delays, falls + 160 * PS, VDD, 15 * PS),
            "v(refp)": logic_wave(time, refp_rises, refp_falls, VDD, 15 * PS),
            "v(refn)": logic_wave(time, refp_falls - fall_skew, refp_rises + rise_skew, VDD,
                                  15 * PS)}


# Delay line figures

def test_line_figures_of_an_even_line():
    figures = refpath.line_figures(line_delays())
    assert figures["dcdl_lsb_min_ps"] == pytest.approx(1.2)
    assert figures["dcdl_lsb_max_ps"] == pytest.approx(1.2)
    assert figures["dcdl_lsb_mean_ps"] == pytest.approx(1.2)
    assert figures["dcdl_range_lo_ps"] == pytest.approx(-32 * 1.2)
    assert figures["dcdl_range_hi_ps"] == pytest.approx(31 * 1.2)
    assert figures["monotonic"] == 1.0


@pytest.mark.parametrize("changes", [{10: 1.0 * PS, 40: 1.4 * PS}, {10: 1.4 * PS, 40: 1.0 * PS}])
def test_line_figures_pick_the_least_and_largest_step(changes):
    figures = refpath.line_figures(line_delays(changes=changes))
    assert figures["dcdl_lsb_min_ps"] == pytest.approx(1.0)
    assert figures["dcdl_lsb_max_ps"] == pytest.approx(1.4)
    assert figures["monotonic"] == 1.0


@pytest.mark.parametrize("code", [0, 62])
def test_line_figures_catch_a_step_back(code):
    figures = refpath.line_figures(line_delays(changes={code: -0.1 * PS}))
    assert figures["monotonic"] == 0.0
    assert figures["dcdl_lsb_min_ps"] == pytest.approx(-0.1)


@pytest.mark.parametrize("delays", [line_delays()[:63], np.append(line_delays()[:63], np.nan),
                                    []])
def test_line_figures_refuse_missing_codes(delays):
    with pytest.raises(SimulationError, match="missing codes"):
        refpath.line_figures(delays)


# REFP/REFN skew

@pytest.mark.parametrize("rise, fall", [(0.5 * PS, -0.8 * PS), (-0.8 * PS, 0.5 * PS)])
def test_skew_takes_the_worse_edge(rise, fall):
    refp_rises = np.array([100.0, 1100.0]) * PS
    refp_falls = refp_rises + 500 * PS
    worst = refpath.skew(refp_rises, refp_rises + rise, refp_falls, refp_falls + fall)
    assert worst == pytest.approx(0.8 * PS, rel=1e-9)


def test_skew_ignores_unmatched_reference_edges():
    refp_rises = np.array([100.0, np.nan, 2100.0]) * PS
    refn_falls = np.array([100.3, 2100.2]) * PS
    refp_falls = np.array([600.0]) * PS
    assert refpath.skew(refp_rises, refn_falls, refp_falls, refp_falls) == pytest.approx(0.3 * PS)


def test_skew_refuses_edges_that_do_not_pair():
    with pytest.raises(SimulationError, match="do not pair"):
        refpath.skew(np.array([100.0]) * PS, np.array([150.0]) * PS, np.array([600.0]) * PS,
                     np.array([600.0]) * PS)


def test_skew_refuses_missing_edges():
    with pytest.raises(SimulationError, match="no REFP edges"):
        refpath.skew(np.array([np.nan]), np.array([1.0]), np.array([1.0]), np.array([1.0]))


# Code sweep record

@pytest.mark.parametrize("rise_skew, fall_skew, worst", [(0.5 * PS, 0.8 * PS, 0.8),
                                                         (1.1 * PS, -0.2 * PS, 1.1)])
def test_sweep_figures_of_a_known_record(rise_skew, fall_skew, worst):
    delays = line_delays(changes={5: 1.0 * PS})
    figures = refpath.sweep_figures(sweep_record(delays, rise_skew=rise_skew,
                                                 fall_skew=fall_skew), VDD)
    assert figures["dcdl_lsb_min_ps"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dcdl_lsb_max_ps"] == pytest.approx(1.2, abs=1e-6)
    assert figures["refd_delay_mid_ps"] == pytest.approx(delays[32] / PS, abs=1e-6)
    assert figures["refp_delay_ps"] == pytest.approx(140, abs=1e-6)
    assert figures["refd_minus_refp_mid_ps"] == pytest.approx(delays[32] / PS - 140, abs=1e-6)
    assert figures["refp_skew_ps"] == pytest.approx(worst, abs=1e-6)


def test_sweep_figures_refuse_a_short_sweep():
    record = sweep_record(line_delays())
    keep = record["time"] < 40 * TREF
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(SimulationError, match="reference edges"):
        refpath.sweep_figures(record, VDD)


def test_sweep_figures_refuse_a_missing_net():
    record = sweep_record(line_delays())
    del record["v(refn)"]
    with pytest.raises(measure.MeasureError, match="refn"):
        refpath.sweep_figures(record, VDD)


# Clock buffer

CLOCK = {"rise_time": 15.4e-12, "fall_time": 14.4e-12, "delay_rise": 41.2e-12,
         "delay_fall": 43.5e-12, "high_time": 110.5e-12, "out_rise_time": 9e-12,
         "clkout_low": 0.001, "clkout_high": 0.694, "dut_current": -15.3e-6,
         "root_current": -167e-6}


def test_clock_figures_scale_and_sign():
    figures = refpath.clock_figures(CLOCK, VDD)
    assert figures["clkbuf_rise_ps"] == pytest.approx(15.4)
    assert figures["clkbuf_fall_ps"] == pytest.approx(14.4)
    assert figures["clkbuf_delay_rise_ps"] == pytest.approx(41.2)
    assert figures["clkbuf_delay_fall_ps"] == pytest.approx(43.5)
    assert figures["clkbuf_duty_pct"] == pytest.approx(100 * 110.5e-12 * 4.6875e9)
    assert figures["clkbuf_inner_rise_ps"] == pytest.approx(9.0)
    assert figures["clkbuf_swing_pct"] == pytest.approx(99.0)
    assert figures["clkbuf_power_uw"] == pytest.approx(10.71)
    assert figures["clkbuf_root_power_uw"] == pytest.approx(116.9)


def test_clock_figures_refuse_a_missing_measure():
    values = dict(CLOCK)
    del values["root_current"]
    with pytest.raises(measure.MeasureError, match="root_current"):
        refpath.clock_figures(values, VDD)


# Path difference at mid TRIM

@pytest.mark.parametrize("div_path, refd_path, expected", [(31.0, 25.0, 6.0), (25.0, 31.0, -6.0)])
def test_path_difference_is_positive_when_div_is_slower(div_path, refd_path, expected):
    assert refpath.path_difference(div_path, refd_path) == pytest.approx(expected)


@pytest.mark.parametrize("div_path, refd_path", [(float("nan"), 30.0), (30.0, None),
                                                 (-5.0, 30.0), (30.0, 0.0)])
def test_path_difference_refuses_a_bad_delay(div_path, refd_path):
    with pytest.raises(measure.MeasureError):
        refpath.path_difference(div_path, refd_path)


# Delay line ends

def ends_record(delays, refp_delay=140 * PS, drop_refd=None):
    """REFIN at 1 GHz from 2 ns for three codes, REFD late by each code's delay."""
    time = np.arange(0.0, 5.5 * TREF, 1 * PS)
    rises = 2 * TREF + TREF * np.arange(3)
    falls = rises + TREF / 2
    refd_rises, refd_falls = rises + np.asarray(delays), falls + 160 * PS
    if drop_refd is not None:
        refd_rises[drop_refd] += 0.7 * TREF
        refd_falls[drop_refd] += 0.7 * TREF
    return {"time": time,
            "v(refin)": logic_wave(time, rises, falls, VDD, 15 * PS),
            "v(refd)": logic_wave(time, refd_rises, refd_falls, VDD, 15 * PS),
            "v(refp)": logic_wave(time, rises + refp_delay, falls + refp_delay, VDD, 15 * PS)}


def test_end_figures_match_the_sweep_of_an_even_line():
    delays = line_delays()
    ends = refpath.end_figures(ends_record(delays[list(refpath.END_CODES)]), VDD)
    swept = refpath.line_figures(delays)
    for name in ("dcdl_lsb_mean_ps", "dcdl_range_lo_ps", "dcdl_range_hi_ps"):
        assert ends[name] == pytest.approx(swept[name], abs=0.01)
    assert ends["dcdl_range_lo_ps"] == pytest.approx(-38.4, abs=0.01)
    assert ends["refd_delay_mid_ps"] == pytest.approx(150 + 32 * 1.2, abs=0.01)
    assert ends["refd_minus_refp_mid_ps"] == pytest.approx(150 + 32 * 1.2 - 140, abs=0.01)


def test_end_figures_keep_the_sign_of_each_end():
    # A line that gets faster with the code gives a negative step and swapped ends
    delays = line_delays(first=230 * PS, step=-1.2 * PS)
    ends = refpath.end_figures(ends_record(delays[list(refpath.END_CODES)]), VDD)
    assert ends["dcdl_lsb_mean_ps"] == pytest.approx(-1.2, abs=0.01)
    assert ends["dcdl_range_lo_ps"] == pytest.approx(38.4, abs=0.01)
    assert ends["dcdl_range_hi_ps"] == pytest.approx(-37.2, abs=0.01)


def test_end_figures_refuse_a_missing_refd_edge_or_net():
    delays = line_delays()[list(refpath.END_CODES)]
    with pytest.raises(measure.MeasureError, match="misses"):
        refpath.end_figures(ends_record(delays, drop_refd=1), VDD)
    record = ends_record(delays)
    del record["v(refp)"]
    with pytest.raises(measure.MeasureError):
        refpath.end_figures(record, VDD)


def test_end_figures_refuse_a_short_run():
    record = ends_record(line_delays()[list(refpath.END_CODES)])
    short = record["time"] < 3.4 * TREF
    with pytest.raises(measure.MeasureError, match="reference edges"):
        refpath.end_figures({name: values[short] for name, values in record.items()}, VDD)


def test_end_bits_set_each_code():
    bits = refpath.end_bits((0, 32, 63))
    assert [bits[f"b{bit}a"] for bit in range(6)] == [0] * 6
    assert [bits[f"b{bit}b"] for bit in range(6)] == [0, 0, 0, 0, 0, 1]
    assert [bits[f"b{bit}c"] for bit in range(6)] == [1] * 6
    assert refpath.end_bits((1, 2, 4))["b0a"] == 1 and refpath.end_bits((1, 2, 4))["b2c"] == 1


@pytest.mark.parametrize("codes", [(0, 32), (0, 32, 64), (0, 32, -1), (0, 32.0, 63)])
def test_end_bits_refuse_bad_codes(codes):
    with pytest.raises(SimulationError):
        refpath.end_bits(codes)
