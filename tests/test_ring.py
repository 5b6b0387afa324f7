"""Ring bench tests"""

import csv

import numpy as np
import pytest

import ring
import spice
from measure import MeasureError
from test_blocks import logic_wave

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
    ring.write_bands(path, table, {0: table[0]})
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["band", "code", "measured", "f_0.200v_ghz", "f_0.325v_ghz", "f_0.450v_ghz"]
    assert rows[1][:3] == ["0", "00000", "1"]
    assert rows[2] == ["1", "00001", "0", "3.9000", "6.2000", "7.3000"]


# Period law

T0 = np.array([240e-12, 140e-12, 120e-12])
WEIGHTS = np.array([[5e-12, 3e-12, 2.5e-12], [10e-12, 6e-12, 5e-12], [20e-12, 12e-12, 10e-12],
                    [40e-12, 24e-12, 20e-12], [80e-12, 48e-12, 40e-12]])
BENDS = np.array([[0.6e9, 1.5e9, 1.6e9], [-1.0e18, 2.0e18, 3.0e18]])
BANDS_MEASURED = ring.LAW_BANDS + ring.CHECK_BANDS


def true_periods(bands, weights=WEIGHTS, bends=BENDS):
    bits = np.array([[(band >> bit) & 1 for bit in range(5)] for band in bands])
    load = bits @ weights
    return (T0 + load + bends[0] * (load ** 2 - bits @ weights ** 2)
            + bends[1] * (load ** 3 - bits @ weights ** 3))


def test_code_matrix_rows():
    matrix = ring.code_matrix([0, 1, 16, 21, 31])
    assert matrix.tolist() == [[1, 0, 0, 0, 0, 0], [1, 1, 0, 0, 0, 0], [1, 0, 0, 0, 0, 1],
                               [1, 1, 0, 1, 0, 1], [1, 1, 1, 1, 1, 1]]


def test_period_law_known_answer():
    law = ring.period_law(ring.LAW_BANDS, true_periods(ring.LAW_BANDS))
    assert law.shape == (8, 3)
    assert law[0] == pytest.approx(T0, rel=1e-9)
    assert law[1:6] == pytest.approx(WEIGHTS, rel=1e-9)
    assert law[6:] == pytest.approx(BENDS, rel=1e-6)
    assert ring.law_periods(law, [5])[0] == pytest.approx(true_periods([5])[0], rel=1e-9)
    three = T0 + WEIGHTS[0] + WEIGHTS[1] + BENDS[0] * 2 * WEIGHTS[0] * WEIGHTS[1] \
        + BENDS[1] * 3 * WEIGHTS[0] * WEIGHTS[1] * (WEIGHTS[0] + WEIGHTS[1])
    assert ring.law_periods(law, [3])[0] == pytest.approx(three, rel=1e-9)


def test_period_law_of_a_straight_law():
    periods = true_periods(ring.LAW_BANDS, bends=np.zeros((2, 3)))
    law = ring.period_law(ring.LAW_BANDS, periods)
    assert law[1:6] == pytest.approx(WEIGHTS, rel=1e-9)
    assert law[6] == pytest.approx(0.0, abs=1e3)
    assert law[7] == pytest.approx(0.0, abs=1e12)
    assert ring.law_periods(law, [21])[0] == pytest.approx(T0 + WEIGHTS[[0, 2, 4]].sum(axis=0), rel=1e-6)


def test_period_law_of_one_voltage():
    law = ring.period_law(ring.LAW_BANDS, true_periods(ring.LAW_BANDS)[:, 0])
    assert law.shape == (8, 1)
    assert law[:, 0] == pytest.approx([T0[0], *WEIGHTS[:, 0], *BENDS[:, 0]], rel=1e-6)


def test_law_residual_is_zero_on_the_law():
    law = ring.period_law(ring.LAW_BANDS, true_periods(ring.LAW_BANDS))
    residual, _ = ring.law_residual(law, BANDS_MEASURED, true_periods(BANDS_MEASURED))
    assert residual == pytest.approx(0.0, abs=1e-6)


def test_law_residual_known_miss():
    bands = [26, 10]
    law = ring.period_law(ring.LAW_BANDS, true_periods(ring.LAW_BANDS))
    measured = true_periods(bands)
    measured[1, 2] *= 1.02
    residual, band = ring.law_residual(law, bands, measured)
    assert residual == pytest.approx(100 * 0.02 / 1.02, rel=1e-6)
    assert band == 10


@pytest.mark.parametrize("bands, misses, worst", [([10, 21], (0.01, 0.03), 21), ([21, 10], (0.03, 0.01), 21),
                                                  ([10, 21], (-0.03, 0.01), 10), ([21, 10], (0.01, -0.03), 10)])
def test_law_residual_keeps_the_worst_band_in_either_order(bands, misses, worst):
    law = ring.period_law(ring.LAW_BANDS, true_periods(ring.LAW_BANDS))
    measured = true_periods(bands) * (1 + np.array(misses))[:, None]
    residual, band = ring.law_residual(law, bands, measured)
    assert residual == pytest.approx(100 * 0.03 / (1 + max(misses, key=abs)), rel=1e-6)
    assert band == worst


def test_law_residual_catches_a_wrong_bit_weight():
    # band 16 alone built from twice its units
    wrong = WEIGHTS.copy()
    wrong[4] *= 2
    measured = true_periods(BANDS_MEASURED)
    measured[list(BANDS_MEASURED).index(16)] = true_periods([16], wrong)[0]
    law = ring.period_law(ring.LAW_BANDS, measured[:len(ring.LAW_BANDS)])
    residual, band = ring.law_residual(law, BANDS_MEASURED, measured)
    assert residual > 5 * ring.RESIDUAL_LIMIT_PCT
    assert band in ring.CHECK_BANDS


def test_law_residual_of_a_bit_wrong_in_every_band_stays_small():
    # every band with the same wrong bit still follows the law, and the gap shows in the table
    wrong = WEIGHTS.copy()
    wrong[4] *= 2
    measured = true_periods(BANDS_MEASURED, wrong)
    law = ring.period_law(ring.LAW_BANDS, measured[:len(ring.LAW_BANDS)])
    assert ring.law_residual(law, BANDS_MEASURED, measured)[0] == pytest.approx(0.0, abs=1e-6)
    table = ring.law_table(law, {})
    assert 1 / table[16][0] == pytest.approx(true_periods([16], wrong)[0][0], rel=1e-6)


@pytest.mark.parametrize("bands, periods", [
    ((0, 1, 2, 4, 8, 15, 31), true_periods((0, 1, 2, 4, 8, 15, 31))),
    ((0, 1, 2, 4, 8, 16, 31), true_periods((0, 1, 2, 4, 8, 16, 31))),
    ((0, 1, 2, 4, 8, 16, 16, 31), true_periods((0, 1, 2, 4, 8, 16, 16, 31))),
    ((0, 1, 2, 4, 8, 16, 15, 32), np.full((8, 3), 1e-10)),
    ((0, 1, 2, 4, 8, 16, 15, -1), np.full((8, 3), 1e-10)),
    (tuple(float(band) for band in ring.LAW_BANDS), true_periods(ring.LAW_BANDS)),
    (ring.LAW_BANDS, true_periods(ring.LAW_BANDS)[:7]),
    (ring.LAW_BANDS, np.where(np.eye(8, 3) > 0, np.nan, true_periods(ring.LAW_BANDS))),
    (ring.LAW_BANDS, -true_periods(ring.LAW_BANDS)),
    ((), np.empty((0, 3))),
])
def test_period_law_refuses(bands, periods):
    with pytest.raises(MeasureError):
        ring.period_law(bands, periods)


def test_period_law_names_a_missing_bit():
    bands = (0, 1, 2, 4, 8, 12, 15, 31)
    with pytest.raises(MeasureError, match="bit weight"):
        ring.period_law(bands, true_periods(bands))


def test_law_periods_refuses_a_short_law():
    with pytest.raises(MeasureError):
        ring.law_periods(np.ones((7, 3)), [3])


def test_law_residual_refuses_garbled_periods():
    law = ring.period_law(ring.LAW_BANDS, true_periods(ring.LAW_BANDS))
    with pytest.raises(MeasureError):
        ring.law_residual(law, [26, 15], true_periods([26]))
    with pytest.raises(MeasureError):
        ring.law_residual(law, [26, 15], np.array([[1e-10, np.nan, 1e-10], [1e-10, 1e-10, 1e-10]]))
    with pytest.raises(MeasureError):
        ring.law_residual(law, [26, 15], np.zeros((2, 3)))


def test_law_table_keeps_measured_bands_and_fills_the_rest():
    law = ring.period_law(ring.LAW_BANDS, true_periods(ring.LAW_BANDS))
    measured = {band: tuple(1 / true_periods([band])[0]) for band in ring.LAW_BANDS}
    measured[0] = (4.0e9, 7.0e9, 8.0e9)
    table = ring.law_table(law, measured)
    assert len(table) == ring.BANDS
    assert table[0] == (4.0e9, 7.0e9, 8.0e9)
    assert table[3] == pytest.approx(tuple(1 / true_periods([3])[0]), rel=1e-6)
    assert table[30] == pytest.approx(tuple(1 / true_periods([30])[0]), rel=1e-9)


def test_law_table_refuses_a_period_below_zero():
    law = np.zeros((8, 3))
    law[0] = 100e-12
    law[4:6] = -80e-12
    with pytest.raises(MeasureError):
        ring.law_table(law, {})


def test_periods_of_frequencies():
    assert ring.periods_of([4e9, 5e9]) == pytest.approx([250e-12, 200e-12])
    for garbled in ([4e9, 0.0], [4e9, np.nan], [-4e9, 5e9]):
        with pytest.raises(MeasureError):
            ring.periods_of(garbled)


# Sweep runs

def test_sweep_segments_hold_enough_cycles_of_the_slowest_corner():
    for band in (0, 16, 31):
        segments = ring.sweep_segments(band)
        assert [length - window for length, window in segments] == pytest.approx(ring.SWEEP_SETTLE)
        for (_, window), volt in zip(segments, ring.SWEEP_VOLTS):
            least = ring.LEAST_SHARE[volt] * ring.TT_PRESET_GHZ[band] * 1e9
            assert window * least >= ring.SWEEP_CYCLES - 1e-9
            assert window >= ring.SWEEP_WINDOW_MIN


def test_sweep_segments_of_known_bands():
    # band 31 at 0.20 V: 1.6 cycles at 0.4 of 2.63 GHz
    assert ring.sweep_segments(31)[2][1] == pytest.approx(1.6 / (0.4 * 2.63e9))
    assert ring.sweep_segments(0)[0][1] == pytest.approx(ring.SWEEP_WINDOW_MIN)
    assert ring.sweep_segments(0)[2][1] == pytest.approx(1.6 / (0.4 * 7.54e9))


def test_sweep_starts_at_the_high_end():
    assert ring.SWEEP_VOLTS == (0.45, 0.325, 0.20)


class RawFolders:
    """Stands in for Folders, handing back a raw file written by the test"""

    corner_name = "tt_25c"

    def __init__(self, path):
        self.path = path

    def bench(self, template, name, **params):
        return "", self.path


def write_raw(path, names, values):
    lines = ["Title: bias", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
             "No. Points: 2", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(2):
        lines.append(f" {point}\t{point * 1e-12:g}")
        lines += [f"\t{value:g}" for value in values]
    path.write_text("\n".join(lines) + "\n")


BIAS_NAMES = ["v(vbp)", "v(vbn)", "v(vbpcp)", "v(vbncp)", "v(xbias.sum)", "v(n.xbias.nbna#di)", "v(p0)"]


def test_bias_start_sets_the_bias_and_the_supplies(tmp_path):
    path = tmp_path / "bias.raw"
    write_raw(path, BIAS_NAMES, [0.4317, 0.3187, 0.3508, 0.3446, 0.4697, 0.05, 0.3])
    lines = ring.bias_start(RawFolders(path), 0.2)
    text = " ".join(lines)
    assert all(line.startswith(".ic ") for line in lines)
    assert "v(vbp)=0.4317" in text and "v(xbias.sum)=0.4697" in text
    assert "v(vctrl)=0.2" in text and "v(vdd)=0.7" in text
    assert "v(xloads.xselgen.armedmasterb)=0" in text
    assert "#" not in text and "v(p0)" not in text


def test_bias_start_refuses_a_run_without_the_bias(tmp_path):
    path = tmp_path / "bias.raw"
    write_raw(path, BIAS_NAMES[1:], [0.3187, 0.3508, 0.3446, 0.4697, 0.05, 0.3])
    with pytest.raises(spice.SimulationError):
        ring.bias_start(RawFolders(path), 0.2)
    path.write_text("garbage\n")
    with pytest.raises(spice.SimulationError):
        ring.bias_start(RawFolders(path), 0.2)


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


# Lock point from the table

def test_table_guess_picks_the_band_and_interpolates():
    table = [(5.0e9, 8.0e9, 9.0e9), (4.0e9, 6.0e9, 7.0e9), (3.0e9, 4.5e9, 5.5e9)]
    band, control = ring.table_guess(4.6875e9, table)
    assert band == 2
    assert control == pytest.approx(0.325 + 0.125 * (4.6875 - 4.5) / 1.0)
    band, control = ring.table_guess(6.5e9, table)
    assert band == 1
    assert control == pytest.approx(0.325 + 0.125 * 0.5)


def test_table_guess_refuses_a_target_out_of_reach():
    with pytest.raises(spice.SimulationError):
        ring.table_guess(12e9, [(5.0e9, 8.0e9, 9.0e9), (4.0e9, 6.0e9, 7.0e9)])


@pytest.mark.parametrize("nominal, target, expected", [(4.6e9, 4.6875e9, 0.30 + 0.0875 / 4.6 / 2.0),
                                                       (4.8e9, 4.6875e9, 0.30 - 0.1125 / 4.8 / 2.0)])
def test_refined_control_steps_towards_the_target_either_side(nominal, target, expected):
    point = {"lock_ghz": nominal / 1e9, "kf_per_v": 2.0}
    assert ring.refined_control(target, 0.30, point) == pytest.approx(expected)


@pytest.mark.parametrize("point", [{"lock_ghz": 4.6, "kf_per_v": -2.0}, {"lock_ghz": 4.6, "kf_per_v": 0.0},
                                   {"lock_ghz": float("nan"), "kf_per_v": 2.0}, {"lock_ghz": 0.0, "kf_per_v": 2.0}])
def test_refined_control_refuses_a_falling_or_garbled_run(point):
    with pytest.raises(MeasureError):
        ring.refined_control(4.6875e9, 0.30, point)


# Model's band table

def fake_table(scale, span=(0.7, 1.2)):
    """Every band's (low, preset, high) in Hz: the tt_25c presets scaled, the window ends about them."""
    return {band: (span[0] * scale * preset * 1e9, scale * preset * 1e9, span[1] * scale * preset * 1e9)
            for band, preset in enumerate(ring.TT_PRESET_GHZ)}


def test_tuned_choice_takes_the_nearest_reaching_band():
    table = fake_table(1.0)
    measured = {band: table[band] for band in (9, 10, 11)}
    assert ring.tuned_choice(4.6875e9, measured) == 11
    assert ring.tuned_choice(4.88e9, measured) == 10
    assert ring.tuned_choice(4.6875e9, {}) is None
    assert ring.tuned_choice(20e9, measured) is None


def test_tuned_choice_in_either_order_of_tuning():
    table = fake_table(1.0)
    forward = {band: table[band] for band in (9, 10, 11)}
    backward = {band: table[band] for band in (11, 10, 9)}
    assert ring.tuned_choice(4.79e9, forward) == ring.tuned_choice(4.79e9, backward) == 10


def test_bands_to_tune_guesses_from_the_scaled_table_first():
    # 4.6875 GHz lies nearest band 11 at tt_25c and nearest band 5 at 0.78 of it (5.99 GHz)
    assert ring.bands_to_tune([4.6875e9], {}, 1.0) == [11]
    assert ring.bands_to_tune([4.6875e9], {}, 0.78) == [5]
    assert ring.bands_to_tune([2.5e9, 4.6875e9], {}, 1.0) == [11, 31]


def test_bands_to_tune_surrounds_the_guess_once_it_is_tuned():
    table = fake_table(1.0)
    assert ring.bands_to_tune([4.6875e9], {11: table[11]}, 1.0) == [10, 12]
    assert ring.bands_to_tune([2.5e9], {31: table[31]}, 1.0) == [30]


def test_bands_to_tune_adds_the_missing_neighbour():
    table = fake_table(1.0)
    measured = {band: table[band] for band in (11, 12)}
    assert ring.bands_to_tune([4.6875e9], measured, 1.0) == [10]
    measured[10] = table[10]
    assert ring.bands_to_tune([4.6875e9], measured, 1.0) == []


def test_bands_to_tune_refuses_a_bad_scale():
    with pytest.raises(MeasureError):
        ring.bands_to_tune([4.6875e9], {}, 0.0)


@pytest.mark.parametrize("scale, prior", [(0.78, 1.0), (0.78, 0.75), (1.0, 0.75), (1.0, 1.05), (1.2, 1.0),
                                          (0.6, 1.2)])
def test_tuning_rounds_find_the_band_of_the_whole_table(scale, prior):
    table = fake_table(scale)
    targets = [2.5e9, 4.6875e9]
    measured, guess = {}, prior
    for _ in range(ring.MODEL_ROUNDS):
        wanted = ring.bands_to_tune(targets, measured, guess)
        if not wanted:
            break
        measured |= {band: table[band] for band in wanted}
        guess = ring.table_scale(measured)
    assert ring.bands_to_tune(targets, measured, guess) == []
    low, preset, high = (np.array([table[band][index] for band in range(ring.BANDS)]) for index in range(3))
    for target in targets:
        whole = ring.nearest_band(target, preset, low, high)
        assert ring.tuned_choice(target, measured) == whole
        assert {band for band in (whole - 1, whole + 1) if 0 <= band < ring.BANDS} <= set(measured)
    assert len(measured) <= 9


def test_table_scale_of_known_bands():
    table = fake_table(0.8)
    assert ring.table_scale({band: table[band] for band in (3, 20)}) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        ring.table_scale({})


def test_falling_sees_a_band_out_of_order():
    table = fake_table(1.0)
    measured = {band: table[band] for band in (4, 5, 6)}
    assert ring.falling(measured)
    measured[5] = (table[5][0], table[3][1], table[5][2])
    assert not ring.falling(measured)
    with pytest.raises(MeasureError):
        ring.falling({4: (1e9, np.nan, 2e9), 5: (1e9, 1.5e9, 2e9)})


def test_neighbours_stop_at_the_ends():
    assert ring.neighbours(0) == {1}
    assert ring.neighbours(31) == {30}
    assert ring.neighbours(10) == {9, 11}


# Mux paths

def path_record(period, fall_ps, rise_ps, start=0.1 * NS, stop=1.2 * NS, missing=None):
    """A differential input toggling every half period, and an inverted output that follows its
    rises after fall_ps and its falls after rise_ps."""
    time_s = grid(stop + period)
    rises = np.arange(start, stop, period)
    falls = rises + period / 2
    source = 2 * logic_wave(time_s, rises, falls, SUPPLY, 8 * PS) - SUPPLY
    out_falls = rises + fall_ps * PS
    out_rises = falls + rise_ps * PS
    if missing is not None:
        out_falls = np.delete(out_falls, missing)
        out_rises = np.delete(out_rises, missing)
    output = 2 * logic_wave(time_s, out_rises, out_falls, SUPPLY, 8 * PS) - SUPPLY
    return time_s, source, output


@pytest.mark.parametrize("fall_ps, rise_ps", [(25.0, 31.0), (31.0, 25.0)])
def test_path_delays_known_answer(fall_ps, rise_ps):
    time_s, source, output = path_record(213 * PS, fall_ps, rise_ps)
    delays = ring.path_delays(time_s, source, output, 0.05 * NS, 1.2 * NS)
    assert delays["fall"] == pytest.approx(fall_ps * PS, abs=0.05 * PS)
    assert delays["rise"] == pytest.approx(rise_ps * PS, abs=0.05 * PS)


def test_path_delays_use_only_the_window():
    time_s, source, output = path_record(213 * PS, 25.0, 31.0)
    late = time_s > 0.7 * NS
    output = np.where(late, -output, output)
    delays = ring.path_delays(time_s, source, output, 0.05 * NS, 0.6 * NS)
    assert delays["fall"] == pytest.approx(25 * PS, abs=0.05 * PS)


def test_path_delays_refuse_an_output_that_misses_an_edge():
    time_s, source, output = path_record(213 * PS, 25.0, 31.0, missing=2)
    with pytest.raises(MeasureError, match="no output"):
        ring.path_delays(time_s, source, output, 0.05 * NS, 1.2 * NS)


def test_path_delays_refuse_a_flat_input():
    time_s, source, output = path_record(213 * PS, 25.0, 31.0)
    with pytest.raises(MeasureError, match="no input"):
        ring.path_delays(time_s, np.full(time_s.size, SUPPLY), output, 0.05 * NS, 1.2 * NS)


def test_path_delays_see_a_non_inverting_output():
    time_s, source, _ = path_record(213 * PS, 25.0, 31.0)
    with pytest.raises(MeasureError, match="no output"):
        ring.path_delays(time_s, source, np.roll(source, 20), 0.05 * NS, 1.2 * NS)


@pytest.mark.parametrize("reference, feedback, worst", [
    ({"fall": 25e-12, "rise": 25e-12}, {"fall": 32.5e-12, "rise": 30e-12}, 7.5),
    ({"fall": 32.5e-12, "rise": 30e-12}, {"fall": 25e-12, "rise": 25e-12}, 7.5),
    ({"fall": 20e-12, "rise": 31e-12}, {"fall": 22e-12, "rise": 27e-12}, 4.0),
])
def test_skew_figures_sign_and_worst(reference, feedback, worst):
    figures = ring.skew_figures(reference, feedback)
    assert figures["mux_skew_fall_ps"] == pytest.approx((reference["fall"] - feedback["fall"]) * 1e12)
    assert figures["mux_skew_rise_ps"] == pytest.approx((reference["rise"] - feedback["rise"]) * 1e12)
    assert figures["mux_skew_ps"] == pytest.approx(worst)
    assert figures["mux_ref_fall_ps"] == pytest.approx(reference["fall"] * 1e12)


@pytest.mark.parametrize("feedback", [{"fall": 30e-12}, {"fall": 30e-12, "rise": float("nan")},
                                      {"fall": 30e-12, "rise": -1e-12}])
def test_skew_figures_refuse_a_missing_delay(feedback):
    with pytest.raises(MeasureError, match="feedback"):
        ring.skew_figures({"fall": 25e-12, "rise": 25e-12}, feedback)


# Saved band table

def saved_rows(path, rows=ring.BANDS, garble=None):
    table = [(4e9 - 50e6 * band, 6e9 - 80e6 * band, 7e9 - 90e6 * band) for band in range(rows)]
    ring.write_bands(path, table, {0, 1})
    if garble:
        text = path.read_text().splitlines()
        text[3] = text[3].replace(text[3].split(",")[4], garble)
        path.write_text("\n".join(text) + "\n")
    return table


def test_read_bands_gives_back_the_table(tmp_path):
    table = saved_rows(tmp_path / "ring_bands.csv")
    found = ring.read_bands(tmp_path / "ring_bands.csv")
    assert np.allclose(found, table, rtol=1e-4)


@pytest.mark.parametrize("rows, garble, message", [(31, None, "31 bands"), (32, "fast", "garbled"),
                                                   (32, "-1.0", "not positive")])
def test_read_bands_refuses_a_short_or_garbled_table(tmp_path, rows, garble, message):
    saved_rows(tmp_path / "ring_bands.csv", rows, garble)
    with pytest.raises(MeasureError, match=message):
        ring.read_bands(tmp_path / "ring_bands.csv")


def test_saved_table_takes_the_newest_run(tmp_path, monkeypatch):
    older, newer = tmp_path / "signoff.csv", tmp_path / "direct.csv"
    saved_rows(older)
    table = [(3e9, 5e9, 6e9)] * ring.BANDS
    ring.write_bands(newer, table, set())
    import os
    os.utime(older, (1, 1))
    monkeypatch.setattr(ring, "saved_tables", lambda corner_name: [older, newer])
    found, source = ring.saved_table("tt_25c")
    assert source == newer and found[0] == pytest.approx((3e9, 5e9, 6e9))
    os.utime(newer, (0, 0))
    assert ring.saved_table("tt_25c")[1] == older


def test_saved_table_fails_without_a_ring_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "saved_tables", lambda corner_name: [tmp_path / "none.csv"])
    with pytest.raises(spice.SimulationError, match="no ring bench run at ss_125c"):
        ring.saved_table("ss_125c")


def test_slow_lock_windows_hold_three_periods_at_n_8():
    print("each window of the N = 8 lock run against three periods of 2.5 GHz")
    windows = ring.segment_windows(ring.SLOW_LOCK_SEGMENTS)
    assert len(windows) == len(ring.LOCK_SEGMENTS)
    assert all(stop - start >= 3 / 2.5e9 - 1e-15 for start, stop in windows)
