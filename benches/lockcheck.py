"""Loop bench decisions"""

import numpy as np

import measure as waveforms
from measure import MeasureError

SETTLE_BAND = 0.5e-12
SETTLE_HOLD = 6
NOISE_FLOOR = 0.05e-12
# no CLKOUT half period under 0.4 of the ring period (DR-3)
HALF_PERIOD_LIMIT = 0.4


def cycle_errors(refd_edges, div_edges, window):
    """DIV - REFD of each REFD edge (s), paired with the nearest DIV edge within window."""
    refd = waveforms._edges("refd_edges", refd_edges)
    div = waveforms._edges("div_edges", div_edges)
    window = waveforms._number("window", window)
    nearest = div[np.argmin(np.abs(div[None, :] - refd[:, None]), axis=1)]
    errors = nearest - refd
    if np.any(np.abs(errors) > window):
        worst = int(np.argmax(np.abs(errors)))
        raise MeasureError(f"REFD edge {worst} has no DIV edge within {window * 1e12:.0f} ps "
                           f"(nearest {errors[worst] * 1e12:.1f} ps)")
    return errors


def settled_at(errors, band=SETTLE_BAND, hold=SETTLE_HOLD):
    """First cycle from which DIV - REFD stays inside a band of the given width, or None.

    Every error from the returned cycle on lies within the band, and at least hold cycles do.
    A band rather than a cycle-to-cycle limit, because the model's phase beside the transistor
    pump wanders by a few tenths of a picosecond from cycle to cycle.
    """
    errors = waveforms._series("errors", errors, 2)
    band = waveforms._number("band", band)
    if band <= 0:
        raise MeasureError(f"band must be positive, not {band:g}")
    if not isinstance(hold, (int, np.integer)) or hold < 2:
        raise MeasureError(f"hold must be an integer of at least 2, not {hold!r}")
    high = np.maximum.accumulate(errors[::-1])[::-1]
    low = np.minimum.accumulate(errors[::-1])[::-1]
    inside = np.flatnonzero(high - low <= band)
    if inside.size == 0 or errors.size - inside[0] < hold:
        return None
    return int(inside[0])


def cycle_counts(clock_rise, ref_edges, n):
    """CLKOUT rising edges in each REF cycle between successive ref_edges.

    The counting windows are shifted half a ring cycle away from the CLKOUT edges, because an edge
    that sits on a REF edge would otherwise fall in either cycle.
    """
    rise = waveforms._edges("clock_rise", clock_rise, 2)
    bounds = waveforms._edges("ref_edges", ref_edges, 2)
    n = waveforms._ratio(n)
    period = (bounds[-1] - bounds[0]) / (bounds.size - 1) / n
    following = rise[rise >= bounds[0]]
    if following.size == 0:
        raise MeasureError("no CLKOUT edge after the first REF edge")
    shift = (following[0] - bounds[0] + period / 2) % period
    if rise[-1] < bounds[-1] + shift:
        raise MeasureError("the CLKOUT record ends before the last counted REF cycle")
    return np.diff(np.searchsorted(rise, bounds + shift, "left")).astype(int)


def count_ok(counts, n):
    """Whether every counted REF cycle holds exactly N ring edges."""
    counts = waveforms._series("counts", counts, 1)
    return bool(np.all(counts == waveforms._ratio(n)))


def first_correction(step_error, next_error, pre_error, floor=NOISE_FLOOR):
    """Sign check of the loop's first correction after a REF phase step.

    step_error is DIV - REFD of the step cycle and next_error that of the cycle after it, both
    about the run's own pre-step value. The step moves REFD and the ring's edge with it, so a
    loop that corrects takes the next cycle's error to the other side of the pre-step value.
    Returns 1.0 for the right sign, 0.0 for the wrong one or for no correction above the floor.
    """
    step = waveforms._number("step_error", step_error) - waveforms._number("pre_error", pre_error)
    after = waveforms._number("next_error", next_error) - waveforms._number("pre_error", pre_error)
    floor = waveforms._number("floor", floor)
    if abs(step) <= floor:
        raise MeasureError(f"the step moved DIV - REFD by only {step * 1e12:.3f} ps")
    if abs(after) <= floor:
        return 0.0
    return float(np.sign(after) == -np.sign(step))



def half_periods(clock_rise, clock_fall, begin, end, ring_period):
    """CLKOUT high and low times between begin and end, over the ring period."""
    rise = waveforms._edges("clock_rise", clock_rise, 1)
    fall = waveforms._edges("clock_fall", clock_fall, 1)
    begin, end = waveforms._number("begin", begin), waveforms._number("end", end)
    ring_period = waveforms._number("ring_period", ring_period)
    if not ring_period > 0 or not end > begin:
        raise MeasureError(f"no span to time: {begin:g} to {end:g} s at a ring period of {ring_period:g} s")
    merged = np.sort(np.concatenate([rise, fall]))
    merged = merged[(merged > begin) & (merged < end)]
    if merged.size < 2:
        raise MeasureError("fewer than two CLKOUT edges in the span")
    return np.diff(merged) / ring_period


def window_offsets(errors, target, window):
    """Each cycle's DIV - REFD less the settled target, and whether every one is within window."""
    errors = waveforms._series("errors", errors, 1)
    target = waveforms._number("target", target)
    window = waveforms._number("window", window)
    if not window > 0:
        raise MeasureError(f"the SLIP window must be positive, not {window * 1e12:g} ps")
    offsets = errors - target
    return offsets, bool(np.all(np.abs(offsets) <= window))


def judge_lock(clock_rise, clock_fall, refp, n, errors, twin_errors, target, window,
               step_cycle, limit=HALF_PERIOD_LIMIT):
    """Lock verdict of the stepped transistor run and its unstepped twin.

    refp holds one REFP edge more than there are cycles, so every cycle has both ends. The N count
    and the half periods are judged on the stepped run, the window about the settled target on the
    twin, because the step cycle carries the step that injection passes straight through, and the
    first correction on the stepped run less the twin.
    """
    refp = waveforms._edges("refp", refp, 3)
    errors = waveforms._series("errors", errors, 2)
    twin_errors = waveforms._series("twin_errors", twin_errors, 2)
    cycles = refp.size - 1
    if errors.size != cycles or twin_errors.size != cycles:
        raise MeasureError(f"{errors.size} stepped and {twin_errors.size} twin cycles against "
                           f"{cycles} REFP cycles")
    if not isinstance(step_cycle, (int, np.integer)) or not 0 < step_cycle < cycles - 1:
        raise MeasureError(f"step cycle {step_cycle!r} leaves no cycle after it in {cycles}")
    n = waveforms._ratio(n)

    # Count ring edges in every cycle
    counts = cycle_counts(clock_rise, refp, n)

    # Time every CLKOUT half period over the same cycles
    ring_period = (refp[-1] - refp[0]) / cycles / n
    halves = half_periods(clock_rise, clock_fall, refp[0], refp[-1], ring_period)

    # Bound the twin about the settled target
    offsets, window_ok = window_offsets(twin_errors, target, window)

    # Read the first correction on the run less its twin
    response = errors - twin_errors
    sign = first_correction(response[step_cycle], response[step_cycle + 1], 0.0)

    verdict = {
        "count_ok": count_ok(counts, n),
        "window_ok": window_ok,
        "half_period_ok": bool(halves.min() >= limit),
        "sign_ok": sign == 1.0,
    }
    verdict["locked"] = all(verdict.values())
    verdict.update({"counts": counts, "offsets": offsets, "response": response,
                    "shortest": float(halves.min()), "longest": float(halves.max())})
    return verdict
