"""Ring bench tests"""

import csv

import numpy as np
import pytest

import ring
from measure import MeasureError

PS = 1e-12
NS = 1e-9
SUPPLY = 0.7


# Synthetic ring waveforms

def grid(stop, step=0.7 * PS):
    time_s = np.arange(0.0, stop, step)
    return time_s + 0.3 * step * np.sin(np.arange(time_s.size)) * (time_s > 0) * (time_s < stop - step)


def differential(time_s, frequency, duty=0.5):
    """Square-ish P0 - N0 swinging +-SUPPLY, high for duty of each period."""
    phase = (time_s * frequency) % 1.0
    return np.where(phase < duty, SUPPLY, -SUPPLY) * np.minimum(1.0, np.abs(np.sin(np.pi * phase)) * 8)


def phases(time_s, frequency, shifts=None):
    shifts = shifts or {}
    vectors = {"time": time_s}
    for net, degrees in ring.PHASES.items():
        degrees += shifts.get(net, 0.0)
        angle = 2 * np.pi * (time_s * frequency - degrees / 360.0)
        vectors[f"v({net})"] = SUPPLY / 2 * (1 - np.cos(angle - np.pi / 2))
    return vectors


# Segments

def test_segment_windows_end_each_segment():
    windows = ring.segment_windows(((1.2 * NS, 0.9 * NS), (0.8 * NS, 0.4 * NS)))
    assert windows[0] == pytest.approx((0.3 * NS, 1.2 * NS))
    assert windows[1] == pytest.approx((1.6 * NS, 2.0 * NS))


@pytest.mark.parametrize("segments", [(), ((0.5 * NS, 0.6 * NS),), ((0.5 * NS, 0.0),)])
def test_segment_windows_refuse_bad_segments(segments):
    with pytest.raises(MeasureError):
        ring.segment_windows(segments)


def test_segment_params_fill_unused_voltages():
    params = ring.segment_params(((1e-9, 5e-10), (8e-10, 4e-10)), (0.2, 0.45))
    assert params["seg1"] == "1e-09" and params["seg2"] == "8e-10"
    assert (params["vc1"], params["vc2"], params["vc3"], params["vc4"]) == ("0.2", "0.45", "0.45", "0.45")
    assert float(params["tstop"]) == pytest.approx(1.8e-9)


def test_time_step_gives_sixty_steps_a_cycle():
    assert ring.STEPS_PER_CYCLE == 60
    assert ring.time_step(9.3e9) == pytest.approx(1.75 * PS)
    assert ring.time_step(4.0e9) == pytest.approx(4.0 * PS)
    assert ring.time_step(3.9e9) == pytest.approx(4.25 * PS)
    assert ring.time_step(4.2e9) == pytest.approx(3.75 * PS)


@pytest.mark.parametrize("fastest", [0.0, -1e9, float("nan"), 1e12])
def test_time_step_refuses(fastest):
    with pytest.raises(MeasureError):
        ring.time_step(fastest)


def test_code_bits_put_the_msb_on_bit4():
    assert ring.code_bits(0b10010) == {"bit0": 0, "bit1": 1, "bit2": 0, "bit3": 0, "bit4": 1}


# Frequency of a window

@pytest.mark.parametrize("frequency", [1.4e9, 4.6875e9, 9.3e9])
def test_window_frequency_known_value(frequency):
    time_s = grid(3 * NS)
    found = ring.window_frequency(time_s, differential(time_s, frequency), 0.5 * NS, 2.9 * NS)
    assert found == pytest.approx(frequency, rel=1e-3)


def test_window_frequency_cancels_duty_cycle():
    time_s = grid(3 * NS)
    found = ring.window_frequency(time_s, differential(time_s, 4e9, duty=0.45), 0.3 * NS, 2.9 * NS)
    assert found == pytest.approx(4e9, rel=1e-3)


def test_window_frequency_uses_only_the_window():
    time_s = grid(2 * NS)
    wave = np.where(time_s < 1 * NS, differential(time_s, 2e9), differential(time_s, 5e9))
    assert ring.window_frequency(time_s, wave, 0.1 * NS, 0.95 * NS) == pytest.approx(2e9, rel=2e-3)
    assert ring.window_frequency(time_s, wave, 1.05 * NS, 1.95 * NS) == pytest.approx(5e9, rel=2e-3)


def test_window_frequency_half_period_fallback():
    time_s = grid(1.2 * NS)
    frequency = 1.0e9
    wave = differential(time_s, frequency)
    # one fall at 0.5 ns and one rise at 1.0 ns inside the window
    found = ring.window_frequency(time_s, wave, 0.3 * NS, 1.1 * NS)
    assert found == pytest.approx(frequency, rel=2e-3)


def test_window_frequency_refuses_a_flat_or_garbled_signal():
    time_s = grid(1 * NS)
    with pytest.raises(MeasureError):
        ring.window_frequency(time_s, np.full(time_s.size, 0.2), 0.1 * NS, 0.9 * NS)
    with pytest.raises(MeasureError):
        ring.window_frequency(time_s, differential(time_s, 4e9)[:-3], 0.1 * NS, 0.9 * NS)
    wave = differential(time_s, 4e9)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        ring.window_frequency(time_s, wave, 0.1 * NS, 0.9 * NS)
    with pytest.raises(MeasureError):
        ring.window_frequency(time_s, differential(time_s, 4e9), 0.9 * NS, 0.1 * NS)


def test_segment_frequencies_one_per_segment():
    segments = ((1.0 * NS, 0.6 * NS), (0.8 * NS, 0.4 * NS))
    time_s = grid(1.8 * NS)
    wave = np.where(time_s < 1 * NS, differential(time_s, 3e9), differential(time_s, 6e9))
    vectors = {"time": time_s, "v(p0)": wave / 2, "v(n0)": -wave / 2}
    low, high = ring.segment_frequencies(vectors, segments)
    assert low == pytest.approx(3e9, rel=2e-3)
    assert high == pytest.approx(6e9, rel=2e-3)


def test_window_mean_of_a_ramp():
    time_s = np.linspace(0.0, 1 * NS, 301) ** 1.0
    assert ring.window_mean(time_s, 2 * time_s / NS, 0.25 * NS, 0.75 * NS) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        ring.window_mean(time_s, time_s, 0.5 * NS, 1.5 * NS)
    with pytest.raises(MeasureError):
        ring.window_mean(time_s, time_s[:-1], 0.2 * NS, 0.5 * NS)


# Lock point

VOLTS = (0.20, 0.325, 0.45)
CURVE = (3e9, 4.5e9, 5.5e9)


def test_lock_control_interpolates_the_right_piece():
    control, gain = ring.lock_control(4.0e9, VOLTS, CURVE)
    assert control == pytest.approx(0.20 + 0.125 * 2 / 3)
    assert gain == pytest.approx(1.5e9 / 0.125 / 4.0e9)
    control, gain = ring.lock_control(5.0e9, VOLTS, CURVE)
    assert control == pytest.approx(0.3875)
    assert gain == pytest.approx(1.0e9 / 0.125 / 5.0e9)


def test_lock_control_ignores_point_order():
    forward = ring.lock_control(4.6875e9, VOLTS, CURVE)
    backward = ring.lock_control(4.6875e9, VOLTS[::-1], CURVE[::-1])
    assert forward == pytest.approx(backward)


def test_lock_control_at_the_ends():
    assert ring.lock_control(3e9, VOLTS, CURVE)[0] == pytest.approx(0.20)
    assert ring.lock_control(5.5e9, VOLTS, CURVE)[0] == pytest.approx(0.45)


@pytest.mark.parametrize("volts, curve, target", [
    (VOLTS, CURVE, 2.9e9),
    (VOLTS, CURVE, 5.6e9),
    (VOLTS, (3e9, 5.6e9, 5.5e9), 4e9),
    (VOLTS, (3e9, 4e9), 3.5e9),
    ((0.2,), (3e9,), 3e9),
    (VOLTS, (3e9, np.nan, 5.5e9), 4e9),
    ((0.2, 0.2, 0.45), CURVE, 4e9),
])
def test_lock_control_refuses(volts, curve, target):
    with pytest.raises(MeasureError):
        ring.lock_control(target, volts, curve)


def test_nearest_band_in_both_orders():
    assert ring.nearest_band(4.6e9, [4.2e9, 4.7e9, 4.4e9]) == 1
    assert ring.nearest_band(4.6e9, [4.4e9, 4.7e9, 4.2e9]) == 1
    assert ring.nearest_band(4.45e9, [4.7e9, 4.5e9, 4.38e9]) == 1
    assert ring.nearest_band(4.45e9, [4.38e9, 4.5e9, 4.7e9]) == 1


def test_nearest_band_prefers_a_band_that_reaches():
    preset = [4.70e9, 4.66e9]
    assert ring.nearest_band(4.6875e9, preset) == 0
    assert ring.nearest_band(4.6875e9, preset, low=[4.69e9, 3e9], high=[6e9, 5.5e9]) == 1
    assert ring.nearest_band(4.6875e9, preset, low=[5e9, 5e9], high=[6e9, 6e9]) == 0


def test_nearest_band_refuses_bad_input():
    with pytest.raises(MeasureError):
        ring.nearest_band(4e9, [])
    with pytest.raises(MeasureError):
        ring.nearest_band(4e9, [4e9, np.nan])
    with pytest.raises(MeasureError):
        ring.nearest_band(4e9, [4e9, 5e9], low=[3e9], high=[5e9])


# Phases

def test_phase_error_of_an_ideal_ring():
    time_s = grid(2 * NS)
    found = ring.phase_error(phases(time_s, 5e9), 0.5 * NS, 1.9 * NS, SUPPLY)
    assert found == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("shift", [7.0, -7.0])
def test_phase_error_sees_one_late_or_early_edge(shift):
    time_s = grid(2 * NS)
    found = ring.phase_error(phases(time_s, 5e9, {"p2": shift}), 0.5 * NS, 1.9 * NS, SUPPLY)
    assert found == pytest.approx(7.0, abs=0.2)


@pytest.mark.parametrize("shifts", [{"n1": 3.0, "p3": -9.0}, {"n1": -9.0, "p3": 3.0}])
def test_phase_error_keeps_the_worst_edge_in_either_order(shifts):
    time_s = grid(2 * NS)
    found = ring.phase_error(phases(time_s, 5e9, shifts), 0.5 * NS, 1.9 * NS, SUPPLY)
    assert found == pytest.approx(9.0, abs=0.2)


def test_phase_error_sees_swapped_phases():
    time_s = grid(2 * NS)
    vectors = phases(time_s, 5e9)
    vectors["v(n1)"], vectors["v(p2)"] = vectors["v(p2)"], vectors["v(n1)"]
    assert ring.phase_error(vectors, 0.5 * NS, 1.9 * NS, SUPPLY) == pytest.approx(45.0, abs=0.3)


def test_phase_error_refuses_a_missing_phase_or_short_window():
    time_s = grid(2 * NS)
    vectors = phases(time_s, 5e9)
    with pytest.raises(MeasureError):
        ring.phase_error(vectors, 0.5 * NS, 0.6 * NS, SUPPLY)
    del vectors["v(n3)"]
    with pytest.raises(MeasureError):
        ring.phase_error(vectors, 0.5 * NS, 1.9 * NS, SUPPLY)


# Band table file

def test_write_bands(tmp_path):
    table = [(4.1e9, 6.5e9, 7.7e9), (3.9e9, 6.2e9, 7.3e9)]
    path = tmp_path / "ring_bands.csv"
    ring.write_bands(path, table)
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["band", "code", "f_0.200v_ghz", "f_0.325v_ghz", "f_0.450v_ghz"]
    assert rows[2] == ["1", "00001", "3.9000", "6.2000", "7.3000"]


# Band order

def test_code_order_of_a_falling_table():
    preset = np.array([5.0e9, 4.8e9, 4.5e9])
    found = ring.code_order(0.6 * preset, preset, 1.2 * preset)
    assert found["monotonic"] == 1.0
    assert found["step_max_pct"] == pytest.approx(100 * 0.3 / 4.5)


@pytest.mark.parametrize("preset", [[5.0e9, 4.5e9, 4.6e9], [4.6e9, 4.5e9, 5.0e9]])
def test_code_order_sees_a_band_out_of_order_either_way(preset):
    preset = np.array(preset)
    found = ring.code_order(0.6 * preset, preset, 1.2 * preset)
    assert found["monotonic"] == 0.0
    assert found["step_max_pct"] == pytest.approx(100 * 0.5 / 4.5)


def test_code_order_checks_the_window_ends_too():
    preset = np.array([5.0e9, 4.8e9, 4.5e9])
    high = 1.2 * preset
    high[1] = 1.3 * preset[0]
    assert ring.code_order(0.6 * preset, preset, high)["monotonic"] == 0.0


@pytest.mark.parametrize("low, preset, high", [
    ([3e9], [4e9], [5e9]),
    ([3e9, 2e9], [4e9, 3e9, 2e9], [5e9, 4e9]),
    ([3e9, np.nan], [4e9, 3e9], [5e9, 4e9]),
    ([3e9, 0.0], [4e9, 3e9], [5e9, 4e9]),
])
def test_code_order_refuses_a_garbled_table(low, preset, high):
    with pytest.raises(MeasureError):
        ring.code_order(low, preset, high)


def test_window_place_of_known_voltages():
    assert ring.window_place(0.20) == pytest.approx(0.0)
    assert ring.window_place(0.325) == pytest.approx(0.5)
    assert ring.window_place(0.40) == pytest.approx(0.8)
    assert ring.window_place(0.45) == pytest.approx(1.0)


def test_window_place_refuses_no_voltage():
    with pytest.raises(MeasureError):
        ring.window_place(float("nan"))
