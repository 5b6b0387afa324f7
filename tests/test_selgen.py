"""Select generator timing tests"""

import numpy as np
import pytest

import measure
import selgen
from spice import SimulationError
from test_blocks import logic_wave

PS = 1e-12
T = 1 / 4.6875e9
VDD = 0.7
PHASES = {"p0": 0, "n1": 45, "p2": 90, "n3": 135, "n0": 180, "p1": 225, "n2": 270, "p3": 315}


def ring_record(divisor=8, sel_gate=5 * PS, selb_gate=5 * PS, tff=28 * PS, current=-50e-6,
                armed=3):
    """Ring phases, SEL/SELB in every armed cycle, DIV after N3 and MOUT after P2."""
    cycles = 2 * divisor + 8
    time = np.arange(0.0, cycles * T, 0.5 * PS)
    record = {"time": time, "i(vdut)": np.full(time.size, current)}

    # Place each phase's rising edges
    rising = {}
    for net, degrees in PHASES.items():
        rises = T * (0.25 + np.arange(cycles - 1) + degrees / 360)
        rising[net] = rises
        record[f"v({net})"] = logic_wave(time, rises, rises + T / 2, VDD)

    # Open SEL while N1 is high, once every divisor cycles
    windows = rising["n1"][armed::divisor]
    record["v(sel)"] = logic_wave(time, windows + sel_gate, windows + T / 2 + sel_gate, VDD)
    record["v(selb)"] = logic_wave(time, windows + T / 2 + selb_gate, windows + selb_gate, VDD)

    # Raise DIV after N3 and MOUT after P2, one cycle each
    divide = rising["n3"][armed::divisor] + tff
    record["v(div)"] = logic_wave(time, divide, divide + T, VDD)
    modulus = rising["p2"][armed::divisor] + 25 * PS
    record["v(mout)"] = logic_wave(time, modulus, modulus + T, VDD)
    return record


# Clearance

@pytest.mark.parametrize("select", [[12.0, 47.0], [47.0, 12.0]])
def test_clearance_is_the_least_distance(select):
    assert selgen.clearance(select, [0.0, 40.0, 100.0]) == pytest.approx(7.0)


def test_clearance_looks_both_ways():
    assert selgen.clearance([30.0], [0.0, 36.0]) == pytest.approx(6.0)
    assert selgen.clearance([30.0], [24.0, 100.0]) == pytest.approx(6.0)


@pytest.mark.parametrize("select, feedback", [([], [1.0]), ([1.0], [])])
def test_clearance_refuses_empty_edges(select, feedback):
    with pytest.raises(SimulationError, match="no select or feedback"):
        selgen.clearance(select, feedback)


# Timing record

@pytest.mark.parametrize("divisor", [8, 15])
def test_timing_of_a_clean_record(divisor):
    result = selgen.timing(ring_record(divisor), T, VDD, divisor)
    assert result["clear"] == pytest.approx(T / 4 / PS - 5, abs=0.01)
    assert result["clear_pair"] == pytest.approx(T / 4 / PS - 5, abs=0.01)
    assert result["gate"] == pytest.approx(5, abs=0.01)
    assert result["target"] == pytest.approx(T / 4 / PS - 10, abs=1e-9)
    assert result["width"] == pytest.approx(T / 2 / PS, abs=0.01)
    assert result["half_period"] == pytest.approx(T / 2 / PS, abs=1e-9)
    assert result["tff"] == pytest.approx(28, abs=0.01)
    assert result["div_path"] == pytest.approx(28, abs=0.01)
    assert result["count_ok"] is True
    assert result["counts"] == [divisor] * len(result["counts"]) and result["counts"]
    assert result["power"] == pytest.approx(VDD * 50e-6, rel=1e-6)


@pytest.mark.parametrize("sel_gate, selb_gate", [(5 * PS, 7 * PS), (7 * PS, 5 * PS)])
def test_timing_takes_the_later_gate_and_the_pair_midpoint(sel_gate, selb_gate):
    result = selgen.timing(ring_record(sel_gate=sel_gate, selb_gate=selb_gate), T, VDD, 8)
    assert result["gate"] == pytest.approx(7, abs=0.01)
    assert result["clear"] == pytest.approx(T / 4 / PS - 7, abs=0.01)
    assert result["clear_pair"] == pytest.approx(T / 4 / PS - 6, abs=0.01)


def test_timing_catches_a_wrong_divisor():
    result = selgen.timing(ring_record(8), T, VDD, 9)
    assert result["count_ok"] is False


def test_timing_refuses_a_dead_div():
    record = ring_record()
    record["v(div)"] = np.zeros(record["time"].size)
    with pytest.raises(measure.MeasureError, match="no rise edge"):
        selgen.timing(record, T, VDD, 8)


def test_timing_refuses_a_missing_net():
    record = ring_record()
    del record["v(selb)"]
    with pytest.raises(measure.MeasureError, match="selb"):
        selgen.timing(record, T, VDD, 8)


# Block figures

def run_result(clear, clear_pair, gate, width, tff, count_ok=True, target=43.3, power=4e-5):
    return {"clear": clear, "clear_pair": clear_pair, "gate": gate, "target": target,
            "width": width, "half_period": 106.7, "tff": tff, "div_path": tff - 1.0,
            "count_ok": count_ok, "power": power}


@pytest.mark.parametrize("swap", [False, True])
def test_summary_picks_the_worst_run(swap):
    first = run_result(46.0, 48.8, 4.8, 103.4, 28.2)
    second = run_result(44.0, 47.5, 6.1, 108.0, 30.5)
    if swap:
        first, second = second, first
    slow = run_result(92.6, 95.0, 3.0, 212.0, 20.0, target=90.0)
    slow["half_period"] = 200.0
    figures = selgen.summary({"n8": first, "n15": second, "n8_slow": slow})
    assert figures["sel_clear_n8_ps"] == first["clear"]
    assert figures["sel_clear_n15_ps"] == second["clear"]
    assert figures["sel_clear_slow_ps"] == 92.6
    assert figures["sel_clear_pair_ps"] == pytest.approx(47.5)
    assert figures["sel_gate_ps"] == pytest.approx(6.1)
    assert figures["sel_margin_ps"] == pytest.approx(44.0 - 43.3)
    assert figures["sel_width_error_ps"] == pytest.approx(12.0)
    assert figures["div_tff_ps"] == pytest.approx(30.5)
    assert figures["div_path_ps"] == pytest.approx(second["tff"] - 1.0)
    assert figures["sel_div_count_ok"] == 1.0
    assert figures["div_power_mw"] == pytest.approx(0.04)


def test_summary_fails_the_count_on_one_run():
    runs = {"n8": run_result(46.0, 48.8, 4.8, 103.4, 28.2),
            "n15": run_result(46.0, 48.8, 4.8, 103.4, 28.2, count_ok=False),
            "n8_slow": run_result(92.6, 95.0, 3.0, 212.0, 20.0)}
    assert selgen.summary(runs)["sel_div_count_ok"] == 0.0


def test_summary_refuses_a_missing_run():
    with pytest.raises(measure.MeasureError, match="n15, n8_slow"):
        selgen.summary({"n8": run_result(46.0, 48.8, 4.8, 103.4, 28.2)})


# SKIP

def skip_edges(pattern, period=T, divisor=8, before=2):
    """DIV edges every divisor ring periods, SEL rising a quarter period ahead where injected."""
    divide = period * divisor * (1 + np.arange(before + len(pattern)))
    injected = np.concatenate([np.ones(before, dtype=bool), np.asarray(pattern, dtype=bool)])
    return divide, divide[injected] - period / 4, divide[before - 1] + period


@pytest.mark.parametrize("first", [1, 0])
def test_skip_pattern_counts_every_other_cycle(first):
    pattern = [first, 1 - first] * 3
    divide, rises, switch = skip_edges([1] + pattern)
    result = selgen.skip_pattern(divide, rises, T, switch, counted=6, retime=1)
    assert result["pulses"] == 3
    assert result["cycles"] == 6
    assert result["alternates"] and result["before_every_cycle"] and result["ok"]


@pytest.mark.parametrize("pattern", [[1, 1, 0, 1, 0, 1], [0, 1, 0, 0, 1, 0]])
def test_skip_pattern_catches_a_repeat(pattern):
    divide, rises, switch = skip_edges([1] + pattern)
    result = selgen.skip_pattern(divide, rises, T, switch, counted=6, retime=1)
    assert not result["alternates"]
    assert not result["ok"]


def test_skip_pattern_catches_no_skip():
    divide, rises, switch = skip_edges([1] * 7)
    result = selgen.skip_pattern(divide, rises, T, switch, counted=6, retime=1)
    assert result["pulses"] == 6 and not result["ok"]


def test_skip_pattern_catches_a_missing_injection_before_skip():
    divide, rises, switch = skip_edges([1, 0, 1, 0, 1, 0, 1])
    result = selgen.skip_pattern(divide, rises[1:], T, switch, counted=6, retime=1)
    assert not result["before_every_cycle"]


def test_skip_pattern_refuses_a_short_run():
    divide, rises, switch = skip_edges([1, 0, 1])
    with pytest.raises(SimulationError, match="DIV edges after SKIP"):
        selgen.skip_pattern(divide, rises, T, switch, counted=6, retime=1)


# FORCE

def force_record(asserted=400 * PS, opened=450 * PS, sel_before=False, selb_low=True):
    time = np.arange(0.0, 1000 * PS, 0.5 * PS)
    force = logic_wave(time, [asserted], [], VDD)
    sel = logic_wave(time, [50 * PS if sel_before else opened], [], VDD)
    selb = logic_wave(time, [], [opened if selb_low else 2000 * PS], VDD)
    return time, force, sel, selb


def test_force_open_times_sel_from_force():
    result = selgen.force_open(*force_record(), VDD)
    assert result["delay"] == pytest.approx(50 * PS, abs=0.1 * PS)
    assert result["held"]


@pytest.mark.parametrize("asserted, opened", [(300 * PS, 420 * PS), (400 * PS, 460 * PS)])
def test_force_open_follows_the_edges(asserted, opened):
    result = selgen.force_open(*force_record(asserted, opened), VDD)
    assert result["delay"] == pytest.approx(opened - asserted, abs=0.1 * PS)


def test_force_open_refuses_sel_open_before_force():
    with pytest.raises(SimulationError, match="already open"):
        selgen.force_open(*force_record(sel_before=True), VDD)


def test_force_open_catches_selb_left_high():
    assert not selgen.force_open(*force_record(selb_low=False), VDD)["held"]


def test_force_open_refuses_a_sel_that_never_opens():
    time, force, sel, selb = force_record()
    with pytest.raises(measure.MeasureError, match="no rise edge"):
        selgen.force_open(time, force, np.zeros(time.size), selb, VDD)


def release_record(release=1300 * PS, closes=(1420 * PS,), p1_rise=1415 * PS, opened=60 * PS):
    time = np.arange(0.0, 2000 * PS, 0.5 * PS)
    force = logic_wave(time, [20 * PS], [release], VDD)
    sel = logic_wave(time, [opened], list(closes), VDD)
    if len(closes) > 1:
        sel = logic_wave(time, [opened, closes[0] + 50 * PS], list(closes), VDD)
    p1 = logic_wave(time, [p1_rise - T, p1_rise], [p1_rise - T / 2, p1_rise + T / 2], VDD)
    return time, force, sel, p1


def test_release_timing_measures_from_release_and_p1():
    result = selgen.release_timing(*release_record(), VDD, 100 * PS)
    assert result["delay"] == pytest.approx(120 * PS, abs=0.1 * PS)
    assert result["gate"] == pytest.approx(5 * PS, abs=0.1 * PS)


def test_release_timing_refuses_two_closings():
    with pytest.raises(SimulationError, match="closes 2 times"):
        selgen.release_timing(*release_record(closes=(1420 * PS, 1700 * PS)), VDD, 100 * PS)


def test_release_timing_refuses_sel_closed_while_forced():
    with pytest.raises(SimulationError, match="stay open"):
        selgen.release_timing(*release_record(opened=500 * PS), VDD, 100 * PS)


@pytest.mark.parametrize("swap", [False, True])
def test_control_figures_take_the_worst_release(swap):
    releases = [{"delay": 300 * PS, "gate": 4 * PS}, {"delay": 200 * PS, "gate": 9 * PS}]
    if swap:
        releases.reverse()
    skip = {"pulses": 2, "cycles": 4, "ok": True}
    figures = selgen.control_figures(skip, {"delay": 50 * PS, "held": True}, releases, 5.0,
                                     enable_result())
    assert figures["release_delay_max_ps"] == pytest.approx(300)
    assert figures["release_gate_ps"] == pytest.approx(9)
    assert figures["release_retimed"] == 1.0
    assert figures["skip_pulses"] == 2.0 and figures["skip_ok"] == 1.0
    assert figures["force_open_ps"] == pytest.approx(50)


def test_control_figures_catch_a_release_off_p1():
    releases = [{"delay": 300 * PS, "gate": 4 * PS}, {"delay": 200 * PS, "gate": 60 * PS}]
    figures = selgen.control_figures({"pulses": 2, "cycles": 4, "ok": True},
                                     {"delay": 50 * PS, "held": True}, releases, 5.0, enable_result())
    assert figures["release_retimed"] == 0.0


# INJ_EN on DIV edges

def enable_edges(windows=(3, 4), extra=(), widths=None, divisor=8, cycles=8, delay=30 * PS):
    """DIV edges every divisor periods, INJ_EN rising after edge 2 and falling after edge 4.

    SEL rises a quarter period before each DIV edge listed in windows, and at each extra time.
    """
    divide = T * divisor * (1 + np.arange(cycles))
    rise, fall = divide[1] + delay, divide[3] + delay
    rises = np.sort(np.concatenate([divide[list(windows)] - T / 4, np.asarray(extra, dtype=float)]))
    widths = np.full(rises.size, T / 2) if widths is None else np.asarray(widths)
    return rise, fall, rises, rises + widths, divide


def test_enable_windows_of_a_clean_pulse():
    result = selgen.enable_windows(*enable_edges(windows=(2, 3)), T)
    assert result["ok"] and result["pulses"] == 2 and result["windows"] == 2
    assert result["first_width"] == pytest.approx(0.5)
    assert result["min_width"] == pytest.approx(0.5)


@pytest.mark.parametrize("widths", [[0.2 * T, 0.5 * T], [0.5 * T, 0.2 * T]])
def test_enable_windows_take_the_narrowest_and_the_first(widths):
    result = selgen.enable_windows(*enable_edges(windows=(2, 3), widths=widths), T)
    assert result["min_width"] == pytest.approx(0.2)
    assert result["first_width"] == pytest.approx(widths[0] / T)


def test_enable_windows_catch_a_pulse_before_inj_en():
    result = selgen.enable_windows(*enable_edges(windows=(1, 2, 3)), T)
    assert not result["ok"] and result["pulses"] == 3


def test_enable_windows_catch_a_pulse_after_inj_en_falls():
    result = selgen.enable_windows(*enable_edges(windows=(2, 3, 4)), T)
    assert not result["ok"]


def test_enable_windows_catch_a_missing_window():
    result = selgen.enable_windows(*enable_edges(windows=(3,)), T)
    assert not result["ok"] and result["windows"] == 2


def test_enable_windows_catch_a_stray_pulse_between_windows():
    result = selgen.enable_windows(*enable_edges(windows=(2, 3), extra=(T * 8 * 3.5,)), T)
    assert not result["ok"]


def test_enable_windows_refuse_inj_en_that_does_not_fall():
    rise, fall, rises, falls, divide = enable_edges()
    with pytest.raises(SimulationError, match="does not fall"):
        selgen.enable_windows(fall, rise, rises, falls, divide, T)


def test_enable_windows_refuse_a_missing_div():
    rise, fall, rises, falls, _ = enable_edges()
    with pytest.raises(measure.MeasureError):
        selgen.enable_windows(rise, fall, rises, falls, [], T)


def enable_result(ok=True, first_width=0.5, clear=47.0, target=43.3, release=100 * PS,
                  delay=3000 * PS):
    return {"pulses": 2, "windows": 2, "ok": ok, "min_width": first_width,
            "first_width": first_width, "clear": clear, "target": target, "injen_after_edge": 52.0,
            "clear_release": release, "clear_delay": delay, "clear_set": True}


def control_with(enable):
    return selgen.control_figures({"pulses": 2, "cycles": 4, "ok": True},
                                  {"delay": 50 * PS, "held": True},
                                  [{"delay": 300 * PS, "gate": 4 * PS}], 5.0, enable)


def test_control_figures_pass_a_full_first_window():
    figures = control_with(enable_result())
    assert figures["enable_ok"] == 1.0
    assert figures["enable_clear_release_ps"] == pytest.approx(100)
    assert figures["enable_clear_delay_ps"] == pytest.approx(3000)
    assert figures["enable_clear_set"] == 1.0
    assert figures["enable_margin_ps"] == pytest.approx(47.0 - 43.3)
    assert figures["enable_first_width_t"] == pytest.approx(0.5)


@pytest.mark.parametrize("enable", [enable_result(ok=False), enable_result(first_width=0.3),
                                    enable_result(clear=40.0), enable_result(release=1500 * PS),
                                    enable_result(delay=800 * PS)])
def test_control_figures_fail_a_cut_first_window(enable):
    assert control_with(enable)["enable_ok"] == 0.0


# Idle clear

NS = 1e-9


def test_clear_timing_measures_both_ways():
    result = selgen.clear_timing(2 * NS, 6 * NS, [0.0, 8.5 * NS], [2.3 * NS], 10 * NS)
    assert result["clear_release"] == pytest.approx(0.3 * NS)
    assert result["clear_delay"] == pytest.approx(2.5 * NS)
    assert result["clear_set"]


def test_clear_timing_takes_the_first_setting():
    result = selgen.clear_timing(2 * NS, 6 * NS, [0.0, 8.5 * NS], [2.3 * NS, 9.0 * NS], 10 * NS)
    assert result["clear_delay"] == pytest.approx(2.5 * NS)


def test_clear_timing_refuses_a_set_while_enabled():
    with pytest.raises(SimulationError, match="sets while INJ_EN is high"):
        selgen.clear_timing(2 * NS, 6 * NS, [0.0, 4.0 * NS, 8.5 * NS], [2.3 * NS], 10 * NS)


def test_clear_timing_refuses_a_clear_that_never_releases():
    with pytest.raises(SimulationError, match="releases 0 times"):
        selgen.clear_timing(2 * NS, 6 * NS, [0.0], [], 10 * NS)


def test_clear_timing_bounds_a_clear_not_set_by_the_end():
    result = selgen.clear_timing(2 * NS, 6 * NS, [0.0], [2.3 * NS], 9 * NS)
    assert result["clear_delay"] == pytest.approx(3 * NS)
    assert not result["clear_set"]


def test_clear_timing_refuses_a_record_ending_before_the_fall():
    with pytest.raises(SimulationError, match="ends before"):
        selgen.clear_timing(2 * NS, 6 * NS, [0.0], [2.3 * NS], 5 * NS)


# SKIP launched after DIV

def pulse_record(patterns, period=T, divisor=8, launch=5 * PS):
    """DIV edges, SEL rises a quarter period ahead where injected, and one SKIP pulse for each
    pattern (the cycles while SKIP is high), with an injected cycle before and after each."""
    injected, on, off = [True], [], []
    for pattern in patterns:
        on.append(len(injected) - 1)
        injected += [bool(value) for value in pattern]
        off.append(len(injected) - 1)
        injected.append(True)
    divide = period * divisor * (1 + np.arange(len(injected)))
    rises = divide[np.asarray(injected)] - period / 4
    return divide, rises, divide[on] + launch, divide[off] + launch


@pytest.mark.parametrize("patterns", [[[0, 1], [0, 1]], [[0, 1, 0], [0]]])
def test_first_skips_of_a_clean_run(patterns):
    divide, rises, on, off = pulse_record(patterns)
    result = selgen.first_skips(divide, rises, on, off, T)
    assert result == {"pulses": 2, "first_skipped": [True, True], "ok": True}


@pytest.mark.parametrize("patterns, first", [([[1, 0], [0, 1]], [False, True]),
                                             ([[0, 1], [1, 0]], [True, False])])
def test_first_skips_catch_an_injected_first_cycle(patterns, first):
    divide, rises, on, off = pulse_record(patterns)
    result = selgen.first_skips(divide, rises, on, off, T)
    assert result["first_skipped"] == first and not result["ok"]


def test_first_skips_catch_a_repeated_skip():
    divide, rises, on, off = pulse_record([[0, 0, 1], [0, 1]])
    result = selgen.first_skips(divide, rises, on, off, T)
    assert result["first_skipped"] == [True, True] and not result["ok"]


def test_first_skips_catch_a_skip_after_the_fall():
    divide, rises, on, off = pulse_record([[0, 1], [0, 1]])
    later = divide[divide > off[0]][0]
    result = selgen.first_skips(divide, rises[rises != later - T / 4], on, off, T)
    assert not result["ok"]


def test_first_skips_judge_the_cycle_by_its_own_div_edge():
    divide, rises, on, off = pulse_record([[0, 1], [0, 1]])
    on[1] -= 10 * PS
    early = selgen.first_skips(divide, rises, on, off, T)
    assert early["first_skipped"] == [True, False] and not early["ok"]


@pytest.mark.parametrize("on, off", [([1.0], [0.5]), ([1.0, 2.0], [1.5]), ([1.0, 1.2], [1.5, 2.0])])
def test_first_skips_refuse_unpaired_pulses(on, off):
    divide, rises, _, _ = pulse_record([[0, 1]])
    with pytest.raises(SimulationError, match="do not pair up"):
        selgen.first_skips(divide, rises, np.array(on) * 1e-9, np.array(off) * 1e-9, T)


def test_first_skips_refuse_a_pulse_past_the_last_div_edge():
    divide, rises, on, off = pulse_record([[0, 1], [0, 1]])
    with pytest.raises(SimulationError, match="no DIV edge"):
        selgen.first_skips(divide[divide <= off[-1]], rises, on, off, T)


def test_first_skips_refuse_a_garbled_div():
    divide, rises, on, off = pulse_record([[0, 1]])
    with pytest.raises(measure.MeasureError, match="div_edges"):
        selgen.first_skips(divide[::-1], rises, on, off, T)


def test_skip_schedule_places_each_launch_after_its_div_edge():
    reference = 8 * T
    schedule = selgen.skip_schedule([1e-9, 1e-9 + reference], 8, T, (0.0, 800 * PS), edge=20 * PS)
    first = 1e-9 + selgen.SKIP_START * reference - 10 * PS
    second = 1e-9 + (selgen.SKIP_START + selgen.SKIP_SPACING) * reference + 790 * PS
    assert schedule[0] == pytest.approx((first, first + selgen.SKIP_HELD * reference), abs=1e-15)
    assert schedule[1] == pytest.approx((second, second + selgen.SKIP_HELD * reference), abs=1e-15)


def test_skip_schedule_spaces_the_pulses_by_an_odd_count():
    assert selgen.SKIP_SPACING % 2 == 1 and selgen.SKIP_HELD < selgen.SKIP_SPACING


def test_skip_schedule_refuses_no_div_edge():
    with pytest.raises(measure.MeasureError, match="div_edges"):
        selgen.skip_schedule([], 8, T, (0.0,))


def test_next_margins_take_the_following_edge():
    margins = selgen.next_margins([1.0, 2.5], [0.5, 1.2, 3.0, 4.0])
    assert margins == pytest.approx([0.2, 0.5])


def test_next_margins_refuse_an_event_after_the_last_edge():
    with pytest.raises(SimulationError, match="no clock edge after"):
        selgen.next_margins([1.0, 3.5], [0.5, 1.2, 3.0])


def skip_entry(ok=True, first=(True, True), launch=(5e-12, 805e-12), arm=2.2e-9, release=1.9e-10):
    return {"ok": ok, "first_skipped": list(first), "launch_min": launch[0], "launch_max": launch[1],
            "arm_margin": arm, "release_margin": release}


@pytest.mark.parametrize("swap", [False, True])
def test_skip_first_figures_take_the_worst_run(swap):
    entries = [skip_entry(arm=2.2e-9, release=3.8e-10, launch=(5e-12, 806e-12)),
               skip_entry(arm=2.3e-9, release=1.9e-10, launch=(4e-12, 805e-12))]
    if swap:
        entries.reverse()
    figures = selgen.skip_first_figures(dict(zip(selgen.SKIP_FIRST_RUNS, entries)))
    assert figures["skip_first_ok"] == 1.0
    assert figures["skip_arm_margin_ps"] == pytest.approx(2200.0)
    assert figures["skip_release_margin_ps"] == pytest.approx(190.0)
    assert figures["skip_launch_min_ps"] == pytest.approx(4.0)
    assert figures["skip_launch_max_ps"] == pytest.approx(806.0)


@pytest.mark.parametrize("bad", [skip_entry(ok=False), skip_entry(first=(True, False))])
@pytest.mark.parametrize("swap", [False, True])
def test_skip_first_figures_fail_on_one_run(bad, swap):
    entries = [skip_entry(), bad]
    if swap:
        entries.reverse()
    assert selgen.skip_first_figures(dict(zip(selgen.SKIP_FIRST_RUNS, entries)))["skip_first_ok"] == 0.0


def test_skip_first_figures_refuse_a_missing_run():
    with pytest.raises(measure.MeasureError, match="skip_n15"):
        selgen.skip_first_figures({"skip_n8": skip_entry()})


def skip_first_stub(monkeypatch, failures):
    steps = []

    def bench(deck, folder, name, maxstep, **parameters):
        steps.append(maxstep)
        if len(steps) <= failures:
            raise SimulationError(f"{name}.sp: Timestep too small; time = 1.3e-09")
        raise RuntimeError("stop after the step choice")

    monkeypatch.setattr(selgen.spice, "bench", bench)
    timed = {"div_edges": [1e-9, 1e-9 + 8 / 2.5e9]}
    with pytest.raises((RuntimeError, SimulationError)) as caught:
        selgen.skip_first_run("folder", "tt_25c", "skip_n8", timed, (0.0, 800 * PS), 2.5e9, 0)
    return steps, caught.value


def test_skip_first_run_reruns_once_at_the_finer_step(monkeypatch):
    steps, error = skip_first_stub(monkeypatch, 1)
    assert steps == [selgen.SKIP_MAX_STEP, selgen.MAX_STEP]
    assert isinstance(error, RuntimeError)


def test_skip_first_run_fails_when_the_rerun_stops_too(monkeypatch):
    steps, error = skip_first_stub(monkeypatch, 2)
    assert steps == [selgen.SKIP_MAX_STEP, selgen.MAX_STEP]
    assert isinstance(error, SimulationError) and "Timestep too small" in str(error)
