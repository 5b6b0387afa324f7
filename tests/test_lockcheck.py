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


# Lock verdict of the stepped run and its twin

CYCLES = 10
STEP_CYCLE = 3
TARGET = 1.6 * PS
WINDOW = 13.3 * PS
RING = T_REF / N


def stepped_refp(step=20 * PS, start=1e-9):
    """REFP edges of ten cycles and the edge that closes the last, REF delayed from the step cycle on."""
    return start + T_REF * np.arange(CYCLES + 1) + np.where(np.arange(CYCLES + 1) >= STEP_CYCLE, step, 0.0)


def clock_edges(refp, counts=None, offset=3 * PS, short=None):
    """CLKOUT rises and falls, counts[k] evenly spaced in cycle k, duty 50 %.

    short, where given as (cycle, ratio), puts the falling edge after that cycle's fifth rise at
    ratio ring periods instead of half a period.
    """
    counts = [N] * (refp.size - 1) if counts is None else counts
    rise, fall = [], []
    for k, count in enumerate(counts):
        spacing = (refp[k + 1] - refp[k]) / count
        rises = refp[k] + offset + spacing * np.arange(count)
        falls = rises + spacing / 2
        if short is not None and short[0] == k:
            falls[5] = rises[5] + short[1] * RING
        rise += list(rises)
        fall += list(falls)
    tail = refp[-1] + offset + RING * np.arange(4)
    return np.array(rise + list(tail)), np.array(fall + list(tail + RING / 2))


def twin_run(drift=0.0, shift=0.0):
    """Twin DIV - REFD: the settled target, drifting by drift a cycle, plus a steady shift."""
    return TARGET + shift + drift * np.arange(CYCLES)


def step_response(g=0.19, step=-21 * PS, flip=False):
    """Stepped run less twin: zero before the step, the step passed through, then the corrections."""
    after = -step * g * (1 - g) ** np.arange(CYCLES - STEP_CYCLE - 1)
    if flip:
        after = -after
    return np.concatenate([np.zeros(STEP_CYCLE), [step], after])


def judge(refp=None, clock=None, errors=None, twin=None, window=WINDOW, target=TARGET):
    refp = stepped_refp() if refp is None else refp
    rise, fall = clock_edges(refp) if clock is None else clock
    twin = twin_run() if twin is None else twin
    errors = twin + step_response() if errors is None else errors
    return lockcheck.judge_lock(rise, fall, refp, N, errors, twin, target, window, STEP_CYCLE)


def test_judge_lock_passes_a_healthy_run_whose_step_cycle_is_beyond_the_window():
    verdict = judge()
    assert verdict["locked"]
    assert verdict["counts"].tolist() == [N] * CYCLES
    # the stepped run's step cycle sits 21 ps off the target, past W = 13.3 ps
    assert verdict["response"][STEP_CYCLE] == pytest.approx(-21 * PS)
    assert abs(twin_run()[STEP_CYCLE] + step_response()[STEP_CYCLE] - TARGET) > WINDOW
    assert verdict["shortest"] == pytest.approx(0.5, abs=0.01)


def test_judge_lock_fails_a_steady_error_beyond_the_window_in_either_direction():
    for shift in (80 * PS, -80 * PS):
        twin = twin_run(shift=shift)
        verdict = judge(twin=twin, errors=twin + step_response())
        assert not verdict["locked"]
        assert not verdict["window_ok"]
        assert verdict["count_ok"] and verdict["sign_ok"] and verdict["half_period_ok"]
        assert verdict["offsets"] == pytest.approx(np.full(CYCLES, shift))


def test_judge_lock_window_edge_on_either_side_and_in_one_late_cycle():
    # 0.5 ps inside W passes and 0.5 ps beyond it fails, on both sides and in cycle 8 alone
    for sign in (1, -1):
        inside = twin_run(shift=sign * (WINDOW - 0.5 * PS))
        assert judge(twin=inside, errors=inside + step_response())["locked"]
        beyond = twin_run()
        beyond[8] += sign * (WINDOW + 0.5 * PS)
        assert not judge(twin=beyond, errors=beyond + step_response())["locked"]


def test_judge_lock_fails_a_miscount_in_cycle_seven():
    for count in (N - 1, N + 1):
        counts = [N] * CYCLES
        counts[7] = count
        refp = stepped_refp()
        verdict = judge(refp=refp, clock=clock_edges(refp, counts))
        assert not verdict["locked"]
        assert not verdict["count_ok"]
        assert verdict["counts"].tolist() == counts


def test_judge_lock_counts_the_first_and_last_cycles():
    for cycle in (0, CYCLES - 1):
        counts = [N] * CYCLES
        counts[cycle] = N - 1
        refp = stepped_refp()
        assert not judge(refp=refp, clock=clock_edges(refp, counts))["count_ok"]


def test_judge_lock_fails_a_wrong_sign_first_correction():
    twin = twin_run()
    verdict = judge(twin=twin, errors=twin + step_response(flip=True))
    assert not verdict["locked"]
    assert not verdict["sign_ok"]
    assert verdict["window_ok"] and verdict["count_ok"]


def raw_sign(errors):
    """The first correction judged on the raw errors about the counted cycles' mean."""
    pre = np.mean(errors[1:STEP_CYCLE])
    return lockcheck.first_correction(errors[STEP_CYCLE], errors[STEP_CYCLE + 1], pre)


def test_judge_lock_reads_the_sign_on_the_run_less_its_twin():
    # A twin drifting 3 ps a cycle takes the raw first correction to the other side of the
    # pre-step value; the verdict follows the difference, in both directions.
    falling = twin_run(drift=-3 * PS)
    assert raw_sign(falling + step_response()) == 0.0
    assert judge(twin=falling, errors=falling + step_response())["sign_ok"]
    rising = twin_run(drift=3 * PS)
    assert raw_sign(rising + step_response(flip=True)) == 1.0
    assert not judge(twin=rising, errors=rising + step_response(flip=True))["sign_ok"]


def test_judge_lock_fails_a_short_half_period():
    refp = stepped_refp()
    assert not judge(refp=refp, clock=clock_edges(refp, short=(5, 0.38)))["half_period_ok"]
    assert not judge(refp=refp, clock=clock_edges(refp, short=(5, 0.38)))["locked"]
    verdict = judge(refp=refp, clock=clock_edges(refp, short=(5, 0.42)))
    assert verdict["locked"]
    assert verdict["shortest"] == pytest.approx(0.42, abs=1e-3)


@pytest.mark.parametrize("change", ["no twin", "short twin", "nan error", "short refp", "no step",
                                    "no window", "no clock"])
def test_judge_lock_refuses_a_missing_or_garbled_input(change):
    refp = stepped_refp()
    rise, fall = clock_edges(refp)
    errors, twin = twin_run() + step_response(), twin_run()
    window, step_cycle = WINDOW, STEP_CYCLE
    if change == "no twin":
        twin = None
    elif change == "short twin":
        twin = twin[:-1]
    elif change == "nan error":
        errors[6] = np.nan
    elif change == "short refp":
        refp = refp[:-1]
    elif change == "no step":
        errors = twin.copy()
    elif change == "no window":
        window = None
    elif change == "no clock":
        rise = rise[rise < refp[6]]
    with pytest.raises(MeasureError):
        lockcheck.judge_lock(rise, fall, refp, N, errors, twin, TARGET, window, step_cycle)
