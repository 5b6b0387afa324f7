"""Settling run decision tests"""

import numpy as np
import pytest

import settling
import spice
from measure import MeasureError

PS = 1e-12
CENTRE = 0.33
F_LOCK = 4.6875e9
VOLTS = [0.200, 0.325, 0.450]


def tuning(volt):
    return F_LOCK + 8e9 * (volt - CENTRE) - 10e9 * (volt - CENTRE) ** 2


def fitted(**changes):
    found = {"volts": VOLTS, "frequencies": [tuning(volt) for volt in VOLTS], "lock_v": 0.3248}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_lock_preset_known_answer():
    assert settling.lock_preset(fitted(), F_LOCK) == pytest.approx(CENTRE, abs=1e-6)
    assert settling.lock_preset(fitted(), tuning(0.34)) == pytest.approx(0.34, abs=1e-6)
    assert settling.lock_preset(fitted(), tuning(0.30)) == pytest.approx(0.30, abs=1e-6)


@pytest.mark.parametrize("target", [tuning(0.15), tuning(0.46), 20e9])
def test_lock_preset_fails_where_the_curve_misses_the_target(target):
    # below the window, above it, and beyond the parabola's peak
    with pytest.raises(spice.SimulationError, match="no lock voltage"):
        settling.lock_preset(fitted(), target)


@pytest.mark.parametrize("changes", [{"lock_v": None}, {"lock_v": float("nan")}, {"volts": None},
                                     {"frequencies": [1e9, np.nan, 2e9]}, {"volts": [0.2, 0.3]}])
def test_lock_preset_fails_without_a_lock_voltage_or_a_curve(changes):
    with pytest.raises(spice.SimulationError):
        settling.lock_preset(fitted(**changes), F_LOCK)


def converging(g, start=10 * PS, settled=-2.5 * PS, cycles=settling.MAX_CYCLES):
    return settled + start * (1 - g) ** np.arange(cycles)


def test_settled_cycle_known_answer():
    # 10 ps x (0.8^k - 0.8^19) falls to 0.5 ps or below from k = 13 on; 0.9^k from k = 26 on
    assert settling.settled_cycle(converging(0.2, cycles=20)) == 13
    assert settling.settled_cycle(converging(0.2, start=-10 * PS, cycles=20)) == 13
    assert settling.settled_cycle(converging(0.1)) == 26


def test_unsettled_run_fails_and_names_the_flag():
    # still drifting 0.15 ps a cycle after 40 cycles, so any six cycles span 0.75 ps
    drifting = -2.5 * PS + 0.15 * PS * np.arange(settling.MAX_CYCLES)
    with pytest.raises(spice.SimulationError, match="settle_settled = 0"):
        settling.settled_cycle(drifting)
    with pytest.raises(spice.SimulationError, match="settle_settled = 0"):
        settling.settled_cycle(-drifting)


def test_ringing_run_fails():
    ringing = -2.5 * PS + 0.4 * PS * np.where(np.arange(settling.MAX_CYCLES) % 2, 1.0, -1.0)
    with pytest.raises(spice.SimulationError):
        settling.settled_cycle(ringing)
    assert settling.settled_cycle(ringing / 2 - 1.25 * PS) == 0


@pytest.mark.parametrize("errors", [None, [], [1 * PS], [1 * PS, np.nan, 0.0], "x"])
def test_settled_cycle_refuses_garbled_errors(errors):
    with pytest.raises(MeasureError):
        settling.settled_cycle(errors)
