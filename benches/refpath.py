"""Reference path and clock buffer: delay line step and range, REFP/REFN skew, tree-root edges"""

import sys
import time

import numpy as np

import spice

CODES = 64
CLOCK_NEEDED = ["rise_time", "fall_time", "delay_rise", "delay_fall", "high_time", "out_rise_time",
                "clkout_low", "clkout_high", "dut_current", "root_current"]
MID_CODE = 32
SWEEP_PERIOD = 1e-9


def crossings(time_points, signal, level, rising=True):
    """Times where a signal crosses a level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time_points[index], time_points[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def following(starts, events, window):
    """The first event after each start, within a window; NaN where none falls in it."""
    result = np.full(len(starts), np.nan)
    for k, start in enumerate(starts):
        found = events[(events > start) & (events < start + window)]
        if found.size:
            result[k] = found[0]
    return result


def line_figures(delays):
    """Step, range and monotonicity of a delay line from its delay at each code (seconds)."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != CODES or not np.all(np.isfinite(delays)):
        raise spice.SimulationError("the delay line sweep is missing codes")
    steps = np.diff(delays)
    return {
        "dcdl_lsb_min_ps": steps.min() * 1e12,
        "dcdl_lsb_max_ps": steps.max() * 1e12,
        "dcdl_lsb_mean_ps": (delays[-1] - delays[0]) / (CODES - 1) * 1e12,
        "dcdl_range_lo_ps": (delays[0] - delays[MID_CODE]) * 1e12,
        "dcdl_range_hi_ps": (delays[-1] - delays[MID_CODE]) * 1e12,
        "monotonic": float(np.all(steps > 0)),
    }


def skew(refp_rises, refn_falls, refp_falls, refn_rises):
    """Worst distance between the half-swing crossings of REFP and REFN, both edges."""
    worst = 0.0
    for first, second in ((refp_rises, refn_falls), (refp_falls, refn_rises)):
        first = first[np.isfinite(first)]
        paired = following(first - 20e-12, second, 40e-12)
        matched = np.isfinite(paired)
        if not matched.any():
            raise spice.SimulationError("REFP and REFN edges do not pair")
        worst = max(worst, np.max(np.abs(paired[matched] - first[matched])))
    return worst


def clock_buffer(corner_name=None):
    """Edges, delay and power of the clock buffer driving the tree root at 4.6875 GHz."""
    folder = spice.prepare(spice.ROOT / f"build/dev/ref/clkbuf-{corner_name or 'tt_25c'}", corner_name)
    vdd = spice.corner(corner_name)["vdd"]

    # run the buffer at the top frequency
    print("clkbuf: driving the tree root at 4.6875 GHz", flush=True)
    began = time.time()
    text, raw = spice.bench("clkbuf_drive.sp", folder)
    print(f"clkbuf: run took {time.time() - began:.0f} s", flush=True)
    values = spice.measures(text)
    missing = [name for name in CLOCK_NEEDED if name not in values]
    if missing:
        raise spice.SimulationError(f"clkbuf_drive.sp: measures missing: {', '.join(missing)}")

    # reduce to figures
    period = 1 / 4.6875e9
    return {
        "clkbuf_rise_ps": values["rise_time"] * 1e12,
        "clkbuf_fall_ps": values["fall_time"] * 1e12,
        "clkbuf_delay_rise_ps": values["delay_rise"] * 1e12,
        "clkbuf_delay_fall_ps": values["delay_fall"] * 1e12,
        "clkbuf_duty_pct": values["high_time"] / period * 100,
        "clkbuf_inner_rise_ps": values["out_rise_time"] * 1e12,
        "clkbuf_swing_pct": (values["clkout_high"] - values["clkout_low"]) / vdd * 100,
        "clkbuf_power_uw": abs(values["dut_current"]) * vdd * 1e6,
        "clkbuf_root_power_uw": abs(values["root_current"]) * vdd * 1e6,
    }


def measure(corner_name=None):
    folder = spice.prepare(spice.ROOT / f"build/dev/ref/refpath-{corner_name or 'tt_25c'}", corner_name)
    vdd = spice.corner(corner_name)["vdd"]
    tref = SWEEP_PERIOD

    # run the code sweep
    print(f"refpath: sweeping {CODES} codes", flush=True)
    began = time.time()
    text, raw = spice.bench("refpath_dcdl.sp", folder)
    print(f"refpath: sweep took {time.time() - began:.0f} s", flush=True)
    values = spice.measures(text)
    if "dut_current" not in values:
        raise spice.SimulationError("refpath_dcdl.sp: supply current measure is missing")
    vectors = spice.read_raw(raw)
    stamp = vectors["time"]
    half = vdd / 2

    # find each cycle's edges
    refin_rises = crossings(stamp, vectors["v(refin)"], half)
    start = 2 * tref
    first = refin_rises[refin_rises > start - tref / 4]
    if first.size < CODES:
        raise spice.SimulationError(f"only {first.size} reference edges in the sweep")
    first = first[:CODES]
    refd = following(first, crossings(stamp, vectors["v(refd)"], half), tref / 2)
    refp = following(first, crossings(stamp, vectors["v(refp)"], half), tref / 2)
    refin_falls = crossings(stamp, vectors["v(refin)"], half, rising=False)
    refin_falls = refin_falls[refin_falls > start]
    refp_falls = following(refin_falls, crossings(stamp, vectors["v(refp)"], half, rising=False),
                           tref / 2)
    refn_rises = crossings(stamp, vectors["v(refn)"], half)

    # reduce to figures
    delays = refd - first
    figures = line_figures(delays)
    figures["refd_delay_mid_ps"] = delays[MID_CODE] * 1e12
    figures["refp_delay_ps"] = float(np.nanmean(refp - first)) * 1e12
    figures["refd_minus_refp_mid_ps"] = figures["refd_delay_mid_ps"] - figures["refp_delay_ps"]
    refn_falls = crossings(stamp, vectors["v(refn)"], half, rising=False)
    figures["refp_skew_ps"] = skew(refp, refn_falls, refp_falls, refn_rises) * 1e12
    figures["power_uw"] = abs(values["dut_current"]) * vdd * 1e6
    figures.update(clock_buffer(corner_name))
    return figures


if __name__ == "__main__":
    for name, value in measure(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{name} = {value:.4g}")
