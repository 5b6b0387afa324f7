"""Ring tuning bench"""

import csv
import os
import queue
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402

BANDS = 32
WINDOW = (0.20, 0.45)
PRESET = 0.325
TARGET_HZ = 4.6875e9
DIVIDES = (8, 15)
WORKERS = 2
STEPS_PER_CYCLE = 60
RETRY_STEP = 0.6

# Fastest frequency of a corner against the tt_25c table, used to pick each band's time step
CORNER_SPEED = {"tt_25c": 1.05, "ss_125c": 0.75, "ff_m40c": 1.2}

# At ff_m40c a step above 2.25 ps ends in "timestep too small" at the IREF node after a VCTRL
# step in most bands, up to 0.45 V or down to 0.20 V, for a cause not yet found.
STEP_CEILING = {"ff_m40c": 2.25e-12}

# Each tuning point is a segment of the run, given as (length, measuring window). Curve and probe
# runs start from 0 V, because the divider's dynamic nodes leave no operating point, and the bias
# takes about 1.1 ns to come up. Sweep and lock runs start with the bias at its operating point,
# and in a lock run the pump bias settles last. The later segments start from a VCTRL step, after
# which VBP takes about 0.7 ns to settle to 0.1 %.
TUNE_VOLTS = (WINDOW[0], PRESET, WINDOW[1])
CURVE_SEGMENTS = ((2.2e-9, 0.8e-9), (1.4e-9, 0.7e-9), (1.4e-9, 0.7e-9), (1.4e-9, 0.7e-9))
LOCK_SEGMENTS = ((1.6e-9, 1.0e-9), (1.4e-9, 0.7e-9), (1.4e-9, 0.7e-9), (1.4e-9, 0.7e-9))
# At N = 8 the ring runs near 2.5 GHz, so each window holds three periods rather than 1.7.
SLOW_LOCK_SEGMENTS = ((2.0e-9, 1.2e-9), (1.9e-9, 1.2e-9), (1.9e-9, 1.2e-9), (1.9e-9, 1.2e-9))
PROBE_SEGMENTS = ((2.0e-9, 0.8e-9),)
KF_STEP = 0.025
KS_STEP = 0.02
LOCK_STEP = 2e-12

# The mux run lets the bias and ring settle for MUX_SETTLE, measures the FB path over MUX_CYCLES
# ring cycles, then raises FORCE and takes one REF rise and one fall in MUX_AFTER. REFP follows
# the REF source by about 0.18 ns at tt_25c, so the last output edge comes about 0.6 ns after
# FORCE there.
MUX_SETTLE = 0.8e-9
MUX_CYCLES = 2.5
MUX_AFTER = 0.8e-9

# Supply response at the N = 15 lock point: a 20 mV droop held 30 REF cycles with VCTRL fixed,
# read a REF cycle at a time. The whole core with the pump in hold read the same K_s as this deck
# with the codes on the same supply (1.54 against 1.59 /V at tt_25c, 1.12 against 1.20 /V at
# ff_m40c), so the ring, its bias and its loads carry the IP's supply response. A 4 ps step still
# gives 50 points a cycle at 4.7 GHz and halves the run's cost.
SUPPLY_STEP_V = -0.02
SUPPLY_CYCLES = 30
SUPPLY_EDGE = 100e-12
SUPPLY_TIME_STEP = 4e-12

# Band sweep by the period law
# Band 0 and the one-bit bands fix T0 and the bit weights, bands 15 and 31 the bends, and the
# check bands test the law.
LAW_BANDS = (0, 1, 2, 4, 8, 16, 15, 31)
CHECK_BANDS = (21, 10)

# The law misses its check bands by 0.43, 0.49 and 0.99 % at tt_25c, ss_125c and ff_m40c, mostly
# the scatter of windows a few cycles long, while a bit built from the wrong count of units
# misses by several per cent, so the full sweep starts above 1.5 %.
RESIDUAL_LIMIT_PCT = 1.5

# A millivolt on VBP moves the ring by about 0.7 %, and VBP comes within 0.3 mV of its end value
# 0.4 ns after the start, 0.6 ns after the step to 0.325 V and 0.8 ns after the step to 0.20 V
# (band 00000, tt_25c), which sets the settling before each window.
SWEEP_VOLTS = TUNE_VOLTS[::-1]
SWEEP_SETTLE = (0.5e-9, 0.7e-9, 0.9e-9)
SWEEP_WINDOW_MIN = 0.3e-9
SWEEP_CYCLES = 1.6

# Least frequency at each sweep voltage over the three corners, against TT_PRESET_GHZ, so that
# each window holds SWEEP_CYCLES periods and so two edges of one direction. At ff_m40c and 0.20 V
# the ring runs at 0.43 of the table, and a window of one rise and one fall read 3 % high there.
LEAST_SHARE = {0.45: 0.8, 0.325: 0.75, 0.20: 0.4}

BIAS_NODE = re.compile(r"v\((iref|en|vb[np]|vb[np]cp|xbias\.[a-z]+)\)")

LOCK_VOLTS = (0.25, 0.30, 0.375, 0.45)
CORE_VOLTS = (0.25, 0.35, 0.45)
CORE_SEGMENTS = ((2.4e-9, 1.0e-9), (1.4e-9, 0.7e-9), (1.3e-9, 0.65e-9))
LOCK_SEARCH = 1

# Rounds of band tuning for the model's table: a first guess, then the bands that surround it
MODEL_ROUNDS = 4

# Each corner's presets against TT_PRESET_GHZ on the ring bench, for the first guess of the model's
# bands: the median over the 32-band table of the blocks bench on 7f83341 at each corner
PRESET_SHARE = {"tt_25c": 0.97, "ss_125c": 0.75, "ff_m40c": 1.17}

PHASES = {"p0": 0, "n1": 45, "p2": 90, "n3": 135, "n0": 180, "p1": 225, "n2": 270, "p3": 315}

# Search seeds: the tt_25c band table at 0.325 V and 0.45 V, GHz, from the band sweep of an
# earlier revision (about 4 % off the present circuits). They set only the first guess of a band
# search, scaled by the same run's probes, and each band's time step; no figure is read from them.
TT_PRESET_GHZ = (7.54, 7.19, 6.85, 6.54, 6.26, 5.99, 5.73, 5.50, 5.28, 5.08, 4.88, 4.70, 4.53,
                 4.38, 4.23, 4.09, 3.95, 3.83, 3.71, 3.60, 3.49, 3.39, 3.30, 3.21, 3.13, 3.05,
                 2.96, 2.89, 2.82, 2.75, 2.69, 2.63)
TT_HIGH_GHZ = (8.75, 8.35, 7.97, 7.61, 7.28, 6.98, 6.68, 6.41, 6.17, 5.93, 5.71, 5.50, 5.30, 5.12,
               4.95, 4.79, 4.63, 4.49, 4.35, 4.23, 4.10, 3.99, 3.88, 3.77, 3.67, 3.58, 3.49, 3.40,
               3.31, 3.23, 3.16, 3.09)


# Segments

def segment_windows(segments):
    """Measurement window (start, stop) of each segment, given (length, window) pairs."""
    windows = []
    end = 0.0
    for length, window in segments:
        if not 0 < window <= length:
            raise waves.MeasureError(f"window {window:g} s does not fit a {length:g} s segment")
        end += length
        windows.append((end - window, end))
    if not windows:
        raise waves.MeasureError("no segments")
    return windows


def edges_between(time_s, signal, edge, start, stop):
    try:
        found = waves.crossings(time_s, signal, 0.0, edge)
    except waves.MeasureError as error:
        if "has no" not in str(error):
            raise
        return np.empty(0)
    return found[(found >= start) & (found <= stop)]


def window_frequency(time_s, differential, start, stop):
    """Frequency of a differential phase from its zero crossings inside [start, stop].

    Whole periods of both edge directions are used where there are any, so that an unequal duty
    cycle cancels. A window with a single rise and a single fall gives a half-period estimate.
    """
    if not stop > start:
        raise waves.MeasureError(f"empty window {start:g} to {stop:g} s")
    rises = edges_between(time_s, differential, "rise", start, stop)
    falls = edges_between(time_s, differential, "fall", start, stop)
    cycles, span = 0, 0.0
    for found in (rises, falls):
        if found.size >= 2:
            cycles += found.size - 1
            span += found[-1] - found[0]
    if cycles:
        return cycles / span
    if rises.size == 1 and falls.size == 1:
        return 0.5 / abs(rises[0] - falls[0])
    raise waves.MeasureError(f"ring not oscillating between {start:.3g} and {stop:.3g} s")


def window_mean(time_s, values, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.shape != values.shape or time_s.size < 2:
        raise waves.MeasureError("waveform and time differ in length or are too short")
    if not time_s[0] <= start < stop <= time_s[-1]:
        raise waves.MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    held = (time_s > start) & (time_s < stop)
    points = np.concatenate([[start], time_s[held], [stop]])
    samples = np.concatenate([[np.interp(start, time_s, values)], values[held],
                              [np.interp(stop, time_s, values)]])
    return float(np.trapezoid(samples, points) / (stop - start))


def segment_frequencies(vectors, segments):
    time_s = vectors["time"]
    differential = vectors["v(p0)"] - vectors["v(n0)"]
    return [window_frequency(time_s, differential, start, stop)
            for start, stop in segment_windows(segments)]


# Lock point

def lock_control(target, volts, frequencies):
    """VCTRL that reaches target on a band's piecewise-linear curve, and K_f there in 1/V.

    K_f is the slope of the bracketing piece divided by the target frequency.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.shape != frequencies.shape or volts.size < 2:
        raise waves.MeasureError("a tuning curve needs two or more points of equal length")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
        raise waves.MeasureError("the tuning curve holds NaN or infinite values")
    order = np.argsort(volts)
    volts, frequencies = volts[order], frequencies[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise waves.MeasureError("the tuning curve does not rise with VCTRL")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise waves.MeasureError(f"{target / 1e9:.4g} GHz lies outside the curve "
                                 f"({frequencies[0] / 1e9:.4g} to {frequencies[-1] / 1e9:.4g} GHz)")
    piece = min(int(np.searchsorted(frequencies, target, "right")) - 1, volts.size - 2)
    slope = (frequencies[piece + 1] - frequencies[piece]) / (volts[piece + 1] - volts[piece])
    control = volts[piece] + (target - frequencies[piece]) / slope
    return float(control), float(slope / target)


def nearest_band(target, preset, low=None, high=None):
    """Band whose preset frequency is nearest target, among those that reach it if any do."""
    preset = np.asarray(preset, dtype=float)
    if preset.ndim != 1 or preset.size == 0 or not np.all(np.isfinite(preset)):
        raise waves.MeasureError("no usable preset frequencies")
    distance = np.abs(preset - target)
    if low is not None and high is not None:
        reach = (np.asarray(low, dtype=float) <= target) & (target <= np.asarray(high, dtype=float))
        if reach.shape != preset.shape:
            raise waves.MeasureError("band ends and preset frequencies differ in length")
        if np.any(reach):
            distance = np.where(reach, distance, np.inf)
    return int(np.argmin(distance))


# Phases

def phase_error(vectors, start, stop, supply):
    """Largest departure of the eight rising edges from 45 degree spacing, in degrees."""
    missing = [net for net in ("time", *(f"v({net})" for net in PHASES)) if net not in vectors]
    if missing:
        raise waves.MeasureError(f"no {', '.join(missing)} for the phase check")
    time_s = vectors["time"]
    level = supply / 2
    reference = waves.crossings(time_s, vectors["v(p0)"], level, "rise")
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 2:
        raise waves.MeasureError("too few P0 edges for the phase check")
    period = waves.mean_period(reference)
    worst = 0.0
    for net, ideal in PHASES.items():
        edges = waves.crossings(time_s, vectors[f"v({net})"], level, "rise")
        for edge in reference[:-1]:
            later = edges[edges >= edge]
            if later.size == 0:
                raise waves.MeasureError(f"no {net} edge after P0")
            measured = (later[0] - edge) / period * 360 % 360
            error = (measured - ideal + 180) % 360 - 180
            worst = max(worst, abs(error))
    return worst


def code_bits(band):
    return {f"bit{k}": (band >> k) & 1 for k in range(5)}


def segment_params(segments, volts):
    params = {f"seg{k + 1}": f"{length:g}" for k, (length, _) in enumerate(segments)}
    params |= {f"vc{k + 1}": f"{volt:g}" for k, volt in enumerate(volts)}
    for k in range(len(volts), 4):
        params[f"vc{k + 1}"] = f"{volts[-1]:g}"
    params["tstop"] = f"{sum(length for length, _ in segments):g}"
    return params


class Folders:
    """Run folders handed to one run at a time, one a worker"""

    def __init__(self, names, corner_name):
        self.corner_name = corner_name
        self.free = queue.Queue()
        self.first = None
        for name in names:
            folder = spice.prepare(spice.workdir(name, corner_name), corner_name)
            self.first = self.first or folder
            self.free.put(folder)

    def bench(self, template, name, **params):
        folder = self.free.get()
        try:
            return spice.bench(template, folder, name, **params)
        finally:
            self.free.put(folder)


def time_step(fastest_hz):
    """Largest time step, in whole 0.25 ps, that still gives STEPS_PER_CYCLE at fastest_hz."""
    if not fastest_hz > 0:
        raise waves.MeasureError(f"no time step for {fastest_hz!r} Hz")
    quarters = int(4e12 / (STEPS_PER_CYCLE * fastest_hz))
    if quarters < 1:
        raise waves.MeasureError(f"{fastest_hz / 1e9:.3g} GHz needs a step below 0.25 ps")
    return quarters * 0.25e-12


def run_tune(folders, name, step, start=(), **params):
    """Raw file and step of one ring_tune.sp run, retried once at a finer step if it fails."""
    try:
        _, raw = folders.bench("ring_tune.sp", name, lines=start, step=f"{step:g}", **params)
    except spice.SimulationError as error:
        where = spice.collapsed(error)
        if where is None:
            raise
        step *= RETRY_STEP
        print(f"  {name}: the time step collapsed{where}, running again at {step * 1e12:.2f} ps",
              flush=True)
        _, raw = folders.bench("ring_tune.sp", name, lines=start, step=f"{step:g}", **params)
    return raw, step


def tune(folders, band, volts, segments, label="tune", start=()):
    """Frequencies of one band at the given control voltages, one segment each."""
    speed = CORNER_SPEED.get(folders.corner_name, max(CORNER_SPEED.values()))
    step = min(time_step(speed * TT_HIGH_GHZ[band] * 1e9),
               STEP_CEILING.get(folders.corner_name, 1.0))
    name = f"{label}{band:02d}"
    params = {**segment_params(segments, volts), **code_bits(band)}
    for _ in range(2):
        raw, step = run_tune(folders, name, step, start, **params)
        try:
            found = segment_frequencies(spice.read_raw(raw), segments)
        except waves.MeasureError as error:
            raise spice.SimulationError(f"band {band:05b}: {error}") from None

        # rerun once with a finer step when the band ran faster than its guess
        needed = time_step(max(found))
        if needed >= step:
            break
        print(f"  band {band:05b} reran at {needed * 1e12:g} ps", flush=True)
        step = needed
    shown = " / ".join(f"{value / 1e9:.3f}" for value in found)
    print(f"  band {band:05b} at {', '.join(f'{v:.3f}' for v in volts)} V: {shown} GHz", flush=True)
    return found


def lock_point(folders, band, control, supply, name="lock", start=(), segments=LOCK_SEGMENTS):
    """Gain, supply sensitivity, power, pump current and phases at a band's lock voltage."""
    volts = (control, control, control - KF_STEP, control + KF_STEP)
    raw, _ = run_tune(folders, name, LOCK_STEP, start, dvdd=KS_STEP,
                      **segment_params(segments, volts), **code_bits(band))
    vectors = spice.read_raw(raw)
    try:
        nominal, raised, below, above = segment_frequencies(vectors, segments)
        start, stop = segment_windows(segments)[0]
        time_s = vectors["time"]
        figures = {
            "kf_per_v": (above - below) / (2 * KF_STEP) / nominal,
            "ks_per_v": (raised - nominal) / KS_STEP / nominal,
            "lock_ghz": nominal / 1e9,
            "power_mw": waves.power_mw(time_s, -vectors["i(vring)"], supply, start, stop),
            "icp_ua": -4e6 * window_mean(time_s, vectors["i(vcpn)"], start, stop),
            "icp_p_ua": 4e6 * window_mean(time_s, vectors["i(vcpp)"], start, stop),
            "phase_error_deg": phase_error(vectors, start, stop, supply),
        }
    except waves.MeasureError as error:
        raise spice.SimulationError(f"lock run: {error}") from None
    print(f"ring: lock run band {band:05b} at {control:.4f} V, {nominal / 1e9:.3f} GHz, "
          f"K_f {figures['kf_per_v']:.2f} /V, K_s {figures['ks_per_v']:.2f} /V", flush=True)
    return figures


def cycle_ks(time_s, differential, reference, first, period, cycles, step_v):
    """Supply sensitivity (/V) of each REF cycle from first on, against the reference window's frequency."""
    step_v = waves._number("step_v", step_v)
    period = waves._number("period", period)
    if step_v == 0 or period <= 0 or cycles < 1:
        raise waves.MeasureError(f"no per-cycle K_s for a {step_v:g} V step, {period:g} s cycles, {cycles} cycles")
    nominal = window_frequency(time_s, differential, *reference)
    found = [window_frequency(time_s, differential, first + k * period, first + (k + 1) * period)
             for k in range(cycles)]
    return (np.array(found) / nominal - 1) / step_v


def largest_ks(ks):
    """The per-cycle K_s of largest magnitude, with its sign."""
    ks = waves._series("ks", ks)
    return float(ks[int(np.argmax(np.abs(ks)))])


def supply_response(folders, band, control, period, start=()):
    """Per-cycle K_s at fixed VCTRL, the supply dropped by 20 mV for SUPPLY_CYCLES REF cycles."""
    held = SUPPLY_CYCLES * period
    segments = ((1.6e-9, 1.0e-9), (held + SUPPLY_EDGE + 0.1e-9, held), (0.2e-9, 0.1e-9))
    raw, _ = run_tune(folders, f"supply{band:02d}", SUPPLY_TIME_STEP, start, dvdd=SUPPLY_STEP_V,
                      tramp=f"{SUPPLY_EDGE:g}", **segment_params(segments, (control,) * 3),
                      **code_bits(band))
    vectors = spice.read_raw(raw)
    reference = segment_windows(segments)[0]
    try:
        ks = cycle_ks(vectors["time"], vectors["v(p0)"] - vectors["v(n0)"], reference,
                      segments[0][0] + SUPPLY_EDGE, period, SUPPLY_CYCLES, SUPPLY_STEP_V)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"supply run: {error}") from None
    largest = largest_ks(ks)
    print(f"ring: supply {SUPPLY_STEP_V * 1e3:+.0f} mV held {SUPPLY_CYCLES} REF cycles in band {band:05b} at "
          f"{control:.4f} V, K_s per cycle (/V) " + " ".join(f"{value:.3f}" for value in ks), flush=True)
    return {"supply_ks_first_per_v": float(ks[0]), "supply_ks_last_per_v": float(ks[-1]),
            "supply_ks_largest_per_v": largest}


def mux_delay(folders, band):
    """REF path delay of a mux copy driven by kit inverters, output rising, in ps."""
    text, _ = folders.bench("ring_mux_copy.sp", "muxcopy", **code_bits(band))
    values = spice.measures(text)
    if "ref_rise" not in values:
        raise spice.SimulationError("the mux copy run lost ref_rise")
    return values["ref_rise"] * 1e12


def path_delays(time_s, source, output, start, stop):
    """Mean delay (s) from the zero crossings of a differential input inside [start, stop] to the
    output's opposite crossing that follows, for the output falling and rising.

    An input crossing whose output does not cross before the input's next crossing is refused.
    """
    crossings = {edge: edges_between(time_s, source, edge, start, stop) for edge in ("rise", "fall")}
    everything = np.sort(np.concatenate(list(crossings.values())))
    delays = {}
    for edge, flipped in (("rise", "fall"), ("fall", "rise")):
        found = crossings[edge]
        if found.size == 0:
            raise waves.MeasureError(f"no input {edge} between {start:.3g} and {stop:.3g} s")
        answers = edges_between(time_s, output, flipped, start, time_s[-1])
        spans = []
        for edge_time in found:
            later = answers[answers > edge_time]
            following = everything[everything > edge_time]
            if later.size == 0 or (following.size and later[0] > following[0]):
                raise waves.MeasureError(f"no output {flipped} after the input {edge} at {edge_time:.4g} s")
            spans.append(later[0] - edge_time)
        delays[flipped] = float(np.mean(spans))
    return delays


def skew_figures(reference, feedback):
    """REF path against FB path per output edge (ps, REF minus FB), and the larger of the two."""
    figures = {}
    for edge in ("fall", "rise"):
        for name, values in (("reference", reference), ("feedback", feedback)):
            if edge not in values or not np.isfinite(values[edge]) or values[edge] <= 0:
                raise waves.MeasureError(f"no {name} path delay for the output {edge}")
        figures[f"mux_ref_{edge}_ps"] = reference[edge] * 1e12
        figures[f"mux_fb_{edge}_ps"] = feedback[edge] * 1e12
        figures[f"mux_skew_{edge}_ps"] = (reference[edge] - feedback[edge]) * 1e12
    figures["mux_skew_ps"] = max(abs(figures["mux_skew_fall_ps"]), abs(figures["mux_skew_rise_ps"]))
    return figures


def mux_skew(folders, band, control, frequency):
    """The mux's REF path from refpath against its FB path from stage 3, in the ring at a lock point.

    The ring runs with FORCE low for the FB path; then FORCE opens SEL and the REF edges pass.
    """
    period = 1 / frequency
    force = MUX_SETTLE + MUX_CYCLES * period
    params = {**code_bits(band), "control": f"{control:.4f}", "tforce": f"{force:g}",
              "tstop": f"{force + MUX_AFTER:g}"}
    start = bias_start(folders, control)
    step = min(LOCK_STEP, STEP_CEILING.get(folders.corner_name, 1.0))
    name = f"mux{band:02d}"
    try:
        _, raw = folders.bench("ring_mux.sp", name, lines=start, step=f"{step:g}", **params)
    except spice.SimulationError as error:
        where = spice.collapsed(error)
        if where is None:
            raise
        step *= RETRY_STEP
        print(f"  {name}: the time step collapsed{where}, running again at {step * 1e12:.2f} ps", flush=True)
        _, raw = folders.bench("ring_mux.sp", name, lines=start, step=f"{step:g}", **params)
    vectors = spice.read_raw(raw)
    try:
        waves.require(vectors, ["time", "v(p0)", "v(n0)", "v(p3)", "v(n3)", "v(refp)", "v(refn)"], name)
        time_s = vectors["time"]
        output = vectors["v(p0)"] - vectors["v(n0)"]
        feedback = path_delays(time_s, vectors["v(n3)"] - vectors["v(p3)"], output, MUX_SETTLE, force)
        reference = path_delays(time_s, vectors["v(refp)"] - vectors["v(refn)"], output, force,
                                time_s[-1])
        figures = skew_figures(reference, feedback)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"mux run in band {band:05b}: {error}") from None
    print(f"ring: mux in band {band:05b} at {control:.4f} V, REF path {figures['mux_ref_fall_ps']:.2f}/"
          f"{figures['mux_ref_rise_ps']:.2f} ps, FB path {figures['mux_fb_fall_ps']:.2f}/"
          f"{figures['mux_fb_rise_ps']:.2f} ps (output falling/rising)", flush=True)
    return figures


def lock_skews(folders, points):
    """The mux skew at each lock point, two runs at once, and the worst of them.

    points maps a divide ratio to its band, control voltage and frequency.
    """
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(points, pool.map(lambda divide: mux_skew(folders, *points[divide]), points)))
    figures = {}
    for divide, values in found.items():
        figures |= {f"n{divide}_{name}": value for name, value in values.items()}
    figures["mux_skew_ps"] = max(values["mux_skew_ps"] for values in found.values())
    return figures


def code_order(low, preset, high):
    """Whether every band runs slower than the one below it at all three points, and the
    largest step between neighbours at the preset, in per cent of the slower one."""
    columns = [np.asarray(column, dtype=float) for column in (low, preset, high)]
    if any(column.ndim != 1 or column.size < 2 for column in columns):
        raise waves.MeasureError("a band table needs two or more bands")
    if len({column.size for column in columns}) != 1:
        raise waves.MeasureError("band table columns differ in length")
    if not all(np.all(np.isfinite(column)) and np.all(column > 0) for column in columns):
        raise waves.MeasureError("the band table holds a frequency that is not positive and finite")
    falling = all(np.all(np.diff(column) < 0) for column in columns)
    steps = 100 * np.abs(np.diff(columns[1])) / np.minimum(columns[1][:-1], columns[1][1:])
    return {"monotonic": float(falling), "step_max_pct": float(np.max(steps))}


def window_place(control):
    """Place of a control voltage in the window, 0 at its low end and 1 at its high end."""
    if not np.isfinite(control):
        raise waves.MeasureError("no control voltage")
    return float((control - WINDOW[0]) / (WINDOW[1] - WINDOW[0]))


def table_guess(target, table):
    """Band that the band search keeps for target, and the control voltage that its three tuning
    points give."""
    low, preset, high = (np.array(column) for column in zip(*table))
    band = nearest_band(target, preset, low, high)
    try:
        control, _ = lock_control(target, TUNE_VOLTS, table[band])
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band {band:05b} for {target / 1e9:.4g} GHz: {error}") from None
    return band, control


def refined_control(target, control, point):
    """Control voltage that reaches target, one Newton step from a lock run at control.

    The slope is the lock run's own, taken KF_STEP either side of control.
    """
    nominal = point["lock_ghz"] * 1e9
    slope = point["kf_per_v"] * nominal
    if not (np.isfinite(nominal) and nominal > 0 and np.isfinite(slope) and slope > 0):
        raise waves.MeasureError("the lock run does not rise with VCTRL")
    return float(control + (target - nominal) / slope)


def refine(target, band, control, point):
    """The lock point in band from its lock run at control: control voltage and place in the window."""
    try:
        refined = refined_control(target, control, point)
        place = window_place(refined)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band {band:05b} for {target / 1e9:.4g} GHz: {error}") from None
    print(f"ring: {target / 1e9:.4g} GHz in band {band:05b} at {refined:.4f} V, place {place:.2f}, "
          f"K_f {point['kf_per_v']:.2f} /V", flush=True)
    return {"band": band, "vctrl": refined, "place": place}


def lock_figures(divide, curve, point):
    """The figures of one lock point, named for its divide ratio."""
    return {f"n{divide}_band": float(curve["band"]), f"n{divide}_vctrl": curve["vctrl"],
            f"n{divide}_place": curve["place"], f"n{divide}_kf_per_v": point["kf_per_v"],
            f"n{divide}_ks_per_v": point["ks_per_v"], f"n{divide}_ghz": point["lock_ghz"],
            f"n{divide}_power_mw": point["power_mw"]}


def write_bands(path, table, measured):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "measured"] + [f"f_{volt:.3f}v_ghz" for volt in TUNE_VOLTS])
        for band, row in enumerate(table):
            writer.writerow([band, f"{band:05b}", int(band in measured)]
                            + [f"{value / 1e9:.4f}" for value in row])


def read_bands(path):
    """The band table that write_bands left, in Hz, band 0 first."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise waves.MeasureError(f"cannot read {path}: {error}") from None
    columns = [f"f_{volt:.3f}v_ghz" for volt in TUNE_VOLTS]
    if len(rows) != BANDS:
        raise waves.MeasureError(f"{path} holds {len(rows)} bands, not {BANDS}")
    table = []
    for index, row in enumerate(rows):
        try:
            if int(row["band"]) != index:
                raise waves.MeasureError(f"{path}: band {row['band']} where band {index} belongs")
            values = tuple(float(row[column]) * 1e9 for column in columns)
        except (KeyError, TypeError, ValueError):
            raise waves.MeasureError(f"{path}: row {index} is garbled") from None
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise waves.MeasureError(f"{path}: band {index} holds a frequency that is not positive")
        table.append(values)
    return table


def saved_tables(corner_name):
    """Where the ring bench leaves its band table: inside a sign-off run and in a direct run."""
    return [spice.ROOT / "build" / "signoff" / "mdll" / "spec" / "ring" / corner_name / "ring-tune" / "ring_bands.csv",
            spice.ROOT / "build" / "runs" / corner_name / "ring-tune" / "ring_bands.csv"]


def saved_table(corner_name):
    """The band table of the corner's newest ring bench run, and its path."""
    found = [path for path in saved_tables(corner_name) if path.is_file()]
    if not found:
        raise spice.SimulationError(f"no ring bench run at {corner_name}; run `benches/run.py ring "
                                    f"{corner_name}` first")
    newest = max(found, key=lambda path: path.stat().st_mtime)
    try:
        return read_bands(newest), newest
    except waves.MeasureError as error:
        raise spice.SimulationError(str(error)) from None


def corner_of(corner_name):
    return corner_name or os.environ.get("SIGNOFF_CORNER", "tt_25c")


# Entry points

def measure(corner_name=None):
    corner_name = corner_of(corner_name)
    supply = spice.corner(corner_name)["vdd"]
    started = time.time()
    folders = Folders(["ring-tune", "ring-tune-2"], corner_name)
    start = bias_start(folders, SWEEP_VOLTS[0])

    # tune band 0, the one-bit bands and the check bands
    bands = LAW_BANDS + CHECK_BANDS
    print(f"ring: tuning bands {', '.join(str(band) for band in bands)} at {corner_name}", flush=True)
    measured = sweep(folders, bands, start)
    try:
        law = period_law(LAW_BANDS, [periods_of(measured[band]) for band in LAW_BANDS])
        residual, worst = law_residual(law, bands, [periods_of(measured[band]) for band in bands])
    except waves.MeasureError as error:
        raise spice.SimulationError(f"period law: {error}") from None
    print(f"ring: the period law misses band {worst} by {residual:.3f} % "
          f"(limit {RESIDUAL_LIMIT_PCT:g} %)", flush=True)

    # sweep the other bands where the law misses
    fitted = residual <= RESIDUAL_LIMIT_PCT
    if not fitted:
        print(f"ring: tuning the other {BANDS - len(bands)} bands", flush=True)
        measured |= sweep(folders, [band for band in range(BANDS) if band not in measured], start)
    try:
        table = law_table(law, measured)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"period law: {error}") from None
    print(f"ring: measured bands {', '.join(str(band) for band in sorted(measured))}, "
          f"{'the others from the period law' if fitted else 'no band from the period law'}",
          flush=True)
    write_bands(folders.first / "ring_bands.csv", table, measured)

    figures = table_figures(folders, table, supply)
    figures |= {"fitted": float(fitted), "law_residual_pct": residual,
                "law_worst_band": float(worst), "bands_measured": float(len(measured))}
    figures["measure_s"] = time.time() - started
    return figures


def tuned_choice(target, measured):
    """Band that the band search keeps for target among the tuned bands, or None where none reaches it.

    measured maps a band to its frequencies at the low end, preset and high end of the window.
    """
    bands = sorted(measured)
    if not bands:
        return None
    low, preset, high = (np.array([measured[band][index] for band in bands]) for index in range(3))
    if not np.any((low <= target) & (target <= high)):
        return None
    return bands[nearest_band(target, preset, low, high)]


def falling(measured):
    """Whether the tuned bands run slower with every higher code, at all three points."""
    bands = sorted(measured)
    columns = np.array([measured[band] for band in bands], dtype=float)
    if columns.ndim != 2 or columns.shape[1] != 3 or not np.all(np.isfinite(columns)):
        raise waves.MeasureError("each tuned band needs three finite frequencies")
    return bool(np.all(np.diff(columns, axis=0) < 0))


def bands_to_tune(targets, measured, scale):
    """Bands still to tune so that the kept band of every target and both its neighbours are tuned.

    The presets fall with the code, so once the kept band's neighbours are tuned, no band left out
    can lie nearer the target. Until then the guess is the tt_25c table scaled by scale, unless
    the kept band lies within one band of it. The first round tunes the guesses alone, so that
    the next takes its scale from them.
    """
    if not scale > 0:
        raise waves.MeasureError(f"the table scale must be positive, not {scale!r}")
    if not measured:
        return sorted({nearest_band(target, scale * np.array(TT_PRESET_GHZ) * 1e9) for target in targets})
    wanted = set()
    for target in targets:
        band = tuned_choice(target, measured)
        if band is None or not neighbours(band) <= set(measured):
            guess = nearest_band(target, scale * np.array(TT_PRESET_GHZ) * 1e9)
            if band is None or abs(guess - band) > 1:
                band = guess
        wanted |= neighbours(band) | {band}
    return sorted(wanted - set(measured))


def neighbours(band):
    return {other for other in (band - 1, band + 1) if 0 <= other < BANDS}


def table_scale(measured):
    """Median ratio of the tuned presets to the tt_25c table."""
    if not measured:
        raise waves.MeasureError("no tuned band to scale the table by")
    return float(np.median([measured[band][1] / (TT_PRESET_GHZ[band] * 1e9) for band in measured]))


def model_figures(corner_name=None, on_table=None, droop=True):
    """The band table near the N = 8 and N = 15 lock points, and the lock run and mux at N = 15.

    These are the ring figures that the model reads. The bands are tuned as the ring bench tunes
    them, and the lock run and mux run are the ring bench's own at N = 15. on_table, where given,
    receives the band table and the N = 15 band as soon as they are known. With droop, a 20 mV
    droop is held at the N = 15 lock point for the supply figures.
    """
    corner_name = corner_of(corner_name)
    supply = spice.corner(corner_name)["vdd"]
    reference = spice.corner(corner_name)["params"]["fref_hz"]
    started = time.time()
    # Give the held droop a folder of its own, so that the two lock runs still run side by side
    folders = Folders(["ring-model", "ring-model-2", "ring-model-3"], corner_name)
    start = bias_start(folders, SWEEP_VOLTS[0])
    targets = {divide: divide * reference for divide in DIVIDES}

    # tune the kept bands and their neighbours, guessing first from the tt table
    measured = {}
    scale = PRESET_SHARE.get(corner_name, 1.0)
    for done in range(MODEL_ROUNDS + 1):
        wanted = bands_to_tune(targets.values(), measured, scale)
        if not wanted:
            break
        if done == MODEL_ROUNDS:
            raise spice.SimulationError(f"the lock bands are not surrounded after {MODEL_ROUNDS} rounds")
        print(f"ring: tuning bands {', '.join(str(band) for band in wanted)} at {corner_name}", flush=True)
        measured |= sweep(folders, wanted, start)
        scale = table_scale(measured)

    # tune every band where the codes do not fall in order
    # Band search then need not keep the nearest tuned band, so the whole table is needed.
    try:
        ordered = falling(measured)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band table: {error}") from None
    if not ordered:
        print("ring: the tuned bands are out of order, tuning every band", flush=True)
        measured |= sweep(folders, [band for band in range(BANDS) if band not in measured], start)
    chosen = {}
    for divide, target in targets.items():
        band = tuned_choice(target, measured)
        if band is None:
            raise spice.SimulationError(f"no band reaches {target / 1e9:.4g} GHz inside the window")
        chosen[divide] = band
    if on_table is not None:
        on_table(band_table(measured) | {"lock_band": float(chosen[DIVIDES[-1]])})

    # lock runs at N = 8 and 15, two at once, then the mux paths at both and the mux copy
    # The model takes K_f at each lock point from these runs, because a parabola through the
    # window's ends and centre misses it by up to 13 %.
    def locked(divide):
        band = chosen[divide]
        try:
            control, _ = lock_control(targets[divide], TUNE_VOLTS, measured[band])
        except waves.MeasureError as error:
            raise spice.SimulationError(f"band {band:05b} for {targets[divide] / 1e9:.4g} GHz: {error}") from None
        segments = SLOW_LOCK_SEGMENTS if divide == DIVIDES[0] else LOCK_SEGMENTS
        point = lock_point(folders, band, control, supply, f"lock{divide}", bias_start(folders, control), segments)
        return control, point, refine(targets[divide], band, control, point)

    # hold a 20 mV droop at the N = 15 lock point beside the lock and mux runs
    top = DIVIDES[-1]
    band = chosen[top]
    try:
        control, _ = lock_control(targets[top], TUNE_VOLTS, measured[band])
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band {band:05b} for {targets[top] / 1e9:.4g} GHz: {error}") from None
    with ThreadPoolExecutor(1) as side:
        response = side.submit(supply_response, folders, band, control, 1 / reference,
                               bias_start(folders, control)) if droop else None
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = dict(zip(DIVIDES, pool.map(locked, DIVIDES)))
        _, point, curve = runs[top]
        bottom = DIVIDES[0]
        skews = lock_skews(folders, {top: (band, curve["vctrl"], targets[top]),
                                     bottom: (chosen[bottom], runs[bottom][2]["vctrl"], targets[bottom])})
        mux_delay_ps = mux_delay(folders, band)
        held = response.result() if droop else {}
    print(f"ring: {targets[DIVIDES[0]] / 1e9:.4g} GHz in band {chosen[DIVIDES[0]]:05b} "
          f"({time.time() - started:.0f} s)", flush=True)

    # The model's K_s is the largest per-cycle one of the held droop, not the short step's
    figures = {"lock_band": float(band), "lock_vctrl": curve["vctrl"], **point,
               "ks_short_per_v": point["ks_per_v"], **held,
               **skews, "mux_delay_ps": mux_delay_ps, "bands_measured": float(len(measured))}
    if droop:
        figures["ks_per_v"] = held["supply_ks_largest_per_v"]
    else:
        del figures["ks_per_v"]
    for divide, (control, found, fitted) in runs.items():
        figures |= lock_figures(divide, fitted, found) | {f"n{divide}_kf_vctrl": control}
    figures |= band_table(measured)
    figures["measure_s"] = time.time() - started
    return figures


def band_table(measured):
    """Each tuned band's three points in GHz."""
    figures = {}
    for index in sorted(measured):
        for key, value in zip(("lo", "preset", "hi"), measured[index]):
            figures[f"band{index:02d}_{key}_ghz"] = value / 1e9
    return figures


def bias_start(folders, volt):
    """Initial conditions that start a ring_tune.sp run with the bias at its operating point.

    The whole deck has no operating point, so the bias is solved alone at VCTRL = volt.
    """
    _, raw = folders.bench("ring_bias.sp", "bias", vc1=f"{volt:g}")
    vectors = spice.read_raw(raw)
    nodes = {found[1]: float(values[0]) for name, values in vectors.items()
             if (found := BIAS_NODE.fullmatch(name))}
    missing = [node for node in ("vbp", "vbn", "vbpcp", "vbncp", "xbias.sum") if node not in nodes]
    if missing:
        raise spice.SimulationError(f"the bias run lost {', '.join(missing)}")
    supply = spice.corner(folders.corner_name)["vdd"]
    nodes |= {"vdd": supply, "vddring": supply, "vddbias": supply, "vctrl": volt}

    # Start the select logic disarmed and unforced as well, because with the supply up from the
    # first step its master latch can come up armed, open SEL and latch the ring.
    select = "xloads.xselgen"
    nodes |= {f"{select}.armedmaster": supply, f"{select}.armedmasterb": 0.0,
              f"{select}.directx": supply, f"{select}.direct": 0.0, f"{select}.directb": supply}
    print(f"ring: bias at {volt:.3f} V from its operating point, VBP {nodes['vbp']:.4f} V, "
          f"VBN {nodes['vbn']:.4f} V", flush=True)
    items = [f"v({node})={value:.6g}" for node, value in nodes.items()]
    return [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def sweep_segments(band):
    """Segments of a sweep run, one a voltage of SWEEP_VOLTS."""
    segments = []
    for settle, volt in zip(SWEEP_SETTLE, SWEEP_VOLTS):
        window = max(SWEEP_WINDOW_MIN, SWEEP_CYCLES / (LEAST_SHARE[volt] * TT_PRESET_GHZ[band] * 1e9))
        segments.append((settle + window, window))
    return tuple(segments)


def sweep(folders, bands, start):
    """Frequencies of each band at the low end, preset and high end of the window, two runs at once.

    Each run starts at the high end, where the bias settles fastest, and steps down.
    """
    def one(band):
        found = tune(folders, band, SWEEP_VOLTS, sweep_segments(band), start=start)
        return tuple(found[SWEEP_VOLTS.index(volt)] for volt in TUNE_VOLTS)

    # run the fastest bands first, which take the most steps
    order = sorted(bands, key=lambda band: -TT_HIGH_GHZ[band])
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(order, pool.map(one, order)))


# Period law

def periods_of(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise waves.MeasureError("a band frequency is not positive and finite")
    return 1.0 / frequencies


def code_matrix(bands):
    """One row a band: 1, then its code bits b0 to b4."""
    bands = np.asarray(bands)
    if bands.ndim != 1 or bands.size == 0 or bands.dtype.kind not in "iu":
        raise waves.MeasureError("bands must be a list of whole band numbers")
    if np.any((bands < 0) | (bands >= BANDS)):
        raise waves.MeasureError(f"a band lies outside 0 to {BANDS - 1}")
    return np.column_stack([np.ones(bands.size)] + [(bands >> bit) & 1 for bit in range(5)]).astype(float)


def law_terms(steps, bands):
    """Columns of the law for each band: the sum S of its one-bit steps, S**2 less the sum of the
    squared steps, and S**3 less the sum of the cubed steps. Both bends vanish on a one-bit band."""
    bits = code_matrix(bands)[:, 1:]
    load = bits @ steps
    return load, load ** 2 - bits @ steps ** 2, load ** 3 - bits @ steps ** 3


def law_periods(law, bands):
    """Periods of the law for each band, one column a control voltage."""
    law = np.asarray(law, dtype=float)
    if law.ndim != 2 or law.shape[0] != 8:
        raise waves.MeasureError("a period law holds T0, five one-bit steps and two bends")
    load, square, cube = law_terms(law[1:6], bands)
    return law[0] + load + law[6] * square + law[7] * cube


def period_law(bands, periods):
    """T0, the one-bit steps D0 to D4 and the bends of T = T0 + S + c2 * Q + c3 * R.

    S is the sum of the steps of a band's bits, Q = S**2 less the sum of their squares and
    R = S**3 less the sum of their cubes, so band 0 and the one-bit bands are met exactly and the
    bends, by least squares over the bands with two or more bits set, carry how the period grows
    faster than the load. periods holds a row for each band and a column for each control voltage,
    and so does the result.
    """
    matrix = code_matrix(bands)
    bands = [int(band) for band in bands]
    periods = np.asarray(periods, dtype=float)
    if periods.ndim == 1:
        periods = periods[:, None]
    if periods.ndim != 2 or periods.shape[0] != matrix.shape[0]:
        raise waves.MeasureError(f"{matrix.shape[0]} bands for {periods.shape[0]} rows of periods")
    if len(set(bands)) != len(bands):
        raise waves.MeasureError("a band is given twice")
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise waves.MeasureError("a period is not positive and finite")
    if any(band not in bands for band in (0, 1, 2, 4, 8, 16)):
        raise waves.MeasureError("band 0 and every one-bit band are needed to fix T0 and every bit weight")
    shaped = [band for band in bands if bin(band).count("1") >= 2]
    if len(shaped) < 2:
        raise waves.MeasureError("two or more bands with two or more bits set are needed for the bends")

    law = np.empty((8, periods.shape[1]))
    for column in range(periods.shape[1]):
        found = periods[:, column]
        base = found[bands.index(0)]
        steps = np.array([found[bands.index(1 << bit)] - base for bit in range(5)])
        load, square, cube = law_terms(steps, shaped)
        rows = [bands.index(band) for band in shaped]

        # weigh each band by its period, so the misses are relative
        terms = np.column_stack([square, cube]) / found[rows, None]
        excess = (found[rows] - base - load) / found[rows]
        if np.linalg.matrix_rank(terms) < 2:
            raise waves.MeasureError("the bands with two or more bits set do not fix both bends")
        bends, *_ = np.linalg.lstsq(terms, excess, rcond=None)
        law[:, column] = [base, *steps, *bends]
    return law


def law_residual(law, bands, periods):
    """Largest miss of the law against measured periods, in per cent of the period, and its band."""
    predicted = law_periods(law, bands)
    periods = np.asarray(periods, dtype=float)
    if periods.ndim == 1:
        periods = periods[:, None]
    if periods.shape != predicted.shape:
        raise waves.MeasureError(f"periods of shape {periods.shape} for a law of {predicted.shape}")
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise waves.MeasureError("a period is not positive and finite")
    miss = 100 * np.abs(predicted - periods) / periods
    row = int(np.unravel_index(np.argmax(miss), miss.shape)[0])
    return float(np.max(miss)), int(np.asarray(bands)[row])


def law_table(law, measured):
    """Every band's frequencies, measured where a band was measured and from the law elsewhere."""
    table = []
    for band in range(BANDS):
        if band in measured:
            table.append(tuple(float(value) for value in measured[band]))
            continue
        periods = law_periods(law, [band])[0]
        if not np.all(periods > 0):
            raise waves.MeasureError(f"the law gives band {band} a period that is not positive")
        table.append(tuple(float(value) for value in 1.0 / periods))
    return table


def table_figures(folders, table, supply):
    """Range, band order, lock points and mux check from a swept band table."""
    corner_name = folders.corner_name
    low, preset, high = (np.array(column) for column in zip(*table))

    # lock points of the lowest and highest output frequency, two runs at once
    reference = spice.corner(corner_name)["params"]["fref_hz"]
    targets = {divide: divide * reference for divide in DIVIDES}
    guesses = {divide: table_guess(targets[divide], table) for divide in DIVIDES}

    def point(divide):
        band, control = guesses[divide]
        start = bias_start(folders, control)
        return lock_point(folders, band, control, supply, f"lock{divide}", start)

    with ThreadPoolExecutor(WORKERS) as pool:
        points = dict(zip(targets, pool.map(point, targets)))
    curves = {divide: refine(target, *guesses[divide], points[divide]) for divide, target in targets.items()}
    skews = lock_skews(folders, {divide: (curves[divide]["band"], curves[divide]["vctrl"], targets[divide])
                                 for divide in DIVIDES})
    mux_delay_ps = mux_delay(folders, curves[DIVIDES[-1]]["band"])

    try:
        bands = waves.band_table(low, high)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band table: {error}") from None
    top = DIVIDES[-1]
    figures = {
        "fmin_ghz": bands["fmin"] / 1e9,
        "fmax_ghz": bands["fmax"] / 1e9,
        "overlap_pct": bands["overlap_pct"],
        "span_min_pct": float(np.min(100 * (high - low) / low)),
        **code_order(low, preset, high),
        "lock_band": float(curves[top]["band"]),
        "lock_vctrl": curves[top]["vctrl"],
        **points[top],
    }
    for divide in DIVIDES:
        figures |= lock_figures(divide, curves[divide], points[divide])
    figures |= skews
    figures["mux_delay_ps"] = mux_delay_ps
    for index, row in enumerate(table):
        for key, value in zip(("lo", "preset", "hi"), row):
            figures[f"band{index:02d}_{key}_ghz"] = value / 1e9
    return figures


def lock_band(corner_name=None, target_hz=TARGET_HZ):
    """Band nearest target at the preset, its lock voltage, K_f there and its tuning points."""
    corner_name = corner_of(corner_name)
    started = time.time()
    folders = Folders(["ring-lock", "ring-lock-2"], corner_name)
    print(f"ring: searching the band for {target_hz / 1e9:.4g} GHz at {corner_name}", flush=True)

    # probe the tt guess, then scale the tt table to this corner
    guess = nearest_band(target_hz / 1e9, TT_PRESET_GHZ)
    probed = {guess: tune(folders, guess, (PRESET,), PROBE_SEGMENTS, "probe")[0]}
    scale = probed[guess] / (TT_PRESET_GHZ[guess] * 1e9)
    guess = nearest_band(target_hz, scale * np.array(TT_PRESET_GHZ) * 1e9)

    # probe the neighbours until the nearest band is surrounded
    while True:
        around = [band for band in range(guess - LOCK_SEARCH, guess + LOCK_SEARCH + 1)
                  if 0 <= band < BANDS and band not in probed]
        with ThreadPoolExecutor(WORKERS) as pool:
            found = pool.map(lambda band: tune(folders, band, (PRESET,), PROBE_SEGMENTS, "probe")[0],
                             around)
            probed.update(zip(around, found))
        bands = sorted(probed)
        best = bands[nearest_band(target_hz, [probed[band] for band in bands])]
        if best == guess:
            break
        guess = best

    # tune the chosen band at four more points
    # The probe at the preset joins the curve, because a chord over 50 mV of the bent curve
    # misses the preset frequency by 0.5 %.
    volts = sorted((*LOCK_VOLTS, PRESET))
    found = dict(zip(LOCK_VOLTS, tune(folders, guess, LOCK_VOLTS, CURVE_SEGMENTS, "curve")))
    found[PRESET] = probed[guess]
    points = [found[volt] for volt in volts]
    try:
        control, gain = lock_control(target_hz, volts, points)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band {guess:05b}: {error}") from None
    print(f"ring: band {guess:05b} reaches {target_hz / 1e9:.4g} GHz at {control:.4f} V, "
          f"K_f {gain:.2f} /V ({time.time() - started:.0f} s)", flush=True)
    return {"band": guess, "vctrl": control, "kf_per_v": gain,
            "points": [(volt, float(value)) for volt, value in zip(volts, points)],
            "probed": {band: float(value) for band, value in sorted(probed.items())},
            "seconds": time.time() - started}


def core_frequencies(corner_name, band):
    """The core's own ring frequency in a band at CORE_VOLTS, from the loop bench's tune pass."""
    import loop

    corner = spice.corner(corner_name)
    folder = spice.prepare(spice.workdir("ring-core", corner_name), corner_name)
    loop.write_cells(folder, set())
    loop.write_core(folder, set(), f"{band:05b}")

    # start selgen disarmed as on the ring bench
    # From 0 V the core's selgen can come up armed with SEL high, and the ring then holds the
    # latched state with no edge to disarm it.
    with open(folder / "core.spice", "a") as handle:
        handle.write(".ic v(xcore.xselgen.armedslave)=0 v(xcore.xselgen.armedb)={vdd} "
                     "v(xcore.xselgen.armed)=0 v(xcore.sel)=0 v(xcore.selb)={vdd}\n")
    length = 3e-9
    low, high = CORE_VOLTS[0], CORE_VOLTS[-1]
    vectors, _ = loop.run(folder, "tune", vpre=low, tune_delta=(high - low) / 2, tune_step=length,
                          stop_time=3 * length)
    n3 = loop.edges(vectors, "v(xcore.n3)", 0.5 * corner["vdd"])
    found = []
    for k, volt in enumerate(CORE_VOLTS):
        inside = n3[(n3 > (k + 0.5) * length) & (n3 < (k + 1) * length)]
        if len(inside) < 3:
            raise spice.SimulationError(f"the core's ring does not run at VCTRL = {volt:.3f} V")
        found.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return found


def core_check(corner_name=None, band=None):
    """The ring bench's tuning in the lock band against the core's own, in per cent."""
    corner_name = corner_of(corner_name)
    started = time.time()
    corner = spice.corner(corner_name)
    target = corner["params"]["nmax"] * corner["params"]["fref_hz"]
    band = lock_band(corner_name, target)["band"] if band is None else int(band)
    folders = Folders(["ring-check"], corner_name)
    print(f"ring: band {band:05b} on the ring bench and in the core at {corner_name}", flush=True)

    # run the core and the ring bench at the same voltages at once
    with ThreadPoolExecutor(WORKERS) as pool:
        core = pool.submit(core_frequencies, corner_name, band)
        bench = tune(folders, band, CORE_VOLTS, CORE_SEGMENTS, "check")
        core = core.result()
    figures = {"check_band": float(band)}
    for volt, ours, theirs in zip(CORE_VOLTS, bench, core):
        label = f"{round(volt * 1000):d}mv"
        figures[f"check_bench_{label}_ghz"] = ours / 1e9
        figures[f"check_core_{label}_ghz"] = theirs / 1e9
        figures[f"check_diff_{label}_pct"] = 100 * (ours - theirs) / theirs
        print(f"  {volt:.3f} V: bench {ours / 1e9:.4f} GHz, core {theirs / 1e9:.4f} GHz, "
              f"{100 * (ours - theirs) / theirs:+.2f} %", flush=True)
    figures["check_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    actions = {"lock_band": lock_band, "core_check": core_check}
    action = actions[arguments.pop(0)] if arguments and arguments[0] in actions else measure
    result = action(*arguments) if arguments else action()
    for name, value in result.items():
        if isinstance(value, (list, dict)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
