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
            "width": width, "half_period": 106.7, "tff": tff, "count_ok": count_ok,
            "power": power}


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
