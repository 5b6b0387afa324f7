"""Waveform measurements"""

import numpy as np

LOCK_WINDOW = (0.20, 0.45)
LOCK_CYCLES = 16
LOCK_MAX_ERROR = 10e-12
LOCK_MAX_STEP = 1e-12
LOCK_MIN_HALF_PERIOD = 0.4


class MeasureError(ValueError):
    pass


# Input checks

def _series(name, values, minimum=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _time(name, values):
    time = _series(name, values, 2)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name} goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{name} spans no time")
    return time


def _edges(name, values, minimum=1):
    edges = _series(name, values, minimum)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return edges


def _number(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _ratio(n):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"N must be a positive integer, not {n!r}")
    return int(n)


# Edges and periods

def crossings(time, signal, level, edge="rise"):
    """Times at which a sampled signal crosses a level, interpolated between samples."""
    time = _time("time", time)
    signal = _series("signal", signal, 2)
    if signal.size != time.size:
        raise MeasureError(f"signal has {signal.size} samples for {time.size} time points")
    level = _number("level", level)

    # Find the sample pairs that bracket the level
    before, after = signal[:-1], signal[1:]
    if edge == "rise":
        found = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        found = np.flatnonzero((before > level) & (after <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if found.size == 0:
        raise MeasureError(f"the signal has no {edge} edge through {level:g}")

    # Interpolate inside each pair
    fraction = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edges("edges", edges, 2))


def mean_period(edges):
    edges = _edges("edges", edges, 2)
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges):
    return 1.0 / mean_period(edges)


# Ring bands

def band_table(lo, hi):
    """Range and least overlap of the ring's bands.

    lo and hi hold each band's frequency at the low and high end of the control window, band 0
    first. fmin and fmax are the lowest and highest frequencies any band reaches. The bands are
    sorted by their low end, and each adjacent pair overlaps by
    100*(hi_slower - lo_faster)/lo_faster percent, negative where a gap lies between them.
    """
    lo = _series("lo", lo, 2)
    hi = _series("hi", hi, 2)
    if lo.size != hi.size:
        raise MeasureError(f"{lo.size} low ends for {hi.size} high ends")
    if np.any(lo <= 0):
        raise MeasureError("band frequencies must be positive")
    rising = hi > lo
    if not np.all(rising):
        band = int(np.flatnonzero(~rising)[0])
        raise MeasureError(f"band {band} does not rise across the window")

    # Pair each band with the next faster one
    order = np.lexsort((hi, lo))
    pairs = []
    for slower, faster in zip(order[:-1], order[1:]):
        overlap = 100.0 * (hi[slower] - lo[faster]) / lo[faster]
        pairs.append((int(slower), int(faster), float(overlap)))

    # Pick the least overlap
    worst = min(pairs, key=lambda pair: pair[2])
    return {"fmin": float(lo.min()), "fmax": float(hi.max()), "overlap_pct": worst[2],
            "worst_pair": worst[:2], "pairs": pairs}


# Deterministic jitter

def injected_cycle_dj(clk_edges, ref_edges, n, delay=None, cycles=None):
    """Length of the injected CLKOUT cycle against the mean cycle, in ps.

    With a path delay, the injected cycle of a REF cycle is the one that ends on the first CLKOUT
    rising edge at or after the REF edge plus the delay. Without one, it is the position among the
    N cycles that end at or after each REF edge whose mean length departs most from the mean cycle.
    The mean cycle is taken over the same CLKOUT cycles, and cycles keeps only the last REF cycles.
    """
    clk = _edges("clk_edges", clk_edges, 3)
    ref = _edges("ref_edges", ref_edges, 2)
    n = _ratio(n)
    if cycles is not None and (not isinstance(cycles, (int, np.integer)) or cycles < 2):
        raise MeasureError(f"cycles must be an integer of at least 2, not {cycles!r}")
    first = np.searchsorted(clk, ref if delay is None else ref + _number("delay", delay), "left")

    # Keep the REF cycles whose CLKOUT cycles lie inside the record
    if delay is None:
        usable = (first >= 1) & (first + n - 1 < clk.size)
    else:
        usable = (first >= 1) & (first < clk.size)
    first = first[usable]
    if cycles is not None:
        if first.size < cycles:
            raise MeasureError(f"{first.size} REF cycles hold a whole injected cycle, "
                               f"{cycles} are needed")
        first = first[first.size - cycles:]
    if first.size < 2:
        raise MeasureError(f"{first.size} REF cycles hold a whole injected cycle, "
                           "at least 2 are needed")

    # Pick the injected cycle of each REF cycle
    if delay is None:
        ends = first[:, None] + np.arange(n)[None, :]
        lengths = clk[ends] - clk[ends - 1]
        mean = lengths.mean()
        position = int(np.argmax(np.abs(lengths.mean(axis=0) - mean)))
        injected = lengths[:, position]
    else:
        if first[-1] == first[0]:
            raise MeasureError("every REF cycle points at the same CLKOUT edge")
        mean = (clk[first[-1]] - clk[first[0]]) / (first[-1] - first[0])
        position = None
        injected = clk[first] - clk[first - 1]

    deviation = (injected - mean) * 1e12
    result = {"dj_ps": float(abs(deviation.mean())), "dj_signed_ps": float(deviation.mean()),
              "mean_cycle_ps": float(mean * 1e12), "cycles": float(first.size),
              "dj_cycles_ps": deviation.tolist()}
    if position is not None:
        result["position"] = float(position)
    return result


# Lock

def lock_decision(clk_rise, clk_fall, ref_edges, div_edges, refd_edges, vctrl_time, vctrl, n,
                  window=LOCK_WINDOW, cycles=LOCK_CYCLES, max_error=LOCK_MAX_ERROR,
                  max_step=LOCK_MAX_STEP, min_half_period=LOCK_MIN_HALF_PERIOD):
    """Judge lock over the last REF cycles of a loop run (times in s, VCTRL in V).

    The run is locked when every judged REF cycle holds exactly N CLKOUT rising edges, no CLKOUT
    half period is shorter than min_half_period*T (T = T_ref/N), |DIV - REFD| stays within
    max_error and changes by at most max_step from cycle to cycle, and VCTRL stays inside the
    window. The error is DIV - REFD, positive when DIV lags.
    """
    rise = _edges("clk_rise", clk_rise, 1)
    fall = _edges("clk_fall", clk_fall, 1)
    ref = _edges("ref_edges", ref_edges, 2)
    div = _edges("div_edges", div_edges, 1)
    refd = _edges("refd_edges", refd_edges, 1)
    time = _time("vctrl_time", vctrl_time)
    control = _series("vctrl", vctrl, 2)
    if control.size != time.size:
        raise MeasureError(f"vctrl has {control.size} samples for {time.size} time points")
    n = _ratio(n)
    low, high = (_number("window", value) for value in window)
    if not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise MeasureError(f"cycles must be an integer of at least 2, not {cycles!r}")

    # Choose the last REF cycles that end one ring cycle before the record does
    period = np.median(np.diff(ref)) / n
    inside = ref[(ref >= time[0]) & (ref <= time[-1] - period)]
    if inside.size < cycles + 1:
        raise MeasureError(f"the record holds {max(inside.size - 1, 0)} whole REF cycles, "
                           f"{cycles} are needed to judge lock")
    bounds = inside[-(cycles + 1):]
    period = (bounds[-1] - bounds[0]) / cycles / n

    # Count rising edges per REF cycle
    # Shift the counting windows half a ring cycle away from the CLKOUT edges, because an edge
    # that sits on a REF edge would otherwise be counted in either cycle.
    following = rise[rise >= bounds[0]]
    shift = ((following[0] - bounds[0] + period / 2) % period) if following.size else 0.0
    counts = np.diff(np.searchsorted(rise, bounds + shift, "left"))

    # Find the shortest half period
    start, stop = bounds[0] + shift, bounds[-1] + shift
    merged = np.sort(np.concatenate([rise, fall]))
    merged = merged[(merged >= start) & (merged <= stop)]
    half = np.diff(merged).min() / period if merged.size >= 2 else 0.0

    # Pair each REFD edge with the nearest DIV edge
    errors = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        later = refd[(refd >= begin) & (refd < end)]
        if later.size == 0:
            raise MeasureError(f"no REFD edge in the REF cycle at {begin:.6g} s")
        nearest = div[np.argmin(np.abs(div - later[0]))]
        errors.append(nearest - later[0])
    errors = np.array(errors)
    steps = np.abs(np.diff(errors))

    # Take VCTRL over the judged cycles
    held = (time > bounds[0]) & (time < bounds[-1])
    samples = np.concatenate([np.interp([bounds[0], bounds[-1]], time, control), control[held]])
    vmin, vmax = samples.min(), samples.max()

    # Combine the parts
    count_ok = bool(np.all(counts == n))
    vctrl_ok = bool(low <= vmin and vmax <= high)
    largest = np.abs(errors).max()
    largest_step = steps.max()
    locked = (count_ok and vctrl_ok and half >= min_half_period and largest <= max_error
              and largest_step <= max_step)
    return {"locked": float(locked), "count_ok": float(count_ok),
            "min_half_period_ratio": float(half), "max_abs_err_ps": float(largest * 1e12),
            "max_err_step_ps": float(largest_step * 1e12), "vctrl_min_v": float(vmin),
            "vctrl_max_v": float(vmax), "vctrl_ok": float(vctrl_ok),
            "cycles_judged": float(cycles), "errors_ps": (errors * 1e12).tolist(),
            "counts": counts.tolist()}


# Power

def _window_integral(time, values, t0, t1):
    """Trapezoid integral of a record between t0 and t1, its ends interpolated."""
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s is not inside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    held = (time > t0) & (time < t1)
    points = np.concatenate([[t0], time[held], [t1]])
    inside = np.concatenate([[np.interp(t0, time, values)], values[held], [np.interp(t1, time, values)]])
    return np.trapezoid(inside, points)


def power_mw(time, current, vdd, t0, t1):
    """Average power that a supply source delivers between t0 and t1, in mW.

    ngspice gives a source's current flowing into its positive terminal, so i(vdd) is negative
    while the source delivers power and the sign is turned here.
    """
    time = _time("time", time)
    current = _series("current", current, 2)
    if current.size != time.size:
        raise MeasureError(f"current has {current.size} samples for {time.size} time points")
    vdd = _number("vdd", vdd)
    t0, t1 = _number("t0", t0), _number("t1", t1)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd:g}")
    average = _window_integral(time, current, t0, t1) / (t1 - t0)
    return float(-vdd * average * 1e3)


# Records

def require(record, names, source):
    """Refuse a record of vectors or measures that lacks any of the names."""
    if not hasattr(record, "keys"):
        raise MeasureError(f"{source} gave no record")
    missing = [name for name in names if name not in record]
    if missing:
        raise MeasureError(f"{source} gave no {', '.join(missing)}")
    return record


# Edge pairing

def following(starts, events, window):
    """The first event after each start and before start + window, NaN where none falls there."""
    starts = _series("starts", starts)
    events = _series("events", events, 0)
    if np.any(np.diff(events) < 0):
        raise MeasureError("events go backwards")
    window = _number("window", window)
    if window <= 0:
        raise MeasureError(f"window must be positive, not {window:g}")

    # Take the next event and drop it where it falls outside the window
    index = np.searchsorted(events, starts, "right")
    found = np.full(starts.size, np.nan)
    inside = index < events.size
    found[inside] = events[index[inside]]
    found[found >= starts + window] = np.nan
    return found


def nearest(edges, target):
    """The edge closest to a target time."""
    edges = _series("edges", edges)
    target = _number("target", target)
    return float(edges[np.argmin(np.abs(edges - target))])


def delays_after(edges, references):
    """Time from the latest reference edge before each edge, skipping edges that have none."""
    edges = _series("edges", edges)
    references = _edges("references", references)
    index = np.searchsorted(references, edges, "left") - 1
    kept = index >= 0
    if not np.any(kept):
        raise MeasureError("no edge follows a reference edge")
    return edges[kept] - references[index[kept]]


def pulse_widths(rises, falls):
    """Time from each rising edge to the first falling edge after it."""
    rises = _edges("rises", rises)
    falls = _edges("falls", falls, 0)
    index = np.searchsorted(falls, rises, "right")
    kept = index < falls.size
    if not np.any(kept):
        raise MeasureError("no rising edge is followed by a falling edge")
    return falls[index[kept]] - rises[kept]


def cycle_counts(edges, clock_edges):
    """Clock edges inside each interval between successive edges, the interval's start excluded."""
    edges = _edges("edges", edges, 2)
    clock = _series("clock_edges", clock_edges, 0)
    if np.any(np.diff(clock) <= 0):
        raise MeasureError("clock_edges is not strictly increasing")
    return np.diff(np.searchsorted(clock, edges, "right")).astype(int)


# Pulse area

def high_time(time, signal, swing, t0, t1):
    """Time a logic signal spends high between t0 and t1, as its integral over the swing."""
    time = _time("time", time)
    signal = _series("signal", signal, 2)
    if signal.size != time.size:
        raise MeasureError(f"signal has {signal.size} samples for {time.size} time points")
    swing = _number("swing", swing)
    t0, t1 = _number("t0", t0), _number("t1", t1)
    if swing <= 0:
        raise MeasureError(f"swing must be positive, not {swing:g}")
    return float(_window_integral(time, signal, t0, t1) / swing)


# Step-limit comparison

def cycle_difference(errors, reference):
    """Largest difference between two runs' per-cycle errors, cycle by cycle, with its cycle.

    Both runs start their cycles at the same injection, so cycle k of one is cycle k of the other.
    """
    errors = _series("errors", errors, 1)
    reference = _series("reference", reference, 1)
    if errors.size != reference.size:
        raise MeasureError(f"{errors.size} cycles against {reference.size} in the reference run")
    gap = np.abs(errors - reference)
    worst = int(np.argmax(gap))
    return {"largest_ps": float(gap[worst] * 1e12), "cycle": float(worst),
            "signed_ps": float((errors[worst] - reference[worst]) * 1e12)}


# Pump code

def loop_gain(kf_per_v, pump_a, capacitance_f, ref_period_s):
    """Per-cycle gain of the tracking loop, g = K_f I_cp T_ref / C_t."""
    values = [_number(name, value) for name, value in
              (("kf_per_v", kf_per_v), ("pump_a", pump_a), ("capacitance_f", capacitance_f),
               ("ref_period_s", ref_period_s))]
    if any(value <= 0 for value in values):
        raise MeasureError("loop gain needs a positive K_f, pump current, capacitance and period")
    kf, pump, capacitance, period = values
    return kf * pump * period / capacitance


def pump_code(kf_per_v, pump_table_a, capacitance_f, ref_period_s, target=0.20):
    """The pump code whose loop gain lies nearest the target, with that gain."""
    table = _series("pump_table_a", pump_table_a, 2)
    if np.any(table <= 0) or np.any(np.diff(table) <= 0):
        raise MeasureError("the pump table must rise with the code and stay positive")
    gains = np.array([loop_gain(kf_per_v, current, capacitance_f, ref_period_s) for current in table])
    code = int(np.argmin(np.abs(np.log(gains / _number("target", target)))))
    return code, float(gains[code])
