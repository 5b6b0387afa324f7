"""Transistor run start tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
RING = 214e-12
PERIOD = 3.2e-9
PATH = 160e-12


class Record:
    """A paused transient over a fixed record: run_to moves the pause, vectors cuts there."""

    def __init__(self, div_rises, ring_start=0.3e-9, stop=6e-9):
        self.time = np.arange(0, stop, 1e-12)
        self.n3 = np.where((self.time > ring_start) & ((self.time - ring_start) % RING < RING / 2), VDD, 0.0)
        self.div = np.zeros_like(self.time)
        for rise in div_rises:
            self.div[(self.time >= rise) & (self.time < rise + 0.1e-9)] = VDD
        self.moment = 0.0

    def run_to(self, moment):
        self.moment = moment

    def vectors(self):
        kept = self.time <= self.moment
        return {"time": self.time[kept], "v(xcore.n3)": self.n3[kept], "v(xcore.div)": self.div[kept]}


def free(record):
    return lock.free_run(record, {"vdd": VDD}, PERIOD)


def test_free_run_stops_at_the_first_divided_edge():
    now, div, _, ring = free(Record([1.2e-9]))
    assert ring == pytest.approx(RING, rel=1e-2)
    assert now == pytest.approx(lock.FIRST_PAUSE, abs=2e-12)
    assert div[-1] == pytest.approx(1.2e-9, abs=2e-12)


def test_power_up_rise_before_the_ring_is_not_a_div_edge():
    # A DIV rise at 1 ps, before the ring's first edge, must not count
    now, div, _, _ = free(Record([1e-12, 1.657e-9]))
    assert now == pytest.approx(lock.FIRST_PAUSE + lock.LOOK_STEP, abs=2e-12)
    assert div.tolist() == pytest.approx([1.657e-9], abs=2e-12)


def test_no_div_edge_fails():
    with pytest.raises(spice.SimulationError):
        free(Record([1e-12]))


def test_early_edge_is_the_first_after_the_pump_may_start():
    # DIV at 1.2 ns and every 15 ring periods (3.21 ns): 4.41 ns is the first edge after 4 ns
    edge, source = lock.early_edge(1.5e-9, np.array([1.2e-9]), RING, PATH)
    assert edge == pytest.approx(1.2e-9 + lock.NDIV * RING, abs=1e-15)
    assert source + lock.SOURCE_MID + PATH == pytest.approx(edge + lock.START_LAG, abs=1e-15)


def test_early_edge_waits_for_the_pump():
    # With the pump held to 5 ns the early edge moves one DIV cycle on
    edge, _ = lock.early_edge(1.5e-9, np.array([1.2e-9]), RING, PATH, earliest=5e-9)
    assert edge == pytest.approx(1.2e-9 + 2 * lock.NDIV * RING, abs=1e-15)


def test_early_edge_leaves_room_to_set_the_source():
    # An edge 0.1 ns after the pause is too close for a REF path of 160 ps
    edge, source = lock.early_edge(4.5e-9, np.array([4.6e-9 - lock.NDIV * RING]), RING, PATH)
    assert edge == pytest.approx(4.6e-9 + lock.NDIV * RING, abs=1e-15)
    assert source > 4.5e-9


@pytest.mark.parametrize("div, ring", [(np.array([]), RING), (np.array([1.2e-9]), 0.0),
                                       (np.array([1.2e-9]), np.nan)])
def test_early_edge_refuses_no_div_edge_or_a_bad_period(div, ring):
    with pytest.raises(spice.SimulationError):
        lock.early_edge(1.5e-9, div, ring, PATH)


def ring_edges(start, count, period=RING):
    return start + period * np.arange(count)


def test_next_edge_counts_n_ring_cycles_from_the_early_edge():
    n3 = ring_edges(1.0e-9, 40)
    div_edge = n3[10] + 25e-12
    now = n3[14] + 10e-12
    assert lock.next_edge(n3, div_edge, now, RING) == pytest.approx(n3[10 + lock.NDIV] + 25e-12, abs=1e-15)


def test_next_edge_follows_the_latest_ring_phase():
    # The ring's edges after the early REF edge come 5 ps late, and the prediction moves with them
    n3 = ring_edges(1.0e-9, 20)
    n3[12:] += 5e-12
    div_edge = n3[10] + 25e-12
    now = n3[16] + 10e-12
    expected = n3[10] + lock.NDIV * RING + 25e-12 + 5e-12
    assert lock.next_edge(n3, div_edge, now, RING) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("count, div_edge, now", [
    (40, 0.9e-9, 2e-9),
    (11, 1.0e-9 + 10 * RING + 300e-12, 4e-9),
    (40, 1.0e-9 + 10 * RING + 25e-12, 1.0e-9 + 26 * RING),
])
def test_next_edge_refuses_a_div_edge_it_cannot_place(count, div_edge, now):
    # no N3 edge before DIV, a ring that stopped before DIV, or the next DIV edge already past
    with pytest.raises(spice.SimulationError):
        lock.next_edge(ring_edges(1.0e-9, count), div_edge, now, RING)



def test_ring_period_after_averages_an_even_number_of_alternating_periods():
    # Periods alternate 213.5 / 214.5 ps; a 4 ps shift before since must not count
    steps = np.tile([213.5e-12, 214.5e-12], 10)
    steps[3] -= 4e-12
    n3 = 1e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    assert lock.ring_period_after(n3, n3[5]) == pytest.approx(214e-12, abs=1e-16)


def test_ring_period_after_needs_enough_edges():
    n3 = 1e-9 + RING * np.arange(10)
    with pytest.raises(spice.SimulationError):
        lock.ring_period_after(n3, n3[6])


SLOPE = -11.65e-12 / 1e-3
STEP = -0.26e-3
GAIN = 0.2


def probe_record(volt, first_error, locked=0.3245, target=1.6e-12):
    """A probe whose second cycle meets target at locked for a first cycle at target."""
    first = volt + STEP
    error = target + SLOPE * (first - locked) - GAIN * (first_error - target)
    return {"volt": volt, "vctrl": [first, first + 0.08e-3], "errors": [first_error, error]}


def test_lock_start_finds_the_lock_point_and_takes_off_the_start_step():
    probes = [probe_record(0.3238, 1.1e-12), probe_record(0.32466, 1.6e-12)]
    start = lock.lock_start(probes, 1.6e-12, GAIN)
    assert start["locked_v"] == pytest.approx(0.3245, abs=1e-7)
    assert start["start_step_v"] == pytest.approx(STEP, abs=1e-9)
    assert start["vctrl_v"] == pytest.approx(0.3245 - STEP, abs=1e-7)
    assert start["slope_s_per_v"] == pytest.approx(SLOPE, rel=1e-6)


def test_lock_start_takes_the_first_cycles_correction_with_its_sign():
    # Both probes' first cycles 6.9 ps above a target of -5.3 ps: without the pump's correction,
    # or with its sign swapped, the answer moves by 0.12 or 0.24 mV
    probes = [probe_record(0.3238, 1.6e-12, target=-5.3e-12), probe_record(0.32466, 1.6e-12, target=-5.3e-12)]
    start = lock.lock_start(probes, -5.3e-12, GAIN)
    assert start["locked_v"] == pytest.approx(0.3245, abs=1e-7)
    assert lock.lock_start(probes, -5.3e-12, 0.0)["locked_v"] == pytest.approx(0.3245 - 0.1185e-3, abs=2e-6)


def test_lock_start_does_not_depend_on_the_probes_order():
    probes = [probe_record(0.3238, 0.0), probe_record(0.32466, 2e-12)]
    forward = lock.lock_start(probes, 1.6e-12, GAIN)
    backward = lock.lock_start(probes[::-1], 1.6e-12, GAIN)
    assert forward["vctrl_v"] == pytest.approx(backward["vctrl_v"], abs=1e-9)
    assert forward["locked_v"] == pytest.approx(0.3245, abs=1e-7)


def test_lock_start_moves_down_for_a_core_that_runs_early():
    probes = [probe_record(0.3238, 1.6e-12, locked=0.3236), probe_record(0.32466, 1.6e-12, locked=0.3236)]
    start = lock.lock_start(probes, 1.6e-12, GAIN)
    assert start["locked_v"] == pytest.approx(0.3236, abs=1e-7)


@pytest.mark.parametrize("probes", [
    [probe_record(0.3238, 0.0)],
    [probe_record(0.3238, 0.0), probe_record(0.3238, 0.0)],
    [probe_record(0.3238, 0.0), {"volt": 0.3247, "vctrl": [0.3245], "errors": [0.0, 1e-12]}],
    [probe_record(0.3238, 0.0), {"volt": 0.3247, "vctrl": [0.3245, np.nan], "errors": [np.nan, 1e-12]}],
    [probe_record(0.3238, 0.0), {"volt": 0.3247, "vctrl": [0.3245, 0.3246], "errors": [0.0, 20e-12]}],
])
def test_lock_start_refuses_a_missing_garbled_or_rising_probe(probes):
    # one probe, two at the same VCTRL, a short record, a NaN, an error that rises with VCTRL
    with pytest.raises(lock.waveforms.MeasureError):
        lock.lock_start(probes, 1.6e-12, GAIN)


def test_probe_volts_step_by_the_error_offsets_at_the_fitted_gain():
    volts = lock.probe_volts(0.3238, 3.2e-9, 3.64)
    assert volts[0] == pytest.approx(0.3238, abs=1e-9)
    assert volts[1] - volts[0] == pytest.approx(10e-12 / (3.2e-9 * 3.64), rel=1e-9)


# SLIP's window for the twin's bound

class WindowDetector:
    """SLIP set beyond late ps with DIV late and beyond early ps with DIV early."""

    def __init__(self, late, early):
        self.late, self.early, self.runs = late, early, 0

    def slip(self, skew):
        self.runs += 1
        return skew, int(skew > self.late or -skew > self.early)


def fake_window(monkeypatch, tmp_path, late, early):
    monkeypatch.setattr(lock.ipd, "Detector", lambda *arguments: WindowDetector(late, early))
    monkeypatch.setattr(lock.spice, "prepare", lambda folder, corner=None: tmp_path)
    monkeypatch.setattr(lock.spice, "workdir", lambda name, corner=None: tmp_path)
    return lock.slip_window("tt_25c", log=lambda text: None)


@pytest.mark.parametrize("late, early", [(17.5, 23.8), (23.8, 17.5)])
def test_slip_window_takes_the_narrower_side(monkeypatch, tmp_path, late, early):
    width, figures = fake_window(monkeypatch, tmp_path, late, early)
    assert width == pytest.approx(17.5e-12, abs=0.1e-12)
    assert figures["lock_window_late_ps"] == pytest.approx(late, abs=0.1)
    assert figures["lock_window_early_ps"] == pytest.approx(early, abs=0.1)


def test_slip_window_fails_where_a_side_is_not_found(monkeypatch, tmp_path):
    # a window wider than the search's 40 ps on the early side
    with pytest.raises(lock.waveforms.MeasureError):
        fake_window(monkeypatch, tmp_path, 17.5, 60.0)
