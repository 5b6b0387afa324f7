"""Fitting pass tests"""

import numpy as np
import pytest

import fitting
import spice
from test_blocks import logic_wave

PS = 1e-12
NS = 1e-9
VDD = 0.735
FREF = 312.5e6
CORNER = {"name": "ff_m40c", "vdd": VDD, "params": {"fref_hz": FREF}}


def core_record(ring_hz, start=0.3 * NS, stop=40 * NS, vctrl=0.2, div_every=None):
    """N3 running at ring_hz from start, VCTRL flat, DIV rising 5 ps after every div_every-th N3 rise."""
    time = np.arange(0.0, stop, 2 * PS)
    rises = np.arange(start, stop - 1 / ring_hz, 1 / ring_hz)
    record = {"time": time, "v(xcore.n3)": logic_wave(time, rises, rises + 0.5 / ring_hz, VDD),
              "v(xcore.vctrl)": np.full(time.size, vctrl)}
    if div_every:
        divs = rises[::div_every] + 5 * PS
        record["v(xcore.div)"] = logic_wave(time, divs, divs + 2 / ring_hz, VDD)
    else:
        record["v(xcore.div)"] = np.zeros(time.size)
    return record


# FORCE timing

@pytest.mark.parametrize("ratio", [8, 15])
def test_force_is_held_for_n_plus_two_ref_cycles(ratio):
    lines, release = fitting.force_lines(CORNER, ratio)
    assert release == pytest.approx(fitting.FORCE_AT + (ratio + 2) / FREF)
    assert any(line.startswith("VFORCE") and f"{release:.6g}" in line for line in lines)
    assert any(line.startswith("XFORCE") and line.split()[3:5] == ["force_source", "force"]
               for line in lines)


def test_force_comes_after_the_bias_and_the_first_ref_edge():
    assert fitting.FORCE_AT > fitting.REF_START
    assert fitting.FORCE_CONTROLS.split()[2] == "force"
    assert fitting.FORCE_CONTROLS.split()[:2] == fitting.loop.CONTROLS.split()[:2]
    assert fitting.FORCE_CONTROLS.split()[3:] == fitting.loop.CONTROLS.split()[3:]


def test_force_run_stops_a_ref_period_and_the_window_after_the_release():
    stop = fitting.released_stop(CORNER, 34 * NS)
    assert stop == pytest.approx(34 * NS + 1 / FREF + fitting.RELEASED_WINDOW[1])


def test_force_run_refuses_a_release_before_force():
    with pytest.raises(spice.SimulationError, match="before it is asserted"):
        fitting.released_stop(CORNER, fitting.FORCE_AT / 2)


def sel_record(closes, stop=40 * NS):
    """SEL open from 2 ns and closing at the given times (each close followed by a reopening)."""
    time = np.arange(0.0, stop, 2 * PS)
    opens = [2 * NS] + [close + 0.3 * NS for close in closes[:-1]]
    return {"time": time, "v(xcore.sel)": logic_wave(time, opens, closes, VDD)}


@pytest.mark.parametrize("close", [34.2 * NS, 36.1 * NS])
def test_window_starts_where_sel_closes_after_the_release(close):
    stop = fitting.released_stop(CORNER, 34 * NS)
    window = fitting.released_window(sel_record([close]), VDD, 34 * NS, stop)
    assert window == pytest.approx((close + fitting.RELEASED_WINDOW[0], stop), abs=2 * PS)


def test_window_skips_a_close_before_the_release():
    stop = fitting.released_stop(CORNER, 34 * NS)
    window = fitting.released_window(sel_record([20 * NS, 36.1 * NS]), VDD, 34 * NS, stop)
    assert window[0] == pytest.approx(36.1 * NS + fitting.RELEASED_WINDOW[0], abs=2 * PS)


def test_window_is_none_while_sel_stays_open():
    stop = fitting.released_stop(CORNER, 34 * NS)
    record = sel_record([stop + NS], stop=stop)
    assert fitting.released_window(record, VDD, 34 * NS, stop) is None


def test_window_refuses_a_close_too_late_to_time():
    stop = fitting.released_stop(CORNER, 34 * NS)
    with pytest.raises(spice.SimulationError, match="too late"):
        fitting.released_window(sel_record([stop - 0.5 * NS]), VDD, 34 * NS, stop)


def test_window_refuses_a_missing_sel():
    with pytest.raises(KeyError):
        fitting.released_window({"time": np.arange(0.0, 40 * NS, 2 * PS)}, VDD, 34 * NS, 40 * NS)


# Ring timing

@pytest.mark.parametrize("ring_hz", [1.2e9, 2.4e9])
def test_tuning_times_the_ring_after_the_release(ring_hz):
    window = (36.6 * NS, 40 * NS)
    found = fitting.tuning(core_record(ring_hz, stop=41 * NS), VDD, window)
    assert found["frequency"] == pytest.approx(ring_hz, rel=1e-3)
    assert found["volt"] == pytest.approx(0.2)


def test_tuning_needs_two_periods_of_the_slowest_ring():
    # N3's first rise and period from the core at ff_m40c in band 11111 at 0.200 V, where the
    # 1.5 ns window that the N = 8 points once had held one rising edge
    record = core_record(1 / (0.8456 * NS), start=0.9703 * NS)
    assert fitting.tuning(record, VDD, (2.0 * NS, 3.5 * NS)) is None
    window = (2.0 * NS, 2.0 * NS + fitting.RELEASED_WINDOW[1] - fitting.RELEASED_WINDOW[0])
    assert fitting.tuning(record, VDD, window)["frequency"] == pytest.approx(1 / (0.8456 * NS), rel=1e-3)


def test_tuning_finds_no_ring_that_stops():
    record = core_record(2.0e9, stop=40 * NS)
    record["v(xcore.n3)"] = np.where(record["time"] > 30 * NS, VDD, record["v(xcore.n3)"])
    assert fitting.tuning(record, VDD, (31 * NS, 37 * NS)) is None


def test_tuning_times_div_after_n3():
    found = fitting.tuning(core_record(2.5e9, div_every=8), VDD, (30 * NS, 37 * NS))
    assert found["flops"].size >= 2
    assert np.allclose(found["flops"], 5 * PS, atol=0.5 * PS)


def test_tuning_refuses_a_missing_net():
    record = core_record(2.0e9)
    del record["v(xcore.vctrl)"]
    with pytest.raises(KeyError):
        fitting.tuning(record, VDD, (30 * NS, 37 * NS))
