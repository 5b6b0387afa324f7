"""Two-run loop decision tests"""

import numpy as np
import pytest

import lockcheck
from measure import MeasureError

PS = 1e-12
T_REF = 3.2e-9
N = 15


# Step responses of a first-order sampled loop

def response(g, pre=-2.5 * PS, step=20 * PS, cycles=6):
    """DIV - REFD of the step cycle and the cycles after it, REF delayed by step."""
    after = [pre + g * step * (1 - g) ** k for k in range(cycles)]
    return np.array([pre - step] + after)


def test_first_correction_right_sign_for_both_step_directions():
    late = response(0.2, step=20 * PS)
    early = response(0.2, step=-20 * PS)
    assert lockcheck.first_correction(late[0], late[1], -2.5 * PS) == 1.0
    assert lockcheck.first_correction(early[0], early[1], -2.5 * PS) == 1.0


def test_first_correction_catches_a_swapped_sign():
    errors = response(0.2)
    mirrored = -2.5 * PS - (errors[1] - -2.5 * PS)
    assert lockcheck.first_correction(errors[0], mirrored, -2.5 * PS) == 0.0


def test_first_correction_judged_about_the_pre_step_value():
    # A correction of +1 ps about a -4 ps pre-step value is right even though the error stays
    # negative; judged about zero it would read wrong.
    assert lockcheck.first_correction(-24 * PS, -3 * PS, -4 * PS) == 1.0
    assert lockcheck.first_correction(-24 * PS, -5 * PS, -4 * PS) == 0.0


def test_first_correction_without_a_correction_reads_wrong():
    assert lockcheck.first_correction(-22.5 * PS, -2.5 * PS, -2.5 * PS) == 0.0


def test_first_correction_refuses_a_missing_step_or_input():
    with pytest.raises(MeasureError):
        lockcheck.first_correction(-2.5 * PS, -2.4 * PS, -2.5 * PS)
    with pytest.raises(MeasureError):
        lockcheck.first_correction(None, 1 * PS, 0.0)
    with pytest.raises(MeasureError):
        lockcheck.first_correction("x", 1 * PS, 0.0)


# Counting ring edges per REF cycle

def clock(counts, start=1e-9, offset=3 * PS):
    """CLKOUT rising edges, counts[k] of them in REF cycle k, the first one offset after REF."""
    edges = []
    for k, count in enumerate(counts):
        begin = start + k * T_REF
        edges += list(begin + offset + np.arange(count) * T_REF / count)
    edges += list(start + len(counts) * T_REF + offset + np.arange(3) * T_REF / N)
    refs = start + T_REF * np.arange(len(counts) + 1)
    return np.array(edges), refs


def test_cycle_counts_known_answer():
    rise, refs = clock([N, N])
    assert lockcheck.cycle_counts(rise, refs, N).tolist() == [N, N]
    assert lockcheck.count_ok(lockcheck.cycle_counts(rise, refs, N), N)


def test_cycle_counts_edges_on_the_ref_edge():
    rise, refs = clock([N, N], offset=0.0)
    assert lockcheck.cycle_counts(rise, refs, N).tolist() == [N, N]


def test_cycle_counts_catch_a_missing_or_extra_edge_in_either_cycle():
    for counts in ([N - 1, N], [N, N + 1], [N + 1, N], [N, N - 1]):
        rise, refs = clock(counts)
        found = lockcheck.cycle_counts(rise, refs, N)
        assert found.tolist() == counts
        assert not lockcheck.count_ok(found, N)


def test_cycle_counts_refuse_a_short_record_or_garbled_input():
    rise, refs = clock([N, N])
    with pytest.raises(MeasureError):
        lockcheck.cycle_counts(rise[: 2 * N - 3], refs, N)
    with pytest.raises(MeasureError):
        lockcheck.cycle_counts(rise[::-1], refs, N)
    with pytest.raises(MeasureError):
        lockcheck.cycle_counts(rise, refs, 0)
    with pytest.raises(MeasureError):
        lockcheck.count_ok([], N)


# Pairing DIV with REFD

def test_cycle_errors_pair_the_nearest_edge_with_its_sign():
    refd = 1e-9 + T_REF * np.arange(4)
    div = refd + np.array([5, -3, 0.5, -12]) * PS
    assert lockcheck.cycle_errors(refd, div, 200 * PS) == pytest.approx(np.array([5, -3, 0.5, -12]) * PS)


def test_cycle_errors_refuse_a_missing_div_edge():
    refd = 1e-9 + T_REF * np.arange(4)
    div = np.delete(refd + 2 * PS, 2)
    with pytest.raises(MeasureError):
        lockcheck.cycle_errors(refd, div, 200 * PS)
    with pytest.raises(MeasureError):
        lockcheck.cycle_errors(refd, [], 200 * PS)


# Settling criterion

def settling(g, start=10 * PS, settled=-2.5 * PS, cycles=30):
    return settled + start * (1 - g) ** np.arange(cycles)


def test_settled_at_known_answer():
    # what is left, 10 ps x 0.8^k, falls to 0.5 ps or below from k = 14 on
    assert lockcheck.settled_at(settling(0.2)) == 14
    assert lockcheck.settled_at(settling(0.2, start=-10 * PS)) == 14


def test_settled_at_later_for_a_slower_loop():
    # 10 ps x (0.9^k - 0.9^39) falls to 0.5 ps or below from k = 26 on
    assert lockcheck.settled_at(settling(0.1, cycles=40)) == 26


def test_settled_at_needs_its_hold_cycles():
    short = np.array([5.0, 0.0, 0.1, 0.0, 0.1, 0.0]) * PS
    assert lockcheck.settled_at(short) is None
    assert lockcheck.settled_at(np.append(short, 0.1 * PS)) == 1


def test_settled_at_rides_through_noise_inside_the_band():
    quiet = -2.5 * PS + 0.2 * PS * np.where(np.arange(8) % 2, 1.0, -1.0)
    assert lockcheck.settled_at(np.concatenate([[10 * PS, 3 * PS], quiet])) == 2
    assert lockcheck.settled_at(np.concatenate([[10 * PS, 3 * PS], 1.5 * quiet + 1.25 * PS])) is None


def test_settled_at_sees_a_late_jump():
    errors = settling(0.2)
    errors[-2] += 1 * PS
    assert lockcheck.settled_at(errors) is None


def test_settled_at_tighter_band():
    # 10 ps x (0.8^k - 0.8^29) falls to 0.1 ps or below from k = 20 on
    assert lockcheck.settled_at(settling(0.2), band=0.1 * PS, hold=3) == 20


def test_settled_at_refuses_garbled_input():
    with pytest.raises(MeasureError):
        lockcheck.settled_at([1 * PS])
    with pytest.raises(MeasureError):
        lockcheck.settled_at([1 * PS, float("inf"), 0.0, 0.0])
    with pytest.raises(MeasureError):
        lockcheck.settled_at(settling(0.2), band=0.0)
    with pytest.raises(MeasureError):
        lockcheck.settled_at(settling(0.2), hold=1)
    with pytest.raises(MeasureError):
        lockcheck.settled_at(None)
