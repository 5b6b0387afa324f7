"""Ring tuning figures"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BANDS = 32
WINDOW = (0.20, 0.45)
PRESET = 0.325
TARGET_HZ = 4.6875e9
SEGMENT_S = 1.2e-9
MEASURE_S = 0.9e-9
KF_STEP = 0.025
KS_STEP = 0.02
WORKERS = 2
RELEASE_S = 0.3e-9
PHASES = {"p0": 0, "n1": 45, "p2": 90, "n3": 135, "n0": 180, "p1": 225, "n2": 270, "p3": 315}


def run_folder(corner_name):
    base = os.environ.get("SIGNOFF_DIR")
    root = Path(base) if base else spice.ROOT / "build" / "dev" / "ring"
    return spice.prepare(root / corner_name, corner_name)


def code_bits(band):
    return {f"bit{k}": (band >> k) & 1 for k in range(5)}


def frequency(time_s, differential, start, stop):
    """Mean frequency from the zero crossings of a differential phase inside [start, stop]."""
    time_s = np.asarray(time_s, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time_s.size < 2 or time_s.size != differential.size:
        raise spice.SimulationError("no waveform to measure")
    sign = np.signbit(differential)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    step = differential[index + 1] - differential[index]
    crossings = time_s[index] - differential[index] * (time_s[index + 1] - time_s[index]) / step
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 2:
        raise spice.SimulationError(f"ring not oscillating between {start:.3g} and {stop:.3g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0]) / 2


def segment_frequencies(vectors, count):
    time_s = vectors["time"]
    differential = vectors["v(p0)"] - vectors["v(n0)"]
    ends = [SEGMENT_S * (k + 1) for k in range(count)]
    return [frequency(time_s, differential, end - MEASURE_S, end) for end in ends]


def segment_mean(vectors, name, segment):
    time_s = vectors["time"]
    end = SEGMENT_S * (segment + 1)
    inside = (time_s >= end - MEASURE_S) & (time_s <= end)
    return float(np.mean(vectors[name][inside]))


def tune_band(folder, band):
    """Frequencies of one band at the window ends and the preset."""
    _, raw = spice.bench("ring_tune.sp", folder, f"band{band:02d}", vc1=WINDOW[0], vc2=PRESET,
                         vc3=WINDOW[1], vc4=WINDOW[1], tstop=f"{3 * SEGMENT_S:g}", **code_bits(band))
    low, preset, high = segment_frequencies(spice.read_raw(raw), 3)
    print(f"  band {band:2d}: {low / 1e9:.3f} / {preset / 1e9:.3f} / {high / 1e9:.3f} GHz", flush=True)
    return low, preset, high


def control_for(target, points):
    """The control voltage that reaches target on a band's piecewise-linear tuning curve."""
    volts = [WINDOW[0], PRESET, WINDOW[1]]
    return float(np.clip(np.interp(target, points, volts), *WINDOW))


def overlap_percent(table):
    """Least overlap of adjacent bands; band k+1 is the slower of each pair."""
    worst = None
    for band in range(len(table) - 1):
        faster_low = table[band][0]
        slower_high = table[band + 1][2]
        overlap = 100 * (slower_high - faster_low) / faster_low
        worst = overlap if worst is None else min(worst, overlap)
    if worst is None:
        raise spice.SimulationError("fewer than two bands")
    return worst


def rising_edges(time_s, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    step = wave[index + 1] - wave[index]
    return time_s[index] + (level - wave[index]) * (time_s[index + 1] - time_s[index]) / step


def phase_error(vectors, start, stop, supply):
    """Largest departure of the eight rising edges from 45 degree spacing, in degrees."""
    time_s = vectors["time"]
    reference = rising_edges(time_s, vectors["v(p0)"], supply / 2)
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 2:
        raise spice.SimulationError("too few P0 edges for the phase check")
    period = float(np.mean(np.diff(reference)))
    worst = 0.0
    for net, ideal in PHASES.items():
        edges = rising_edges(time_s, vectors[f"v({net})"], supply / 2)
        for edge in reference[:-1]:
            later = edges[edges >= edge]
            if later.size == 0:
                raise spice.SimulationError(f"no {net} edge after P0")
            measured = (later[0] - edge) / period * 360 % 360
            error = (measured - ideal + 180) % 360 - 180
            worst = max(worst, abs(error))
    return worst


def lock_point(folder, band, control):
    """Gain, supply sensitivity, power and pump current near the lock point."""
    _, raw = spice.bench("ring_tune.sp", folder, "lock", vc1=PRESET - KF_STEP, vc2=PRESET + KF_STEP,
                         vc3=control, vc4=control, dvdd=KS_STEP, tstop=f"{4 * SEGMENT_S:g}",
                         **code_bits(band))
    vectors = spice.read_raw(raw)
    below, above, nominal, raised = segment_frequencies(vectors, 4)
    current = segment_mean(vectors, "i(vring)", 2)
    end = 3 * SEGMENT_S
    supply = segment_mean(vectors, "v(vdd)", 2)
    pump_unit = -segment_mean(vectors, "i(vcpn)", 2)
    return {
        "kf_per_v": (above - below) / (2 * KF_STEP) / ((above + below) / 2),
        "ks_per_v": (raised - nominal) / KS_STEP / nominal,
        "lock_ghz": nominal / 1e9,
        "ring_current_ua": current * 1e6,
        "icp_ua": 4 * pump_unit * 1e6,
        "icp_p_ua": 4 * segment_mean(vectors, "i(vcpp)", 2) * 1e6,
        "phase_error_deg": phase_error(vectors, end - MEASURE_S, end, supply),
    }


def latch_start(folder, hold=0.0):
    """1 when the ring leaves the all-equal state within the bench's 2 ns.

    With hold > 0, SEL is held high (REFP low, REFN high) for hold seconds first.
    """
    name = f"latch_hold{hold * 1e12:.0f}ps" if hold else "latch"
    _, raw = spice.bench("ring_latch.sp", folder, name, selhold=f"{hold:g}")
    vectors = spice.read_raw(raw)
    time_s = vectors["time"]
    differential = vectors["v(p0)"] - vectors["v(n0)"]
    late = time_s >= 1e-9
    swing = np.ptp(differential[late])
    supply = float(np.max(vectors["v(vdd)"]))
    started = 1.0 if swing > supply else 0.0
    print(f"ring: latched start with SEL held {hold * 1e12:.0f} ps: "
          f"{'oscillates' if started else 'stays latched'}", flush=True)
    return started


def mux_skew(folder, band):
    """Largest difference between the reference and feedback path delays, in ps."""
    text, _ = spice.bench("ring_mux.sp", folder, "mux", **code_bits(band))
    values = spice.measures(text)
    missing = [name for name in ("ref_rise", "fb_rise", "ref_fall", "fb_fall") if name not in values]
    if missing:
        raise spice.SimulationError(f"mux bench lost {', '.join(missing)}")
    rise = values["ref_rise"] - values["fb_rise"]
    fall = values["ref_fall"] - values["fb_fall"]
    print(f"ring: mux delays ref {values['ref_rise'] * 1e12:.2f}/{values['ref_fall'] * 1e12:.2f} ps, "
          f"fb {values['fb_rise'] * 1e12:.2f}/{values['fb_fall'] * 1e12:.2f} ps", flush=True)
    return max(abs(rise), abs(fall)) * 1e12, values["ref_rise"] * 1e12


def measure(corner_name=None):
    corner_name = corner_name or os.environ.get("SIGNOFF_CORNER", "tt_25c")
    supply = spice.corner(corner_name)["vdd"]
    started = time.time()
    folder = run_folder(corner_name)
    print(f"ring: tuning {BANDS} bands at {corner_name}", flush=True)

    # sweep every band, two runs at once
    with ThreadPoolExecutor(WORKERS) as pool:
        table = list(pool.map(lambda band: tune_band(folder, band), range(BANDS)))
        latch = pool.submit(latch_start, folder)
        release = pool.submit(latch_start, folder, RELEASE_S)

        # pick the band nearest the target at the preset
        band = int(np.argmin([abs(row[1] - TARGET_HZ) for row in table]))
        control = control_for(TARGET_HZ, table[band])
        print(f"ring: lock point band {band}, VCTRL {control:.3f} V", flush=True)
        skew = pool.submit(mux_skew, folder, band)
        point = lock_point(folder, band, control)
        latch = latch.result()
        release = release.result()
        skew, mux_delay = skew.result()

    figures = {
        "fmin_ghz": min(row[0] for row in table) / 1e9,
        "fmax_ghz": max(row[2] for row in table) / 1e9,
        "overlap_pct": overlap_percent(table),
        "span_min_pct": min(100 * (row[2] - row[0]) / row[0] for row in table),
        "lock_band": float(band),
        "lock_vctrl": control,
        "kf_per_v": point["kf_per_v"],
        "ks_per_v": point["ks_per_v"],
        "power_mw": supply * point["ring_current_ua"] / 1e3,
        "icp_ua": point["icp_ua"],
        "icp_p_ua": point["icp_p_ua"],
        "lock_ghz": point["lock_ghz"],
        "latch_start": latch,
        "latch_release_start": release,
        "mux_skew_ps": skew,
        "mux_delay_ps": mux_delay,
        "phase_error_deg": point["phase_error_deg"],
    }
    for index, (low, preset, high) in enumerate(table):
        figures[f"band{index:02d}_lo_ghz"] = low / 1e9
        figures[f"band{index:02d}_preset_ghz"] = preset / 1e9
        figures[f"band{index:02d}_hi_ghz"] = high / 1e9
    figures["measure_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    for name, value in measure(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{name} = {value:.6g}")
