"""Supply droop measurement tests"""

import numpy as np
import pytest

import droop
import spice
from measure import MeasureError

PS = 1e-12
T_REF = 3.2e-9
VDD = 0.7


# Logic levels

def test_level_bits_reads_each_moment():
    time_s = np.linspace(0, 4e-9, 401)
    signal = np.where((time_s > 1e-9) & (time_s < 2e-9), VDD, 0.0)
    bits = droop.level_bits(time_s, signal, [0.5e-9, 1.5e-9, 3.0e-9], VDD)
    assert bits.tolist() == [0, 1, 0]


def test_level_bits_fails_on_an_undecided_level_or_a_moment_off_the_record():
    time_s = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        droop.level_bits(time_s, np.full(11, 0.35), [0.5e-9], VDD)
    with pytest.raises(MeasureError):
        droop.level_bits(time_s, np.zeros(11), [2e-9], VDD)
    with pytest.raises(MeasureError):
        droop.level_bits(time_s, None, [0.5e-9], VDD)
    with pytest.raises(MeasureError):
        droop.level_bits(time_s, np.zeros(5), [0.5e-9], VDD)


# Lock detector's rule

def test_lol_sets_on_the_fourth_slip_in_sixteen_cycles():
    bits = np.zeros(24, dtype=int)
    bits[[2, 5, 9, 14]] = 1
    assert droop.lol_cycle(bits) == 14


def test_lol_stays_clear_with_three_slips_or_slips_spread_wider_than_the_window():
    bits = np.zeros(24, dtype=int)
    bits[[2, 5, 9]] = 1
    assert droop.lol_cycle(bits) is None
    bits[19] = 1
    assert droop.lol_cycle(bits) is None
    bits[17] = 1
    assert droop.lol_cycle(bits) == 17


def test_lol_rejects_garbled_bits():
    with pytest.raises(MeasureError):
        droop.lol_cycle([0, 2, 1])
    with pytest.raises(MeasureError):
        droop.lol_cycle([])


# Ring cycles and the supply sensitivity

def ring_edges(period, slower_from, factor, stop):
    edges, moment = [], 0.0
    while moment < stop:
        edges.append(moment)
        moment += period * (factor if moment >= slower_from else 1.0)
    return np.array(edges)


def test_ring_cycles_counts_fifteen_a_ref_cycle_and_sees_a_slower_ring():
    period = T_REF / 15
    edges = ring_edges(period, 3 * T_REF, 1.01, 8 * T_REF)
    bounds = 0.37 * period + T_REF * np.arange(7)
    cycles = droop.ring_cycles(edges, bounds)
    assert cycles[:2] == pytest.approx([15, 15], abs=1e-9)
    assert cycles[-1] == pytest.approx(15 / 1.01, rel=1e-6)


def test_ring_cycles_fails_where_the_edges_do_not_span_the_cycles():
    edges = np.arange(20) * 1e-10
    with pytest.raises(MeasureError):
        droop.ring_cycles(edges, [0.5e-10, 3e-9])
    with pytest.raises(MeasureError):
        droop.ring_cycles(edges[::-1], [0.5e-10, 1e-9])


def test_per_cycle_ks_known_answer_and_sign():
    # 1 % fewer ring cycles for a 20 mV droop is +0.5 /V; the same for a rise is -0.5 /V.
    cycles = np.array([15, 15, 15 * 0.99, 15 * 0.995])
    assert droop.per_cycle_ks(cycles, 2, -0.02) == pytest.approx([0.5, 0.25])
    assert droop.per_cycle_ks(cycles, 2, 0.02) == pytest.approx([-0.5, -0.25])


def test_per_cycle_ks_rejects_a_zero_step_and_bad_counts():
    with pytest.raises(MeasureError):
        droop.per_cycle_ks([15, 15, 14.9], 2, 0.0)
    with pytest.raises(MeasureError):
        droop.per_cycle_ks([15, 15, 14.9], 3, -0.02)
    with pytest.raises(MeasureError):
        droop.per_cycle_ks([15, 0, 14.9], 1, -0.02)


def test_largest_keeps_the_sign_in_either_order():
    assert droop.largest([-0.9, 0.4]) == -0.9
    assert droop.largest([0.4, -0.9]) == -0.9
    assert droop.largest([0.25, 1.1]) == 1.1
    assert droop.largest([1.1, 0.25]) == 1.1
    with pytest.raises(MeasureError):
        droop.largest([])


def test_droop_error_from_ks():
    # 1.1 /V over a 3.2 ns REF cycle and a 20 mV droop: DIV 70.4 ps late
    errors = droop.droop_error([1.1, 0.245], T_REF, -0.02)
    assert errors == pytest.approx([70.4 * PS, 15.68 * PS])
    assert droop.droop_error([1.1], T_REF, 0.02)[0] == pytest.approx(-70.4 * PS)


# Start from a loop bench's log

def test_settled_from_log_reads_the_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("loop: band 01010\nlock_band = 10\npump_code = 1\nsettle_error_ps = 4.44653\n"
                   "settle_vctrl_v = 0.31891\nsettle_zero_v = 0.31891\nsettle_refd_path_ps = 204.952\n"
                   "fit_n15_kf_per_v = 2.55251\n")
    band, pump, settled = droop.settled_from_log(log)
    assert (band, pump) == (10, 1)
    assert settled["settle_refd_path_ps"] == pytest.approx(204.952)
    assert settled["kf_per_v"] == pytest.approx(2.55251)


def test_settled_from_log_fails_on_a_missing_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lock_band = 10\npump_code = 1\n")
    with pytest.raises(spice.SimulationError):
        droop.settled_from_log(log)


# Model against transistors

def test_agreement_pct_sign_and_size():
    assert droop.agreement_pct(16.0, 70.0) == pytest.approx(-77.14, abs=0.01)
    assert droop.agreement_pct(70.0, 16.0) == pytest.approx(337.5)
    assert droop.agreement_pct(-60.0, -50.0) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        droop.agreement_pct(10.0, 0.0)
    with pytest.raises(MeasureError):
        droop.agreement_pct(None, 10.0)


def test_model_figure_must_be_there(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("supply_pp_ps = 8.4\nmodel_droop_first_ps = 15.9\n")
    assert droop.model_figure(log) == pytest.approx(15.9)
    log.write_text("supply_pp_ps = 8.4\n")
    with pytest.raises(spice.SimulationError):
        droop.model_figure(log)


def test_drift_corrected_takes_off_vctrl_drift():
    # 2.5 /V of K_f and VCTRL 0.4 mV low under a 20 mV droop look like 0.05 /V more K_s
    assert droop.drift_corrected([1.6, 1.65], [0.0, -0.4e-3], 2.5, -0.02) == pytest.approx([1.6, 1.6])
    assert droop.drift_corrected([1.6], [0.4e-3], 2.5, 0.02) == pytest.approx([1.55])
    with pytest.raises(MeasureError):
        droop.drift_corrected([1.6, 1.6], [0.0], 2.5, -0.02)
    with pytest.raises(MeasureError):
        droop.drift_corrected([1.6], [0.0], 2.5, 0.0)


# Replay of a recorded run

def test_pwl_shifts_to_zero_and_keeps_later_points():
    time_s = np.array([0.0, 1e-9, 2e-9, 3e-9])
    text = droop.pwl(time_s, np.array([0.0, 0.7, 0.7, 0.0]), 1e-9)
    pairs = text.split()
    assert pairs[0] == f"{0.0:.6e}" and float(pairs[1]) == pytest.approx(0.7)
    assert float(pairs[-2]) == pytest.approx(2e-9) and float(pairs[-1]) == pytest.approx(0.0)
    assert len(pairs) == 6


def test_recorded_source_reads_the_last_placed_ref_pulse(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice 5 -> alter @vref[pulse] = [ 0.000000e+00 7.000000e-01 5.100000e-09 1.5e-11 ]\n"
                   "ngspice 9 -> alter @vref[pulse] = [ 0.000000e+00 7.000000e-01 7.965248e-09 1.5e-11 ]\n")
    assert droop.recorded_source(log) == pytest.approx(7.965248e-09)
    log.write_text("ngspice 5 -> alter @vrun[pulse] = [ 0 0.7 4e-09 ]\n")
    with pytest.raises(spice.SimulationError):
        droop.recorded_source(log)
