"""Reference path and clock buffer benches"""

import sys
import time

import numpy as np

import measure as waveforms
import selgen
import spice

CODES = 64
CLOCK_NEEDED = ["rise_time", "fall_time", "delay_rise", "delay_fall", "high_time", "out_rise_time",
                "clkout_low", "clkout_high", "dut_current", "root_current"]
MID_CODE = 32
SWEEP_PERIOD = 1e-9
CLOCK_FREQUENCY = 4.6875e9
PAIR_WINDOW = 40e-12
END_CODES = (0, MID_CODE, CODES - 1)


def log(message):
    print(message, file=sys.stderr, flush=True)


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
        first = np.asarray(first, dtype=float)
        first = first[np.isfinite(first)]
        if first.size == 0:
            raise spice.SimulationError("no REFP edges to pair")
        paired = waveforms.following(first - PAIR_WINDOW / 2, second, PAIR_WINDOW)
        matched = np.isfinite(paired)
        if not matched.any():
            raise spice.SimulationError("REFP and REFN edges do not pair")
        worst = max(worst, float(np.max(np.abs(paired[matched] - first[matched]))))
    return worst


def clock_figures(values, vdd):
    """Edges, delays, duty cycle, swing and power of the clock buffer at the tree root."""
    waveforms.require(values, CLOCK_NEEDED, "clkbuf_drive.sp")
    return {
        "clkbuf_rise_ps": values["rise_time"] * 1e12,
        "clkbuf_fall_ps": values["fall_time"] * 1e12,
        "clkbuf_delay_rise_ps": values["delay_rise"] * 1e12,
        "clkbuf_delay_fall_ps": values["delay_fall"] * 1e12,
        "clkbuf_duty_pct": values["high_time"] * CLOCK_FREQUENCY * 100,
        "clkbuf_inner_rise_ps": values["out_rise_time"] * 1e12,
        "clkbuf_swing_pct": (values["clkout_high"] - values["clkout_low"]) / vdd * 100,
        "clkbuf_power_uw": abs(values["dut_current"]) * vdd * 1e6,
        "clkbuf_root_power_uw": abs(values["root_current"]) * vdd * 1e6,
    }


def clock_buffer(corner_name=None):
    """Edges, delay and power of the clock buffer driving the tree root at 4.6875 GHz."""
    folder = spice.prepare(spice.workdir("refpath-clkbuf", corner_name), corner_name)
    log(f"clkbuf: driving the tree root at 4.6875 GHz in {folder}")
    began = time.time()
    text, raw = spice.bench("clkbuf_drive.sp", folder)
    log(f"clkbuf: run took {time.time() - began:.0f} s")
    return clock_figures(spice.measures(text), spice.corner(corner_name)["vdd"])


def sweep_figures(vectors, vdd, tref=SWEEP_PERIOD):
    """Delay line figures and REFD, REFP and REFN timing from the code sweep's vectors."""
    waveforms.require(vectors, ["time", "v(refin)", "v(refd)", "v(refp)", "v(refn)"],
                      "refpath_dcdl.sp")
    stamp = vectors["time"]
    half = vdd / 2

    def edges(name, edge="rise"):
        return waveforms.crossings(stamp, vectors[f"v({name})"], half, edge)

    # Find each cycle's edges
    start = 2 * tref
    refin_rises = edges("refin")
    first = refin_rises[refin_rises > start - tref / 4]
    if first.size < CODES:
        raise spice.SimulationError(f"only {first.size} reference edges in the sweep")
    first = first[:CODES]
    refd = waveforms.following(first, edges("refd"), tref / 2)
    refp = waveforms.following(first, edges("refp"), tref / 2)
    refin_falls = edges("refin", "fall")
    refin_falls = refin_falls[refin_falls > start]
    refp_falls = waveforms.following(refin_falls, edges("refp", "fall"), tref / 2)

    # Reduce to figures
    delays = refd - first
    figures = line_figures(delays)
    figures["refd_delay_mid_ps"] = delays[MID_CODE] * 1e12
    figures["refp_delay_ps"] = float(np.nanmean(refp - first)) * 1e12
    figures["refd_minus_refp_mid_ps"] = figures["refd_delay_mid_ps"] - figures["refp_delay_ps"]
    figures["refp_skew_ps"] = skew(refp, edges("refn", "fall"), refp_falls, edges("refn")) * 1e12
    return figures


def end_bits(codes=END_CODES):
    """Deck parameters that set each bit of the three codes, bit k of the first code as bka."""
    if len(codes) != 3 or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES
                              for code in codes):
        raise spice.SimulationError(f"three codes from 0 to {CODES - 1} are needed, not {codes!r}")
    return {f"b{bit}{slot}": code >> bit & 1 for slot, code in zip("abc", codes) for bit in range(6)}


def end_figures(vectors, vdd, tref=SWEEP_PERIOD):
    """Delay line step and range and REFD after REFP at mid code, from the run at codes 0, 32 and 63.

    The step is the mean over the whole line and the range runs from the mid code to either end,
    as the sweep gives them.
    """
    waveforms.require(vectors, ["time", "v(refin)", "v(refd)", "v(refp)"], "refpath_ends.sp")
    stamp = vectors["time"]
    half = vdd / 2
    rises = waveforms.crossings(stamp, vectors["v(refin)"], half)
    first = rises[rises > 2 * tref - tref / 4]
    if first.size < len(END_CODES):
        raise waveforms.MeasureError(f"{first.size} reference edges in the run, {len(END_CODES)} are needed")
    first = first[:len(END_CODES)]
    refd = waveforms.following(first, waveforms.crossings(stamp, vectors["v(refd)"], half), tref / 2)
    refp = waveforms.following(first, waveforms.crossings(stamp, vectors["v(refp)"], half), tref / 2)
    if not (np.all(np.isfinite(refd)) and np.all(np.isfinite(refp))):
        raise waveforms.MeasureError("REFD or REFP misses a reference edge")
    lowest, middle, highest = refd - first
    refp_delay = float(np.mean(refp - first))
    return {
        "dcdl_lsb_mean_ps": (highest - lowest) / (CODES - 1) * 1e12,
        "dcdl_range_lo_ps": (lowest - middle) * 1e12,
        "dcdl_range_hi_ps": (highest - middle) * 1e12,
        "refd_delay_mid_ps": middle * 1e12,
        "refp_delay_ps": refp_delay * 1e12,
        "refd_minus_refp_mid_ps": (middle - refp_delay) * 1e12,
    }


def path_difference(div_path_ps, refd_path_ps):
    """Injected-cycle error at mid TRIM, in ps, positive when the DIV path is the slower.

    The DIV path runs from the replaced ring edge (N3 rising through VDD/2) through the select
    generator's flip-flop to DIV rising through VDD/2. The REFD path runs from REFP rising through
    VDD/2 to REFD rising through VDD/2 at TRIM 100000. The tracking loop lines DIV up with REFD,
    so REF's edge reaches the multiplexer this much after the ring's own edge would have.
    """
    div_path = waveforms._number("div_path_ps", div_path_ps)
    refd_path = waveforms._number("refd_path_ps", refd_path_ps)
    if div_path <= 0 or refd_path <= 0:
        raise waveforms.MeasureError("a path delay must be positive")
    return div_path - refd_path


def div_path(corner_name):
    """The select generator's DIV path delay, from its own bench deck at N = 8."""
    folder = spice.prepare(spice.workdir("refpath-div", corner_name), corner_name)
    label, frequency, code = selgen.RUNS[0]
    log(f"refpath: timing the DIV path in {folder}")
    return selgen.run(folder, spice.corner(corner_name)["name"], "div_path", frequency,
                      code)["div_path"]


def measure(corner_name=None):
    """The delay line's ends and middle, REFD after REFP and the clock buffer, as the model reads them."""
    folder = spice.prepare(spice.workdir("refpath-ends", corner_name), corner_name)
    vdd = spice.corner(corner_name)["vdd"]
    log(f"refpath: codes {', '.join(str(code) for code in END_CODES)} in {folder}")
    _, raw = spice.bench("refpath_ends.sp", folder, **end_bits())
    try:
        figures = end_figures(spice.read_raw(raw), vdd)
        figures.update(clock_buffer(corner_name))
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"refpath at {corner_name}: {error}") from error
    return {name: float(value) for name, value in figures.items()}


def full(corner_name=None):
    """The delay line over every code, the DIV path at N = 8 and the clock buffer."""
    folder = spice.prepare(spice.workdir("refpath-dcdl", corner_name), corner_name)
    vdd = spice.corner(corner_name)["vdd"]

    # Run the code sweep
    log(f"refpath: sweeping {CODES} codes in {folder}")
    began = time.time()
    text, raw = spice.bench("refpath_dcdl.sp", folder)
    log(f"refpath: sweep took {time.time() - began:.0f} s")

    # Reduce to figures
    try:
        values = waveforms.require(spice.measures(text), ["dut_current"], "refpath_dcdl.sp")
        figures = sweep_figures(spice.read_raw(raw), vdd)
        figures["refpath_power_uw"] = abs(values["dut_current"]) * vdd * 1e6
        figures["div_path_ps"] = div_path(corner_name)
        figures["path_difference_mid_ps"] = path_difference(figures["div_path_ps"],
                                                            figures["refd_minus_refp_mid_ps"])
        figures.update(clock_buffer(corner_name))
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"refpath at {corner_name}: {error}") from error
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    action, corner_name = spice.command_line(sys.argv[1:], measure, full, default=None)
    for name, value in action(corner_name).items():
        print(f"{name} = {value:.4g}")
