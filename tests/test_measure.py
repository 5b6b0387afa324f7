"""Waveform measurement tests"""

import numpy as np
import pytest

import measure
from measure import MeasureError

PS = 1e-12
T_REF = 3.2e-9
N = 15
T = T_REF / N
START = 1e-9


# Trapezoid clock on an uneven time grid

def trapezoid_clock(starts, high=70 * PS, edge=20 * PS, swing=0.7, step=1.3 * PS):
    corners_time, corners_value = [0.0], [0.0]
    for start in starts:
        corners_time += [start, start + edge, start + edge + high, start + 2 * edge + high]
        corners_value += [0.0, swing, swing, 0.0]
    end = starts[-1] + 3 * edge + high
    grid = np.arange(0.0, end, step)
    grid = grid + 0.4 * step * np.sin(np.arange(grid.size))
    grid = np.sort(np.clip(grid, 0.0, end))
    return grid, np.interp(grid, corners_time, corners_value)


STARTS = [100 * PS + 200 * PS * k for k in range(5)]


def test_crossings_rise_and_fall_at_half_swing():
    time, signal = trapezoid_clock(STARTS)
    rise = measure.crossings(time, signal, 0.35, "rise")
    fall = measure.crossings(time, signal, 0.35, "fall")
    assert rise == pytest.approx(np.array(STARTS) + 10 * PS, abs=1e-16)
    assert fall == pytest.approx(np.array(STARTS) + 100 * PS, abs=1e-16)


def test_crossings_interpolate_inside_the_ramp():
    time, signal = trapezoid_clock(STARTS)
    rise = measure.crossings(time, signal, 0.175, "rise")
    fall = measure.crossings(time, signal, 0.175, "fall")
    assert rise == pytest.approx(np.array(STARTS) + 5 * PS, abs=1e-16)
    assert fall == pytest.approx(np.array(STARTS) + 105 * PS, abs=1e-16)


def test_crossings_default_edge_is_rise():
    time, signal = trapezoid_clock(STARTS)
    assert measure.crossings(time, signal, 0.35) == pytest.approx(
        measure.crossings(time, signal, 0.35, "rise"), abs=0)


def test_crossings_sample_on_the_level_counts_once():
    edges = measure.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.35, 0.7, 0.7], 0.35)
    assert edges.tolist() == [1.0]


def test_crossings_accept_a_repeated_time_point():
    edges = measure.crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.6, 0.7], 0.4)
    assert edges.tolist() == [1.0]


@pytest.mark.parametrize("time, signal, message", [
    (None, [0.0, 1.0], "missing"),
    ([], [], "values"),
    ([0.0], [0.0], "values"),
    ([0.0, 1.0, np.nan], [0.0, 1.0, 0.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "NaN"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "backwards"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "samples"),
    (["a", "b"], [0.0, 1.0], "numeric"),
    ([[0.0, 1.0]], [[0.0, 1.0]], "dimensional"),
])
def test_crossings_refuse_bad_input(time, signal, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(time, signal, 0.5)


def test_crossings_refuse_a_flat_signal():
    with pytest.raises(MeasureError, match="no rise edge"):
        measure.crossings([0.0, 1.0, 2.0], [0.2, 0.2, 0.2], 0.35)


def test_crossings_refuse_a_missing_fall():
    with pytest.raises(MeasureError, match="no fall edge"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 0.7], 0.35, "fall")


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_crossings_refuse_a_missing_level():
    with pytest.raises(MeasureError, match="level"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], None)


# Periods

def test_periods_of_a_5_ghz_clock():
    edges = [0.0, 200 * PS, 400 * PS, 600 * PS]
    assert measure.periods(edges) == pytest.approx([200 * PS] * 3, rel=1e-12)
    assert measure.mean_period(edges) == pytest.approx(200 * PS, rel=1e-12)
    assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-12)


def test_periods_keep_their_order():
    edges = [0.0, 100 * PS, 400 * PS]
    assert measure.periods(edges) == pytest.approx([100 * PS, 300 * PS], rel=1e-12)
    assert measure.mean_period(edges) == pytest.approx(200 * PS, rel=1e-12)


def test_periods_from_crossings():
    time, signal = trapezoid_clock(STARTS)
    for edge in ("rise", "fall"):
        edges = measure.crossings(time, signal, 0.35, edge)
        assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-9)


@pytest.mark.parametrize("edges", [None, [], [1e-9], [0.0, 2e-10, 1e-10], [0.0, 1e-10, 1e-10],
                                   [0.0, np.nan, 1e-10], "edges"])
def test_periods_refuse_bad_edges(edges):
    for function in (measure.periods, measure.mean_period, measure.frequency):
        with pytest.raises(MeasureError):
            function(edges)


# Band table

def test_band_table_known_overlap():
    table = measure.band_table([4.0, 3.2, 2.2], [5.2, 4.4, 3.5])
    assert table["fmin"] == pytest.approx(2.2)
    assert table["fmax"] == pytest.approx(5.2)
    assert table["overlap_pct"] == pytest.approx(100 * 0.3 / 3.2, abs=1e-9)
    assert table["worst_pair"] == (2, 1)


@pytest.mark.parametrize("lo, hi, least, pair", [
    ([4.0, 3.2, 2.2], [5.2, 4.6, 3.3], 100 * 0.1 / 3.2, (2, 1)),
    ([4.0, 3.2, 2.2], [5.2, 4.1, 3.7], 100 * 0.1 / 4.0, (1, 0)),
])
def test_band_table_worst_pair_slow_or_fast_end(lo, hi, least, pair):
    table = measure.band_table(lo, hi)
    assert table["overlap_pct"] == pytest.approx(least, abs=1e-9)
    assert table["worst_pair"] == pair


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1], [1, 3, 0, 2]])
def test_band_table_any_order(order):
    lo = np.array([4.2, 3.5, 2.9, 2.2])
    hi = np.array([5.3, 4.4, 3.6, 3.1])
    table = measure.band_table(lo[order], hi[order])
    assert table["overlap_pct"] == pytest.approx(100 * (3.6 - 3.5) / 3.5, abs=1e-9)
    assert [order[index] for index in table["worst_pair"]] == [2, 1]
    assert table["fmin"] == pytest.approx(2.2)
    assert table["fmax"] == pytest.approx(5.3)
    assert len(table["pairs"]) == 3


def test_band_table_gap_is_negative():
    table = measure.band_table([4.0, 3.0], [5.0, 3.8])
    assert table["overlap_pct"] == pytest.approx(-5.0, abs=1e-9)
    assert table["worst_pair"] == (1, 0)


@pytest.mark.parametrize("lo, hi, message", [
    (None, [5.0, 3.8], "missing"),
    ([4.0], [5.0], "values"),
    ([4.0, 3.0], [5.0, 3.8, 2.0], "low ends"),
    ([4.0, np.nan], [5.0, 3.8], "NaN"),
    ([4.0, 3.0], [5.0, 2.8], "does not rise"),
    ([4.0, 0.0], [5.0, 3.8], "positive"),
    ([4.0, "fast"], [5.0, 3.8], "numeric"),
])
def test_band_table_refuses_bad_input(lo, hi, message):
    with pytest.raises(MeasureError, match=message):
        measure.band_table(lo, hi)


# Injected-cycle jitter

def injected_clock(offsets, cycles=12, n=N, lead=10 * PS):
    """CLKOUT rising edges whose cycle at each position p is T + offsets[p] long.

    Each block of n cycles starts lead before its REF edge, so the cycle at position p ends on
    edge p at or after the REF edge, counting from 0.
    """
    offsets = np.asarray(offsets, dtype=float)
    assert abs(offsets.sum()) < 1e-24
    ref = START + T_REF * np.arange(cycles + 1)
    lengths = np.tile(T + offsets, cycles)
    clk = ref[0] - lead + np.concatenate([[0.0], np.cumsum(lengths)])
    return clk, ref


def offsets_with(picked, n=N):
    offsets = np.zeros(n)
    for position, value in picked.items():
        offsets[position] = value
    rest = [p for p in range(n) if p not in picked]
    offsets[rest] = -offsets.sum() / len(rest)
    return offsets


@pytest.mark.parametrize("dj", [3 * PS, -3 * PS])
def test_dj_with_a_path_delay(dj):
    offsets = offsets_with({4: dj})
    clk, ref = injected_clock(offsets)
    delay = clk[5] - ref[0] - 5 * PS
    result = measure.injected_cycle_dj(clk, ref, N, delay=delay)
    assert result["dj_signed_ps"] == pytest.approx(dj / PS, abs=1e-6)
    assert result["dj_ps"] == pytest.approx(3.0, abs=1e-6)
    assert result["mean_cycle_ps"] == pytest.approx(T / PS, abs=1e-6)
    assert result["dj_cycles_ps"] == pytest.approx([dj / PS] * 12, abs=1e-6)


def test_dj_delay_picks_the_edge_at_or_after():
    offsets = offsets_with({4: 3 * PS})
    clk, ref = injected_clock(offsets)
    late = clk[5] - ref[0] + 5 * PS
    result = measure.injected_cycle_dj(clk, ref, N, delay=late)
    assert result["dj_signed_ps"] == pytest.approx(offsets[5] / PS, abs=1e-6)


@pytest.mark.parametrize("large, small", [(0, N - 1), (N - 1, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_dj_without_delay_picks_the_largest_position(large, small, sign):
    offsets = offsets_with({large: sign * 4 * PS, small: 2 * PS})
    clk, ref = injected_clock(offsets)
    result = measure.injected_cycle_dj(clk, ref, N)
    assert result["position"] == large
    assert result["dj_signed_ps"] == pytest.approx(sign * 4, abs=1e-6)
    assert result["dj_ps"] == pytest.approx(4.0, abs=1e-6)


def test_dj_keeps_the_last_cycles():
    offsets = offsets_with({4: 3 * PS})
    clk, ref = injected_clock(offsets, cycles=12)
    delay = clk[5] - ref[0] - 5 * PS
    result = measure.injected_cycle_dj(clk, ref, N, delay=delay, cycles=5)
    assert result["cycles"] == 5
    assert result["dj_ps"] == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(MeasureError, match="needed"):
        measure.injected_cycle_dj(clk, ref, N, delay=delay, cycles=40)


@pytest.mark.parametrize("clk, ref, n, message", [
    (None, [0.0, T_REF], N, "missing"),
    ([], [0.0, T_REF], N, "values"),
    ([0.0, T, 2 * T, np.nan], [0.0, T_REF], N, "NaN"),
    ([0.0, 2 * T, T], [0.0, T_REF], N, "increasing"),
    ([0.0, T, 2 * T], [0.0], N, "values"),
    ([0.0, T, 2 * T], [0.0, T_REF], 0, "positive integer"),
    ([0.0, T, 2 * T], [0.0, T_REF], 2.5, "positive integer"),
])
def test_dj_refuses_bad_input(clk, ref, n, message):
    with pytest.raises(MeasureError, match=message):
        measure.injected_cycle_dj(clk, ref, n)


def test_dj_refuses_a_record_without_whole_cycles():
    clk = START + T * np.arange(10)
    ref = START + T_REF * np.arange(3)
    with pytest.raises(MeasureError, match="whole injected cycle"):
        measure.injected_cycle_dj(clk, ref, N)


# Lock decision

PHASE = 60 * PS
REFD_DELAY = 70 * PS
CYCLES = 20
FIRST_JUDGED = CYCLES - 16


def loop_record(counts=None, errors=None, phase=PHASE, short=None, vctrl=None, jitter=0.0):
    """A loop run of CYCLES REF cycles, of which the last 16 are judged."""
    counts = counts or {}
    ref = START + T_REF * np.arange(CYCLES + 1)
    end = ref[-1] + T_REF / 2

    # Place CLKOUT edges, each cycle evenly split
    rise = []
    for k in range(CYCLES + 1):
        m = counts.get(k, N)
        rise += [ref[k] + phase + j * T_REF / m for j in range(m)]
    rise = np.array(rise)
    rise = rise[rise < end]
    rise = rise + jitter * np.where(np.arange(rise.size) % 2, 1.0, -1.0)
    spacing = np.diff(np.append(rise, rise[-1] + T))
    fall = rise + spacing / 2
    if short is not None:
        index = np.searchsorted(rise, ref[short])
        fall[index] = rise[index] + 0.35 * T

    # Place REFD and DIV
    refd = ref + REFD_DELAY
    error = np.full(ref.size, 3 * PS)
    for k, value in (errors or {}).items():
        error[k] = value
    div = refd + error

    # Sample VCTRL
    time = np.arange(0.0, end, 50 * PS)
    control = 0.33 + 0.01 * np.sin(time / 7e-9)
    for (begin, stop), value in (vctrl or {}).items():
        control[(time >= begin) & (time <= stop)] = value
    return dict(clk_rise=rise, clk_fall=fall, ref_edges=ref, div_edges=div, refd_edges=refd,
                vctrl_time=time, vctrl=control, n=N)


def ref_edge(k):
    return START + T_REF * k


def test_lock_clean_record():
    result = measure.lock_decision(**loop_record())
    assert result["locked"] == 1.0
    assert result["count_ok"] == 1.0
    assert result["vctrl_ok"] == 1.0
    assert result["cycles_judged"] == 16
    assert result["counts"] == [N] * 16
    assert result["min_half_period_ratio"] == pytest.approx(0.5, abs=1e-6)
    assert result["max_abs_err_ps"] == pytest.approx(3.0, abs=1e-6)
    assert result["max_err_step_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["errors_ps"] == pytest.approx([3.0] * 16, abs=1e-6)
    assert 0.32 <= result["vctrl_min_v"] < result["vctrl_max_v"] <= 0.34


def test_lock_edges_on_the_ref_edges():
    result = measure.lock_decision(**loop_record(phase=0.0, jitter=0.2 * PS))
    assert result["counts"] == [N] * 16
    assert result["locked"] == 1.0


@pytest.mark.parametrize("cycle", [FIRST_JUDGED, CYCLES - 1])
def test_lock_one_extra_edge(cycle):
    result = measure.lock_decision(**loop_record(counts={cycle: N + 1}))
    assert result["count_ok"] == 0.0
    assert result["locked"] == 0.0
    assert sorted(result["counts"]) == [N] * 15 + [N + 1]
    assert result["min_half_period_ratio"] > 0.4


def test_lock_one_missing_edge():
    result = measure.lock_decision(**loop_record(counts={10: N - 1}))
    assert result["count_ok"] == 0.0
    assert result["locked"] == 0.0


def test_lock_ignores_cycles_before_the_judged_ones():
    result = measure.lock_decision(**loop_record(counts={FIRST_JUDGED - 2: N + 1},
                                                 errors={FIRST_JUDGED - 2: 30 * PS}))
    assert result["locked"] == 1.0


@pytest.mark.parametrize("cycle", [FIRST_JUDGED + 1, CYCLES - 1])
def test_lock_error_step_of_2_ps(cycle):
    errors = {k: 5 * PS for k in range(cycle, CYCLES + 1)}
    result = measure.lock_decision(**loop_record(errors=errors))
    assert result["max_err_step_ps"] == pytest.approx(2.0, abs=1e-6)
    assert result["max_abs_err_ps"] == pytest.approx(5.0, abs=1e-6)
    assert result["locked"] == 0.0


@pytest.mark.parametrize("value", [12 * PS, -12 * PS])
def test_lock_error_of_12_ps(value):
    errors = {k: value for k in range(CYCLES + 1)}
    result = measure.lock_decision(**loop_record(errors=errors))
    assert result["max_abs_err_ps"] == pytest.approx(12.0, abs=1e-6)
    assert result["max_err_step_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["locked"] == 0.0


@pytest.mark.parametrize("value", [9.9 * PS, -9.9 * PS])
def test_lock_error_just_inside_passes(value):
    errors = {k: value for k in range(CYCLES + 1)}
    result = measure.lock_decision(**loop_record(errors=errors))
    assert result["locked"] == 1.0


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_drifting_error(sign):
    errors = {k: sign * 0.8 * PS * (k - FIRST_JUDGED) for k in range(CYCLES + 1)}
    result = measure.lock_decision(**loop_record(errors=errors))
    expected = [sign * 0.8 * k for k in range(16)]
    assert result["errors_ps"] == pytest.approx(expected, abs=1e-6)
    assert result["max_abs_err_ps"] == pytest.approx(12.0, abs=1e-6)
    assert result["max_err_step_ps"] == pytest.approx(0.8, abs=1e-6)
    assert result["locked"] == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_small_drift_passes(sign):
    errors = {k: sign * 0.5 * PS * (k - FIRST_JUDGED) for k in range(CYCLES + 1)}
    result = measure.lock_decision(**loop_record(errors=errors))
    assert result["errors_ps"][-1] == pytest.approx(sign * 7.5, abs=1e-6)
    assert result["locked"] == 1.0


def test_lock_error_sign_follows_div_minus_refd():
    record = loop_record()
    record["div_edges"], record["refd_edges"] = (record["refd_edges"] - 3 * PS,
                                                 record["refd_edges"])
    result = measure.lock_decision(**record)
    assert result["errors_ps"] == pytest.approx([-3.0] * 16, abs=1e-6)


@pytest.mark.parametrize("value, field", [(0.19, "vctrl_min_v"), (0.46, "vctrl_max_v")])
def test_lock_vctrl_leaves_the_window(value, field):
    dip = {(ref_edge(FIRST_JUDGED + 5), ref_edge(FIRST_JUDGED + 5) + 0.2e-9): value}
    result = measure.lock_decision(**loop_record(vctrl=dip))
    assert result[field] == pytest.approx(value)
    assert result["vctrl_ok"] == 0.0
    assert result["locked"] == 0.0


def test_lock_vctrl_outside_before_the_judged_cycles():
    dip = {(ref_edge(1), ref_edge(2)): 0.1}
    result = measure.lock_decision(**loop_record(vctrl=dip))
    assert result["vctrl_ok"] == 1.0
    assert result["locked"] == 1.0


@pytest.mark.parametrize("cycle", [FIRST_JUDGED + 1, CYCLES - 1])
def test_lock_short_half_period(cycle):
    result = measure.lock_decision(**loop_record(short=cycle))
    assert result["min_half_period_ratio"] == pytest.approx(0.35, abs=1e-6)
    assert result["count_ok"] == 1.0
    assert result["locked"] == 0.0


def test_lock_too_few_cycles():
    record = loop_record()
    record["ref_edges"] = record["ref_edges"][-12:]
    with pytest.raises(MeasureError, match="16 are needed"):
        measure.lock_decision(**record)


def test_lock_record_ending_early():
    record = loop_record()
    keep = record["vctrl_time"] < ref_edge(10)
    record["vctrl_time"], record["vctrl"] = record["vctrl_time"][keep], record["vctrl"][keep]
    with pytest.raises(MeasureError, match="whole REF cycles"):
        measure.lock_decision(**record)


@pytest.mark.parametrize("field, value, message", [
    ("div_edges", [], "values"),
    ("refd_edges", None, "missing"),
    ("vctrl", "garbled", "numeric"),
    ("clk_rise", [1e-9, np.nan], "NaN"),
    ("ref_edges", [2e-9, 1e-9], "increasing"),
    ("n", 0, "positive integer"),
])
def test_lock_refuses_bad_input(field, value, message):
    record = loop_record()
    record[field] = value
    with pytest.raises(MeasureError, match=message):
        measure.lock_decision(**record)


def test_lock_refuses_nan_in_vctrl():
    record = loop_record()
    record["vctrl"] = record["vctrl"].copy()
    record["vctrl"][100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.lock_decision(**record)


# Supply power

def test_power_of_a_constant_draw():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full(time.size, -1e-3)
    assert measure.power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7, rel=1e-12)
    assert measure.power_mw(time, -current, 0.7, 1e-9, 9e-9) == pytest.approx(-0.7, rel=1e-12)


def test_power_interpolates_the_window_ends():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, -1e-3, -2e-3])
    assert measure.power_mw(time, current, 0.7, 0.5e-9, 1.5e-9) == pytest.approx(0.7, rel=1e-12)
    assert measure.power_mw(time, current, 0.7, 0.0, 0.5e-9) == pytest.approx(0.175, rel=1e-12)


def test_power_weights_by_time_not_samples():
    time = np.concatenate([np.linspace(0.0, 1e-9, 1001), [2e-9, 3e-9, 4e-9]])
    current = np.where(time <= 1e-9, -4e-3, 0.0)
    current[1000] = -4e-3
    expected = 0.7 * (4e-3 * 1e-9 + 0.5 * 4e-3 * 1e-9) / 4e-9 * 1e3
    assert measure.power_mw(time, current, 0.7, 0.0, 4e-9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("time, current, vdd, t0, t1, message", [
    (None, [0.0, 0.0], 0.7, 0.0, 1.0, "missing"),
    ([], [], 0.7, 0.0, 1.0, "values"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.7, 0.0, 1.0, "NaN"),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 0.7, 0.0, 1.0, "backwards"),
    ([0.0, 1.0, 2.0], [0.0, 0.0], 0.7, 0.0, 1.0, "samples"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.7, 1.0, 1.0, "window"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.7, 1.5, 3.0, "window"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.0, 0.0, 1.0, "positive"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], None, 0.0, 1.0, "vdd"),
])
def test_power_refuses_bad_input(time, current, vdd, t0, t1, message):
    with pytest.raises(MeasureError, match=message):
        measure.power_mw(time, current, vdd, t0, t1)
