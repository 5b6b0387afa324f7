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


def first(record):
    return lock.first_injection(record, {"vdd": VDD}, PERIOD, 160e-12)


def test_first_injection_follows_the_divided_edge():
    _, chosen, _, ring = first(Record([1.2e-9]))
    assert ring == pytest.approx(RING, rel=1e-2)
    assert chosen == pytest.approx(1.2e-9 + lock.NDIV * RING, abs=5e-12)


def test_power_up_rise_before_the_ring_is_not_a_div_edge():
    # A DIV rise at 1 ps, before the ring's first edge, must not set the first injection
    _, chosen, _, _ = first(Record([1e-12, 1.657e-9]))
    assert chosen == pytest.approx(1.657e-9 + lock.NDIV * RING, abs=5e-12)


def test_no_div_edge_fails():
    with pytest.raises(spice.SimulationError):
        first(Record([1e-12]))
