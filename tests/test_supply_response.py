"""Per-cycle supply sensitivity tests"""

import numpy as np
import pytest

import ring
from measure import MeasureError

T_REF = 3.2e-9
F0 = 4.6875e9


def stepped_ring(change, start=1.6e-9, cycles=4, growth=0.0):
    """A differential ring output whose frequency moves by change (relative) at start, then by growth a REF cycle."""
    time_s = np.arange(0, start + cycles * T_REF + 0.1e-9, 0.5e-12)
    after = np.clip(time_s - start, 0, None)
    relative = np.where(time_s < start, 0.0, change + growth * np.floor(after / T_REF))
    phase = 2 * np.pi * np.cumsum(F0 * (1 + relative)) * 0.5e-12
    return time_s, np.sin(phase)


def test_cycle_ks_known_answer_and_sign():
    # 0.8 % slower for a 20 mV droop is +0.4 /V; the same change for a 20 mV rise is -0.4 /V
    time_s, wave = stepped_ring(-0.008)
    ks = ring.cycle_ks(time_s, wave, (0.6e-9, 1.6e-9), 1.6e-9, T_REF, 4, -0.02)
    assert ks == pytest.approx([0.4] * 4, abs=0.01)
    ks = ring.cycle_ks(time_s, wave, (0.6e-9, 1.6e-9), 1.6e-9, T_REF, 4, 0.02)
    assert ks == pytest.approx([-0.4] * 4, abs=0.01)


def test_cycle_ks_follows_a_slow_path():
    time_s, wave = stepped_ring(-0.004, growth=-0.004)
    ks = ring.cycle_ks(time_s, wave, (0.6e-9, 1.6e-9), 1.6e-9, T_REF, 4, -0.02)
    assert ks == pytest.approx([0.2, 0.4, 0.6, 0.8], abs=0.01)


def test_cycle_ks_rejects_bad_inputs():
    time_s, wave = stepped_ring(-0.008)
    with pytest.raises(MeasureError):
        ring.cycle_ks(time_s, wave, (0.6e-9, 1.6e-9), 1.6e-9, T_REF, 4, 0.0)
    with pytest.raises(MeasureError):
        ring.cycle_ks(time_s, wave, (0.6e-9, 1.6e-9), 1.6e-9, T_REF, 0, -0.02)
    with pytest.raises(MeasureError):
        ring.cycle_ks(time_s, np.zeros_like(wave) + 0.1, (0.6e-9, 1.6e-9), 1.6e-9, T_REF, 4, -0.02)
    with pytest.raises(MeasureError):
        ring.cycle_ks(time_s, wave, (0.6e-9, 1.6e-9), 1.6e-9, None, 4, -0.02)


def test_largest_ks_in_either_order():
    assert ring.largest_ks([0.3, -0.9, 0.5]) == -0.9
    assert ring.largest_ks([0.5, -0.9, 0.3][::-1]) == -0.9
    assert ring.largest_ks([0.36, 0.41]) == 0.41
    assert ring.largest_ks([0.41, 0.36]) == 0.41
    with pytest.raises(MeasureError):
        ring.largest_ks([])
