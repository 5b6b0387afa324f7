"""Edge pairing and pulse area tests"""

from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

PS = 1e-12


# Next event in a window

def test_following_takes_the_first_event_in_the_window():
    found = measure.following([0.0, 10.0, 20.0], [1.0, 3.0, 12.0, 35.0], 5.0)
    assert found[:2].tolist() == [1.0, 12.0]
    assert np.isnan(found[2])


def test_following_is_strictly_after_and_before_the_window_end():
    assert measure.following([1.0], [1.0, 2.0], 5.0).tolist() == [2.0]
    assert np.isnan(measure.following([1.0], [6.0], 5.0)[0])
    assert measure.following([1.0], [5.9], 5.0).tolist() == [5.9]


def test_following_without_events_is_all_nan():
    assert np.all(np.isnan(measure.following([1.0, 2.0], [], 5.0)))


@pytest.mark.parametrize("starts, events, window, message", [
    (None, [1.0], 1.0, "missing"),
    ([], [1.0], 1.0, "values"),
    ([np.nan], [1.0], 1.0, "NaN"),
    ([0.0], None, 1.0, "missing"),
    ([0.0], [2.0, 1.0], 1.0, "backwards"),
    ([0.0], ["late"], 1.0, "numeric"),
    ([0.0], [1.0], 0.0, "positive"),
    ([0.0], [1.0], None, "window"),
])
def test_following_refuses_bad_input(starts, events, window, message):
    with pytest.raises(MeasureError, match=message):
        measure.following(starts, events, window)


# Nearest edge

@pytest.mark.parametrize("target, expected", [(6.0, 5.0), (8.0, 9.0), (-3.0, 1.0)])
def test_nearest_picks_the_closest_edge(target, expected):
    assert measure.nearest([1.0, 5.0, 9.0], target) == expected


@pytest.mark.parametrize("edges, target, message", [
    (None, 1.0, "missing"), ([], 1.0, "values"), ([1.0, np.nan], 1.0, "NaN"),
    ([1.0], None, "target"), ([1.0], float("inf"), "finite"),
])
def test_nearest_refuses_bad_input(edges, target, message):
    with pytest.raises(MeasureError, match=message):
        measure.nearest(edges, target)


# Delay from the latest reference edge

def test_delays_after_the_latest_reference():
    delays = measure.delays_after([3.0, 7.0, 12.0], [2.0, 6.0, 10.0])
    assert delays.tolist() == [1.0, 1.0, 2.0]


def test_delays_after_skip_edges_without_a_reference():
    assert measure.delays_after([1.0, 3.0], [2.0]).tolist() == [1.0]


def test_delays_after_ignore_a_reference_at_the_same_time():
    assert measure.delays_after([2.0], [1.0, 2.0]).tolist() == [1.0]


def test_delays_after_are_positive_whichever_net_leads():
    assert measure.delays_after([5.0], [1.0, 4.0]).tolist() == [1.0]
    with pytest.raises(MeasureError, match="no edge follows"):
        measure.delays_after([1.0, 4.0], [5.0])


@pytest.mark.parametrize("edges, references, message", [
    (None, [1.0], "missing"), ([], [1.0], "values"), ([2.0], [], "values"),
    ([2.0], [1.0, 0.5], "increasing"), (["x"], [1.0], "numeric"),
])
def test_delays_after_refuse_bad_input(edges, references, message):
    with pytest.raises(MeasureError, match=message):
        measure.delays_after(edges, references)


# Pulse widths

def test_pulse_widths_pair_each_rise_with_the_next_fall():
    assert measure.pulse_widths([0.0, 10.0], [4.0, 13.0]).tolist() == [4.0, 3.0]


def test_pulse_widths_skip_an_earlier_fall_and_an_open_pulse():
    assert measure.pulse_widths([5.0], [1.0, 8.0]).tolist() == [3.0]
    assert measure.pulse_widths([0.0, 10.0], [4.0]).tolist() == [4.0]


@pytest.mark.parametrize("rises, falls, message", [
    (None, [1.0], "missing"), ([], [1.0], "values"), ([5.0], [1.0], "no rising edge"),
    ([5.0], [], "no rising edge"), ([2.0, 1.0], [3.0], "increasing"),
    ([1.0], "garbled", "numeric"), ([1.0], [np.nan], "NaN"),
])
def test_pulse_widths_refuse_bad_input(rises, falls, message):
    with pytest.raises(MeasureError, match=message):
        measure.pulse_widths(rises, falls)


# Clock edges per interval

def test_cycle_counts_of_a_divide_by_8():
    counts = measure.cycle_counts([0.5, 8.5, 16.5], np.arange(0.0, 20.0))
    assert counts.tolist() == [8, 8]


@pytest.mark.parametrize("edges, expected", [([0.5, 8.5, 17.5], [8, 9]),
                                             ([0.5, 9.5, 17.5], [9, 8])])
def test_cycle_counts_unequal_intervals(edges, expected):
    assert measure.cycle_counts(edges, np.arange(0.0, 20.0)).tolist() == expected


def test_cycle_counts_exclude_the_start_and_include_the_end():
    assert measure.cycle_counts([0.0, 8.0], np.arange(0.0, 20.0)).tolist() == [8]


@pytest.mark.parametrize("edges, clock, message", [
    (None, [1.0], "missing"), ([1.0], [1.0], "values"), ([1.0, 2.0], None, "missing"),
    ([1.0, 2.0], [1.5, 1.5], "increasing"), ([2.0, 1.0], [1.5], "increasing"),
])
def test_cycle_counts_refuse_bad_input(edges, clock, message):
    with pytest.raises(MeasureError, match=message):
        measure.cycle_counts(edges, clock)


# High time

def trapezoid(rise_start, high, edge=10 * PS, swing=0.7, step=1 * PS, end=400 * PS):
    time = np.arange(0.0, end + step / 2, step)
    corners = [0.0, rise_start, rise_start + edge, rise_start + edge + high,
               rise_start + 2 * edge + high, end]
    return time, np.interp(time, corners, [0.0, 0.0, swing, swing, 0.0, 0.0])


def test_high_time_is_the_width_at_half_swing():
    time, signal = trapezoid(100 * PS, 20 * PS)
    assert measure.high_time(time, signal, 0.7, 50 * PS, 300 * PS) == pytest.approx(30 * PS,
                                                                                   rel=1e-9)


def test_high_time_scales_with_the_swing():
    time, signal = trapezoid(100 * PS, 20 * PS)
    assert measure.high_time(time, signal, 1.4, 50 * PS, 300 * PS) == pytest.approx(15 * PS,
                                                                                   rel=1e-9)


def test_high_time_interpolates_the_window_ends():
    time, signal = trapezoid(100 * PS, 20 * PS)
    ramp = measure.high_time(time, signal, 0.7, 100.5 * PS, 105.5 * PS)
    assert ramp == pytest.approx(1.5 * PS, rel=1e-9)


@pytest.mark.parametrize("time, signal, swing, t0, t1, message", [
    (None, [0.0, 0.0], 0.7, 0.0, 1.0, "missing"),
    ([0.0, 1.0, 2.0], [0.0, 0.0], 0.7, 0.0, 1.0, "samples"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.7, 0.0, 1.0, "NaN"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.0, 0.0, 1.0, "positive"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.7, 1.0, 3.0, "window"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.7, 1.0, 1.0, "window"),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 0.7, 0.0, 1.0, "backwards"),
])
def test_high_time_refuses_bad_input(time, signal, swing, t0, t1, message):
    with pytest.raises(MeasureError, match=message):
        measure.high_time(time, signal, swing, t0, t1)


# Logic waveforms for the block tests

def logic_wave(time, rises, falls, swing=0.7, edge=10 * PS):
    """A logic signal whose half-swing crossings sit exactly at the given times."""
    events = sorted([(t, swing) for t in rises] + [(t, 0.0) for t in falls])
    level = swing if events and events[0][1] == 0.0 else 0.0
    corners_time, corners_value = [time[0]], [level]
    for moment, target in events:
        corners_time += [moment - edge / 2, moment + edge / 2]
        corners_value += [level, target]
        level = target
    corners_time.append(time[-1])
    corners_value.append(level)
    return np.interp(time, corners_time, corners_value)


def test_logic_wave_crosses_where_asked():
    time = np.arange(0.0, 1000 * PS, 0.7 * PS)
    wave = logic_wave(time, [100 * PS, 600 * PS], [300 * PS])
    assert measure.crossings(time, wave, 0.35) == pytest.approx([100 * PS, 600 * PS], abs=1e-18)
    assert measure.crossings(time, wave, 0.35, "fall") == pytest.approx([300 * PS], abs=1e-18)


# Record checks

def test_require_passes_a_full_record_through():
    record = {"time": [0.0], "v(out)": [0.0]}
    assert measure.require(record, ["time", "v(out)"], "deck") is record


def test_require_names_every_missing_entry():
    with pytest.raises(MeasureError, match="deck gave no v\\(a\\), v\\(b\\)"):
        measure.require({"time": [0.0]}, ["time", "v(a)", "v(b)"], "deck")


@pytest.mark.parametrize("record", [None, [], "time"])
def test_require_refuses_a_record_that_is_no_mapping(record):
    with pytest.raises(MeasureError, match="no record"):
        measure.require(record, ["time"], "deck")


# Run folders

@pytest.mark.parametrize("block, prefix", [("cp", "cp-"), ("divider", "divider-"),
                                           ("selgen", "selgen-"), ("refpath", "refpath-"),
                                           ("pfd", "pfd-"), ("ipd", "ipd-")])
def test_measure_runs_in_the_signoff_folder(block, prefix, tmp_path, monkeypatch):
    import importlib

    import spice
    module = importlib.import_module(block)
    prepared = []

    def prepare(folder, corner_name=None):
        # The ipd bench rewrites the mux in the cells before its first run
        prepared.append((folder, corner_name))
        cells = spice.ROOT / "circuits" / "inj_mux.sp"
        (Path(folder) / "cells.spice").write_text(cells.read_text())
        return folder

    def bench(*arguments, **parameters):
        raise spice.SimulationError("stopped by the test")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "prepare", prepare)
    monkeypatch.setattr(spice, "bench", bench)
    with pytest.raises(spice.SimulationError, match="stopped by the test"):
        module.measure("tt_25c")
    assert prepared
    for folder, corner_name in prepared:
        assert folder.parent == tmp_path and folder.name.startswith(prefix)
        assert corner_name == "tt_25c"
