"""Prescaler bench tests"""

import numpy as np
import pytest

import prescale
from measure import MeasureError
from spice import SimulationError

PS = 1e-12
NS = 1e-9
VDD = 0.7
TREF = 3.2 * NS
LEAD = 0.8 * NS
GAP = 1.6 * NS


# Synthetic counter runs

def step_wave(time_s, moments, levels, first=0.0):
    """A waveform holding each level from its moment on."""
    wave = np.full(time_s.size, first)
    for moment, level in zip(moments, levels):
        wave[time_s >= moment] = level
    return wave


def counter_record(frequency, latency=0.3 * NS, lost=None, gates=2, start=13):
    """A clock at frequency and an ideal 4-bit counter, never cleared, of its edges in each gate.

    The counter starts from the word start and counts the clock edges that fall inside each gate
    delayed by latency. With lost set, that many counts go missing in the second gate.
    """
    time_s = np.arange(0.0, LEAD + gates * (TREF + GAP), 1 * PS)
    clock = VDD * ((time_s * frequency + 0.37) % 1.0 < 0.5)
    rises = (np.arange(np.ceil(frequency * time_s[-1])) + 0.63) / frequency

    moments, values, enable = [0.0], [start], np.zeros(time_s.size)
    value = start
    for index in range(gates):
        opened = LEAD + index * (TREF + GAP)
        closed = opened + TREF
        enable[(time_s >= opened) & (time_s < closed)] = VDD
        counted = rises[(rises > opened + latency) & (rises <= closed + latency)]
        if lost and index == 1:
            counted = counted[lost:]
        for edge in counted:
            value += 1
            moments.append(edge + 20 * PS)
            values.append(value % 16)

    vectors = {"time": time_s, "v(ck)": clock, "v(cnt_en)": enable}
    for bit in range(4):
        vectors[f"v(q{bit})"] = step_wave(time_s, moments, [VDD * ((value >> bit) & 1) for value in values])
    vectors["v(carry)"] = step_wave(time_s, moments, [VDD * (1 - ((value >> 3) & 1)) for value in values])
    return vectors


# Readout

def test_logic_word_reads_lsb_first():
    time_s = np.arange(0.0, 1 * NS, 1 * PS)
    bits = [np.full(time_s.size, VDD * value) for value in (0, 1, 0, 1)]
    assert prescale.logic_word(time_s, bits, 0.5 * NS, VDD) == 10
    assert prescale.logic_word(time_s, bits[::-1], 0.5 * NS, VDD) == 5


def test_logic_word_follows_the_moment():
    time_s = np.arange(0.0, 1 * NS, 1 * PS)
    bits = [step_wave(time_s, [0.4 * NS], [VDD]), np.zeros(time_s.size)]
    assert prescale.logic_word(time_s, bits, 0.3 * NS, VDD) == 0
    assert prescale.logic_word(time_s, bits, 0.6 * NS, VDD) == 1


@pytest.mark.parametrize("level, at", [(0.5 * VDD, 0.5 * NS), (VDD, 1.5 * NS), (np.nan, 0.5 * NS)])
def test_logic_word_refuses_a_bad_reading(level, at):
    time_s = np.arange(0.0, 1 * NS, 1 * PS)
    bits = [np.full(time_s.size, VDD), np.full(time_s.size, level)]
    with pytest.raises(MeasureError):
        prescale.logic_word(time_s, bits, at, VDD)


def test_logic_word_refuses_a_short_bit_or_none():
    time_s = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        prescale.logic_word(time_s, [np.zeros(10)], 0.5 * NS, VDD)
    with pytest.raises(MeasureError):
        prescale.logic_word(time_s, [], 0.5 * NS, VDD)


def test_edges_between_excludes_the_start_and_keeps_the_stop():
    assert prescale.edges_between([1.0, 2.0, 3.0, 4.0], 1.0, 3.0) == 2
    with pytest.raises(MeasureError):
        prescale.edges_between([1.0], 2.0, 2.0)


def test_prescaler_count_adds_sixteen_a_carry():
    assert prescale.prescaler_count([0.5, 1.5, 2.5, 3.5, 9.0], 1.0, 4.0, 2, 7) == 3 * 16 + 5


def test_prescaler_count_takes_the_difference_across_a_wrap():
    assert prescale.prescaler_count([2.0], 1.0, 4.0, 14, 1) == 3
    assert prescale.prescaler_count([2.0], 1.0, 4.0, 1, 14) == 29
    assert prescale.prescaler_count([], 1.0, 4.0, 1, 14) == 13


@pytest.mark.parametrize("word", [16, -1, 2.0, True, None])
def test_prescaler_count_refuses_a_bad_word(word):
    with pytest.raises(MeasureError):
        prescale.prescaler_count([], 0.0, 1.0, word, 3)
    with pytest.raises(MeasureError):
        prescale.prescaler_count([], 0.0, 1.0, 3, word)


def test_ring_count_is_frequency_times_gate():
    edges = np.arange(200) / 5e9 + 7 * PS
    expected, inside, frequency = prescale.ring_count(edges, 1 * NS, 11 * NS)
    assert expected == pytest.approx(50.0, abs=1e-9)
    assert inside == 50
    assert frequency == pytest.approx(5e9)


def test_ring_count_needs_edges():
    with pytest.raises(MeasureError):
        prescale.ring_count([1 * NS, 2 * NS], 0.0, 3 * NS)


@pytest.mark.parametrize("count, expected, error", [(76, 75.85, 0), (75, 75.85, -1), (77, 75.4, 2),
                                                    (70, 75.2, -5)])
def test_count_error_against_the_nearest_whole_count(count, expected, error):
    assert prescale.count_error(count, expected) == error


@pytest.mark.parametrize("values", [[0.0, -2.0, 1.0], [1.0, -2.0, 0.0], [-2.0, 1.0, 0.0]])
def test_worst_keeps_the_sign_in_any_order(values):
    assert prescale.worst(values) == -2.0


@pytest.mark.parametrize("values", [[], None, [1.0, np.nan]])
def test_worst_refuses_missing_values(values):
    with pytest.raises(MeasureError):
        prescale.worst(values)


# Gates

def test_gate_edges_pair_each_gate():
    vectors = counter_record(5e9)
    rises, falls = prescale.gate_edges(vectors["time"], vectors["v(cnt_en)"], VDD, 2)
    assert rises == pytest.approx([LEAD, LEAD + TREF + GAP], abs=1 * PS)
    assert falls == pytest.approx([LEAD + TREF, LEAD + 2 * TREF + GAP], abs=1 * PS)


def test_gate_edges_refuse_a_missing_gate():
    vectors = counter_record(5e9, gates=1)
    with pytest.raises(MeasureError, match="2 gates"):
        prescale.gate_edges(vectors["time"], vectors["v(cnt_en)"], VDD, 2)


def test_gate_edges_skip_a_start_up_pulse():
    vectors = counter_record(5e9)
    enable = np.where(vectors["time"] < 50 * PS, VDD, vectors["v(cnt_en)"])
    enable[0] = 0.0
    with pytest.raises(MeasureError, match="2 gates"):
        prescale.gate_edges(vectors["time"], enable, VDD, 2)
    rises, _ = prescale.gate_edges(vectors["time"], enable, VDD, 2, LEAD / 2)
    assert rises == pytest.approx([LEAD, LEAD + TREF + GAP], abs=1 * PS)


def test_gate_edges_refuse_an_inverted_enable():
    vectors = counter_record(5e9)
    with pytest.raises(MeasureError, match="alternate"):
        prescale.gate_edges(vectors["time"], VDD - vectors["v(cnt_en)"], VDD, 2)


@pytest.mark.parametrize("frequency", [3.3e9, 4.6875e9, 8.8e9])
def test_gate_figures_of_a_right_counter(frequency):
    results = prescale.gate_figures(counter_record(frequency, latency=0.0), "v(ck)", VDD, 2, GAP)
    assert len(results) == 2
    assert results[0]["first"] == 13.0
    assert results[1]["first"] == results[0]["last"]
    for found in results:
        assert found["expected"] == pytest.approx(frequency * TREF, abs=0.02)
        assert found["count"] == found["edges"]
        assert found["count"] in (np.floor(frequency * TREF), np.ceil(frequency * TREF))
        assert found["error"] in (-1.0, 0.0, 1.0)
        assert found["ghz"] == pytest.approx(frequency / 1e9, rel=1e-3)
        assert found["held_edges"] == 0.0


@pytest.mark.parametrize("start", [0, 7, 15])
def test_gate_figures_hold_from_any_start_word(start):
    for found in prescale.gate_figures(counter_record(8.8e9, start=start), "v(ck)", VDD, 2, GAP):
        assert found["count"] == pytest.approx(8.8e9 * TREF, abs=1)
        assert found["error"] in (-1.0, 0.0, 1.0)


@pytest.mark.parametrize("frequency", [3.3e9, 8.8e9])
def test_gate_figures_of_a_late_counter(frequency):
    for found in prescale.gate_figures(counter_record(frequency), "v(ck)", VDD, 2, GAP):
        assert abs(found["count"] - found["edges"]) <= 1
        assert found["error"] in (-1.0, 0.0, 1.0)


def test_gate_figures_catch_a_lost_carry():
    results = prescale.gate_figures(counter_record(8.8e9, lost=16), "v(ck)", VDD, 2, GAP)
    assert results[0]["error"] in (-1.0, 0.0, 1.0)
    assert results[1]["error"] <= -15


def test_gate_figures_catch_a_count_that_runs_on():
    vectors = counter_record(5e9)
    late = LEAD + TREF + GAP - 0.3 * NS
    vectors["v(q0)"] = np.where(vectors["time"] >= late, VDD - vectors["v(q0)"], vectors["v(q0)"])
    results = prescale.gate_figures(vectors, "v(ck)", VDD, 2, GAP)
    assert results[0]["held_edges"] == 1.0
    assert results[1]["held_edges"] == 0.0


def test_gate_figures_catch_a_count_of_both_edges():
    vectors = counter_record(8.8e9, latency=0.0)
    vectors["v(ck)"] = VDD * ((vectors["time"] * 4.4e9 + 0.37) % 1.0 < 0.5)
    for found in prescale.gate_figures(vectors, "v(ck)", VDD, 2, GAP):
        assert found["error"] >= 13


def test_gate_figures_refuse_a_gate_read_past_the_record():
    vectors = counter_record(5e9)
    with pytest.raises(MeasureError, match="record ends"):
        prescale.gate_figures(vectors, "v(ck)", VDD, 2, 2 * GAP)


def test_gate_figures_refuse_a_missing_output():
    vectors = counter_record(5e9)
    del vectors["v(carry)"]
    with pytest.raises(MeasureError, match="carry"):
        prescale.gate_figures(vectors, "v(ck)", VDD, 2, GAP)


def test_gate_figures_refuse_a_mid_rail_bit():
    vectors = counter_record(5e9)
    vectors["v(q2)"] = np.full(vectors["time"].size, 0.5 * VDD)
    with pytest.raises(MeasureError, match="bit 2"):
        prescale.gate_figures(vectors, "v(ck)", VDD, 2, GAP)


# Codes

def test_code_bits_of_band_sixteen():
    assert prescale.code_bits(16) == {"bit0": 0, "bit1": 0, "bit2": 0, "bit3": 0, "bit4": 1}


@pytest.mark.parametrize("band", [32, -1, 1.0, True])
def test_code_bits_refuse_a_bad_band(band):
    with pytest.raises(SimulationError):
        prescale.code_bits(band)
