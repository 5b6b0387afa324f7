"""Ring tuning bench"""

import csv
import os
import queue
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
WORKERS = 2
STEPS_PER_CYCLE = 60
RETRY_STEP = 0.6

# Fastest frequency of a corner against the tt_25c table, used to pick each band's time step
CORNER_SPEED = {"tt_25c": 1.05, "ss_125c": 1.05, "ff_m40c": 1.25}

# At ff_m40c a step above 2.25 ps ends in "timestep too small" at the IREF node after the step
# to 0.45 V in most bands, for a cause not yet found.
STEP_CEILING = {"ff_m40c": 2.25e-12}

# Each tuning point is a segment of the run, given as (length, measuring window). The first
# starts from the operating point. The later ones start from a VCTRL step, after which VBP takes
# about 0.7 ns to settle to 0.1 %, and each window holds at least 1.5 periods of the slowest
# band at ss_125c so that whole periods are counted.
TUNE_VOLTS = (WINDOW[0], PRESET, WINDOW[1])
TUNE_SEGMENTS = ((1.3e-9, 1.0e-9), (1.4e-9, 0.7e-9), (1.3e-9, 0.65e-9))
LOCK_SEGMENTS = ((1.0e-9, 0.5e-9), (1.2e-9, 0.5e-9), (1.1e-9, 0.4e-9), (1.2e-9, 0.5e-9))
PROBE_SEGMENTS = ((1.0e-9, 0.5e-9),)
KF_STEP = 0.025
KS_STEP = 0.02
LOCK_STEP = 2e-12

LOCK_VOLTS = (0.25, 0.30, 0.375, 0.45)
LOCK_SEARCH = 1

RELEASE_S = 0.3e-9
KICK_A = 10e-6
START_AFTER_S = 1.0e-9

PHASES = {"p0": 0, "n1": 45, "p2": 90, "n3": 135, "n0": 180, "p1": 225, "n2": 270, "p3": 315}

# Frequencies of the tt_25c band table at 0.325 V and 0.45 V, GHz, for the first guess of
# lock_band and for the time step of each band
TT_PRESET_GHZ = (6.53, 6.17, 5.96, 5.63, 5.61, 5.33, 5.15, 4.93, 5.02, 4.79, 4.66, 4.47, 4.46,
                 4.26, 4.14, 3.98, 4.13, 3.98, 3.89, 3.72, 3.71, 3.59, 3.52, 3.40, 3.46, 3.34,
                 3.24, 3.14, 3.13, 3.04, 2.99, 2.90)
TT_HIGH_GHZ = (7.74, 7.30, 7.08, 6.70, 6.67, 6.33, 6.15, 5.86, 5.97, 5.69, 5.56, 5.31, 5.29,
               5.07, 4.96, 4.74, 4.93, 4.73, 4.64, 4.47, 4.46, 4.28, 4.20, 4.05, 4.12, 3.98,
               3.90, 3.77, 3.77, 3.64, 3.58, 3.48)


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


def oscillates(time_s, differential, after, supply):
    """True when the differential phase swings by more than the supply after a given time."""
    time_s = np.asarray(time_s, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time_s.size < 2 or time_s.shape != differential.shape:
        raise waves.MeasureError("waveform and time differ in length or are too short")
    late = time_s >= after
    if np.count_nonzero(late) < 2:
        raise waves.MeasureError(f"the record ends before {after:g} s")
    return bool(np.ptp(differential[late]) > supply)


# Runs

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


def run_tune(folders, name, step, **params):
    """Raw file and step of one ring_tune.sp run, retried once at a finer step if it fails."""
    try:
        _, raw = folders.bench("ring_tune.sp", name, step=f"{step:g}", **params)
    except spice.SimulationError as error:
        where = spice.collapsed(error)
        if where is None:
            raise
        step *= RETRY_STEP
        print(f"  {name}: the time step collapsed{where}, running again at {step * 1e12:.2f} ps",
              flush=True)
        _, raw = folders.bench("ring_tune.sp", name, step=f"{step:g}", **params)
    return raw, step


def tune(folders, band, volts, segments, label="tune"):
    """Frequencies of one band at the given control voltages, one segment each."""
    speed = CORNER_SPEED.get(folders.corner_name, max(CORNER_SPEED.values()))
    step = min(time_step(speed * TT_HIGH_GHZ[band] * 1e9),
               STEP_CEILING.get(folders.corner_name, 1.0))
    name = f"{label}{band:02d}"
    params = {**segment_params(segments, volts), **code_bits(band)}
    for _ in range(2):
        raw, step = run_tune(folders, name, step, **params)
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


def lock_point(folders, band, control, supply):
    """Gain, supply sensitivity, power, pump current and phases at a band's lock voltage."""
    volts = (control, control, control - KF_STEP, control + KF_STEP)
    raw, _ = run_tune(folders, "lock", LOCK_STEP, dvdd=KS_STEP,
                      **segment_params(LOCK_SEGMENTS, volts), **code_bits(band))
    vectors = spice.read_raw(raw)
    try:
        nominal, raised, below, above = segment_frequencies(vectors, LOCK_SEGMENTS)
        start, stop = segment_windows(LOCK_SEGMENTS)[0]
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
    print(f"ring: lock run {nominal / 1e9:.3f} GHz, K_f {figures['kf_per_v']:.2f} /V, "
          f"K_s {figures['ks_per_v']:.2f} /V", flush=True)
    return figures


def mux_skew(folders, band):
    """Largest difference between the reference and feedback path delays, in ps."""
    text, _ = folders.bench("ring_mux.sp", "mux", **code_bits(band))
    values = spice.measures(text)
    missing = [name for name in ("ref_rise", "fb_rise", "ref_fall", "fb_fall") if name not in values]
    if missing:
        raise spice.SimulationError(f"mux bench lost {', '.join(missing)}")
    rise = values["ref_rise"] - values["fb_rise"]
    fall = values["ref_fall"] - values["fb_fall"]
    print(f"ring: mux delays ref {values['ref_rise'] * 1e12:.2f}/{values['ref_fall'] * 1e12:.2f} ps, "
          f"fb {values['fb_rise'] * 1e12:.2f}/{values['fb_fall'] * 1e12:.2f} ps", flush=True)
    return max(abs(rise), abs(fall)) * 1e12, values["ref_rise"] * 1e12


def write_bands(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code"] + [f"f_{volt:.3f}v_ghz" for volt in TUNE_VOLTS])
        for band, row in enumerate(table):
            writer.writerow([band, f"{band:05b}"] + [f"{value / 1e9:.4f}" for value in row])


def corner_of(corner_name):
    return corner_name or os.environ.get("SIGNOFF_CORNER", "tt_25c")


# Entry points

def measure(corner_name=None):
    corner_name = corner_of(corner_name)
    supply = spice.corner(corner_name)["vdd"]
    started = time.time()
    folders = Folders(["ring-tune", "ring-tune-2"], corner_name)
    print(f"ring: tuning {BANDS} bands at {corner_name}", flush=True)

    # sweep every band, two runs at once
    with ThreadPoolExecutor(WORKERS) as pool:
        table = list(pool.map(lambda band: tune(folders, band, TUNE_VOLTS, TUNE_SEGMENTS),
                              range(BANDS)))
    low, preset, high = (np.array(column) for column in zip(*table))
    write_bands(folders.first / "ring_bands.csv", table)

    # pick the lock band and its voltage
    band = nearest_band(TARGET_HZ, preset, low, high)
    try:
        control, _ = lock_control(TARGET_HZ, TUNE_VOLTS, table[band])
    except waves.MeasureError:
        control = PRESET
    print(f"ring: lock point band {band:05b}, VCTRL {control:.3f} V", flush=True)

    # run the lock point and the mux check together
    with ThreadPoolExecutor(WORKERS) as pool:
        skew = pool.submit(mux_skew, folders, band)
        point = lock_point(folders, band, control, supply)
        skew, mux_delay = skew.result()

    try:
        bands = waves.band_table(low, high)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band table: {error}") from None
    figures = {
        "fmin_ghz": bands["fmin"] / 1e9,
        "fmax_ghz": bands["fmax"] / 1e9,
        "overlap_pct": bands["overlap_pct"],
        "span_min_pct": float(np.min(100 * (high - low) / low)),
        "lock_band": float(band),
        "lock_vctrl": control,
        **point,
        "mux_skew_ps": skew,
        "mux_delay_ps": mux_delay,
    }
    for index, row in enumerate(table):
        for key, value in zip(("lo", "preset", "hi"), row):
            figures[f"band{index:02d}_{key}_ghz"] = value / 1e9
    figures["measure_s"] = time.time() - started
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
    found = dict(zip(LOCK_VOLTS, tune(folders, guess, LOCK_VOLTS, LOCK_SEGMENTS, "curve")))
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


def startup(corner_name=None):
    """Whether the ring leaves the latched state, held, kicked and after a SEL pulse."""
    corner_name = corner_of(corner_name)
    supply = spice.corner(corner_name)["vdd"]
    started = time.time()
    folders = Folders(["ring-startup", "ring-startup-2"], corner_name)
    cases = {"latched": {}, "latched_kick": {"kick": f"{KICK_A:g}"},
             "sel_release": {"selhold": f"{RELEASE_S:g}"}}
    print(f"ring: start-up from the latched state at {corner_name}", flush=True)

    # run each case from the same latched state
    def run(name):
        _, raw = folders.bench("ring_latch.sp", name, **cases[name])
        vectors = spice.read_raw(raw)
        time_s = vectors["time"]
        differential = vectors["v(p0)"] - vectors["v(n0)"]
        try:
            moving = oscillates(time_s, differential, START_AFTER_S, supply)
            found = window_frequency(time_s, differential, START_AFTER_S, time_s[-1]) if moving else 0.0
        except waves.MeasureError as error:
            raise spice.SimulationError(f"start-up {name}: {error}") from None
        print(f"  {name}: {'oscillates at %.3f GHz' % (found / 1e9) if moving else 'stays latched'}",
              flush=True)
        return float(moving), found / 1e9

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(cases, pool.map(run, cases)))
    figures = {}
    for name, (moving, found) in results.items():
        figures[f"{name}_start"] = moving
        figures[f"{name}_ghz"] = found
    figures["startup_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    action = measure
    if arguments and arguments[0] in ("startup", "lock_band"):
        action = startup if arguments.pop(0) == "startup" else lock_band
    result = action(arguments[0] if arguments else None)
    for name, value in result.items():
        if isinstance(value, (list, dict)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
