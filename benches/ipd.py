"""Injection phase detector bench"""

import os
import re
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure as waveforms  # noqa: E402
import spice  # noqa: E402

STEPS = ("2p", "1p")
OP_FAILED = re.compile(r"op failed|operating point could not", re.IGNORECASE)
CODES = 32
OFFSETS_MV = (0.0, 25.0, -25.0)
# The offsets shift the mux's REF devices. With injection off the edge comes through the FB path,
# so that case runs unshifted only.
CASES = [(1, shift_mv) for shift_mv in OFFSETS_MV] + [(0, 0.0)]
EDGE_DEVICES = ("Nrefpn", "Nrefnp")
KNOB_SPAN = {1: 100.0, 0: 3.0}
EDGE_RESOLUTION_PS = 0.1
SLIP_SPAN_PS = (10.0, 40.0)
RESOLUTION_PS = 0.1
MARGIN_PS = 5.0
DIVIDES = (15, 8)
# The retiming run takes two REF edges at SDLY 0 and then 31, with DIV on REFD and then
# RETIME_DIV_LATE_PS after it. Each change of EARLY and SLIP must come after REFD's falling edge
# and within a quarter of the REF period of it, so the logic reads it at the next REFD rise.
RETIME_CODES = (0, CODES - 1)
RETIME_DIV_LATE_PS = 40.0

# Lock band and VCTRL of each divide ratio, from `benches/run.py ring CORNER` on commit 2a0f016
# The blocks bench shares no results between its benches, so these are typed in. `make ipd` takes
# the lock bands and their neighbours from the same corner's own ring run instead.
LOCK_POINTS = {
    "tt_25c": {15: (10, 0.3280), 8: (31, 0.3150)},
    "ss_125c": {15: (5, 0.3414), 8: (21, 0.3300)},
    "ff_m40c": {15: (15, 0.3247), 8: (31, 0.2768)},
}

Sample = namedtuple("Sample", "bit mux_ps clock_ps")


def report(message):
    print(f"# ipd: {message}", file=sys.stderr, flush=True)


def rising(times, wave, level, after):
    """Rising crossings of a level after a given time."""
    edges = waveforms.crossings(times, wave, level, "rise")
    return edges[edges > after]


def edge_skew(vectors, vdd, early, late, after):
    """Time of the first rising edge of one net against the nearest rising edge of another."""
    try:
        waveforms.require(vectors, ["time", f"v({early})", f"v({late})"], "the run")
        times = vectors["time"]
        first = rising(times, vectors[f"v({early})"], vdd / 2, after)
        other = rising(times, vectors[f"v({late})"], vdd / 2, after)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{early.upper()} against {late.upper()}: {error}") from error
    if first.size == 0 or other.size == 0:
        raise spice.SimulationError(f"no {early.upper()} or {late.upper()} edge after {after:g} s")
    return first[0] - waveforms.nearest(other, first[0])


def stage_edges(vectors, vdd, after):
    """The REFP edge, then the stage-0 crossing and the sampler clock edge after it, in ps."""
    names = ["time", "v(refp)", "v(p0)", "v(n0)", "v(xdut.clk)"]
    try:
        waveforms.require(vectors, names, "the run")
        times = vectors["time"]
        refp = rising(times, vectors["v(refp)"], vdd / 2, after)
        if refp.size == 0:
            raise waveforms.MeasureError(f"no REFP edge after {after:g} s")
        split = waveforms.crossings(times, vectors["v(p0)"] - vectors["v(n0)"], 0.0, "fall")
        split = split[split > refp[0]]
        clock = rising(times, vectors["v(xdut.clk)"], vdd / 2, refp[0])
        if split.size == 0 or clock.size == 0:
            raise waveforms.MeasureError("no P0/N0 crossing or sampler clock edge after REFP")
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"stage-0 edges: {error}") from error
    return (split[0] - refp[0]) * 1e12, (clock[0] - refp[0]) * 1e12


def fired(vectors, vdd, name, after):
    """Refuse a run in which neither sampler output fell after a given time.

    Both outputs sit high in reset, so an output low after the REF edge is the decision.
    """
    try:
        waveforms.require(vectors, ["time", "v(xdut.outp)", "v(xdut.outn)"], name)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(str(error)) from error
    later = vectors["time"] > after
    if not np.any(later):
        raise spice.SimulationError(f"{name}: the run ends before {after:g} s")
    lowest = min(np.min(vectors["v(xdut.outp)"][later]), np.min(vectors["v(xdut.outn)"][later]))
    if lowest > vdd / 2:
        raise spice.SimulationError(f"{name}: the sampler did not decide")


def level_bit(wave, vdd, name):
    """A logic output read at the end of a run, which must sit near a rail."""
    try:
        value = float(wave[-1])
    except (IndexError, TypeError, ValueError):
        raise spice.SimulationError(f"{name} has no final value") from None
    if abs(value) < 0.2 * vdd:
        return 0
    if abs(value - vdd) < 0.2 * vdd:
        return 1
    raise spice.SimulationError(f"{name} undecided at {value:.3f} V")


def run_deck(deck, folder, name, options="", **params):
    """Run a deck of benches/ with its parameters, and with extra option lines where given."""
    if not options:
        return spice.bench(deck, folder, name, minutes=60, **params)
    text = (spice.ROOT / "benches" / deck).read_text()
    lines = [f".param {key}={value}" for key, value in params.items()] + [options, ".end"]
    body, found = re.subn(r"(?im)^\.end\s*$", "\n".join(lines), text, count=1)
    if not found:
        raise spice.SimulationError(f"{deck} has no .end line")
    return spice.run(body, folder, name, 60)


def simulate(deck, folder, name, steps=STEPS, **params):
    """Run a deck, retrying where the kit cells stall it.

    A failed operating point is run once more with noopiter, which goes straight to gmin
    stepping, and a transient that stops on a time step too small once more with a finer step.
    """
    options = ""
    for step in steps:
        while True:
            try:
                text, raw = run_deck(deck, folder, name, options, tstep_max=step, **params)
                return spice.read_raw(raw)
            except spice.SimulationError as error:
                if OP_FAILED.search(str(error)) and not options:
                    report(f"{name}: operating point failed, retrying with noopiter")
                    options = ".options noopiter"
                    continue
                if "Timestep too small" not in str(error) or step == steps[-1]:
                    raise
                report(f"{name}: time step too small at {step}, retrying finer")
                break


def point_params(band, control, divide):
    """Deck parameters of one lock point: band bits, VCTRL and the ring's divide ratio."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < CODES:
        raise spice.SimulationError(f"band must be a whole number from 0 to {CODES - 1}, not {band!r}")
    if not (np.isfinite(control) and 0.0 < control < 1.0):
        raise spice.SimulationError(f"VCTRL of {control!r} V is outside 0 to 1 V")
    if divide not in range(8, 16):
        raise spice.SimulationError(f"divide ratio {divide!r} is outside 8 to 15")
    return {**{f"bit{k}": (band >> k) & 1 for k in range(5)}, "control": f"{control:.4f}",
            "divide": divide}


class Detector:
    def __init__(self, folder, vdd, tag, point=None):
        self.folder = folder
        self.tag = tag
        self.vdd = vdd
        self.point = point or {}
        self.runs = 0
        self.samples = {}

    def sample(self, inject, code, skew=0.0, shift_mv=0.0):
        """EARLY, the REFP-to-stage-0 delay and the REFP-to-sampler-clock delay (ps) for one edge."""
        key = (inject, code, round(skew, 4), round(shift_mv, 3))
        if key in self.samples:
            return self.samples[key]
        self.runs += 1
        name = f"{self.tag}_{'on' if inject else 'off'}{code}_{self.runs}"
        vectors = simulate("ipd_early.sp", self.folder, name, inject=inject, code=code,
                           skew=f"{skew:.4f}", refshift=f"{shift_mv / 1000:.5f}", **self.point)
        mux, clock = stage_edges(vectors, self.vdd, 0.2e-9)
        fired(vectors, self.vdd, name, 0.2e-9)
        # The run ends before REFD falls, so read the decision ahead of the retiming flip-flop
        bit = level_bit(vectors.get("v(xdut.q)"), self.vdd, f"{name} EARLY")
        report(f"{name}: stage 0 at {mux:.2f} ps, clock at {clock:.2f} ps, EARLY = {bit}")
        self.samples[key] = Sample(bit, mux, clock)
        return self.samples[key]

    def slip(self, skew):
        """SLIP and the measured DIV-to-REFD skew (ps) for one pair of edges."""
        self.runs += 1
        name = f"{self.tag}_slip_{self.runs}"
        vectors = simulate("ipd_slip.sp", self.folder, name, skew=f"{skew:.4f}")
        measured = -edge_skew(vectors, self.vdd, "refd", "div", 0.2e-9) * 1e12
        bit = level_bit(vectors.get("v(xdut.slip_now)"), self.vdd, f"{name} SLIP")
        report(f"{name}: DIV {measured:+.2f} ps after REFD, SLIP = {bit}")
        return measured, bit


def split_code(sample_at, codes=CODES):
    """The lowest SDLY code at which EARLY reads 0, with the samples at it and one code below.

    None where EARLY does not read 1 at code 0 and 0 at the last code.
    """
    low, high = sample_at(0), sample_at(codes - 1)
    if low.bit != 1 or high.bit != 0:
        report(f"EARLY reads {low.bit} at code 0 and {high.bit} at code {codes - 1}")
        return None
    lower, upper = 0, codes - 1
    while upper - lower > 1:
        middle = (lower + upper) // 2
        sample = sample_at(middle)
        if sample.bit:
            lower, low = middle, sample
        else:
            upper, high = middle, sample
    return upper, low, high


def flip_edge(sample_at, span, resolution=EDGE_RESOLUTION_PS):
    """The stage-0 delay (ps) at which EARLY turns to 1 as a knob delays the edge from 0 to span.

    The sample at knob 0 must read 0 and the one at span must read 1, else None.
    """
    start, end = sample_at(0.0), sample_at(span)
    if start.bit != 0 or end.bit != 1:
        report(f"EARLY reads {start.bit} at knob 0 and {end.bit} at knob {span:g}")
        return None
    if end.mux_ps <= start.mux_ps:
        raise spice.SimulationError("the knob does not delay the stage-0 edge")
    lower, upper, low, high = 0.0, span, start, end
    while high.mux_ps - low.mux_ps > resolution:
        middle = (lower + upper) / 2
        sample = sample_at(middle)
        if sample.bit:
            upper, high = middle, sample
        else:
            lower, low = middle, sample
    return (low.mux_ps + high.mux_ps) / 2


def split_figures(prefix, found, flip):
    """Split code, interpolated SDLY delay, stage-0 delay and the sampler's own offset, in ps.

    The clock at the split code lands after the edge; the edge moved later by the knob until
    EARLY turns, and the same clock moved earlier by that much is the interpolated delay.
    """
    names = ("code", "delay_ps", "below_ps", "at_ps", "mux_ps", "sampler_ps", "ok")
    if found is None or flip is None:
        return {f"{prefix}_{name}": (0.0 if name == "ok" else float("nan")) for name in names}
    code, below, at = found
    delay = at.clock_ps - (flip - at.mux_ps)
    inside = below.clock_ps - 1e-3 <= delay <= at.clock_ps + 1e-3
    return {
        f"{prefix}_code": float(code),
        f"{prefix}_delay_ps": delay,
        f"{prefix}_below_ps": below.clock_ps,
        f"{prefix}_at_ps": at.clock_ps,
        f"{prefix}_mux_ps": at.mux_ps,
        f"{prefix}_sampler_ps": at.clock_ps - flip,
        f"{prefix}_ok": float(inside),
    }


def coarse_figures(prefix, found):
    """Split code and the middle of its SDLY step, in ps, without the fine position."""
    names = ("code", "delay_ps", "below_ps", "at_ps", "mux_ps")
    if found is None:
        return {f"{prefix}_{name}": float("nan") for name in names}
    code, below, at = found
    return {f"{prefix}_code": float(code), f"{prefix}_delay_ps": (below.clock_ps + at.clock_ps) / 2,
            f"{prefix}_below_ps": below.clock_ps, f"{prefix}_at_ps": at.clock_ps,
            f"{prefix}_mux_ps": at.mux_ps}


def early_split(detector, inject, shift_mv, fine=True):
    """EARLY's split against SDLY, then its fine position from a knob on the edge alone.

    With injection on the knob is a further threshold shift on the mux's edge devices, so
    REFP stays one net; with injection off it is the FB edge's own timing. Without fine the
    split is placed in the middle of its SDLY step.
    """
    found = split_code(lambda code: detector.sample(inject, code, shift_mv=shift_mv))
    if not fine:
        return coarse_figures("x", found)
    if found is None:
        return split_figures("x", None, None)
    code = found[0]
    if inject:
        flip = flip_edge(lambda knob: detector.sample(1, code, shift_mv=shift_mv + knob),
                         KNOB_SPAN[1])
    else:
        flip = flip_edge(lambda knob: detector.sample(0, code, skew=knob, shift_mv=shift_mv),
                         KNOB_SPAN[0])
    return split_figures("x", found, flip)


def case_name(inject, shift_mv):
    sign = "" if shift_mv == 0 else ("_p" if shift_mv > 0 else "_m") + f"{abs(shift_mv):g}"
    return f"early_{'on' if inject else 'off'}{sign}"


def shift_edge_devices(folder, devices=EDGE_DEVICES):
    """Rewrite the folder's cells so the mux's edge devices take a threshold shift refshift (V).

    delvtrand raises a device's drive in this kit's model, so it is written as -refshift,
    and a positive refshift raises |Vth|.
    """
    cells = Path(folder) / "cells.spice"
    text = cells.read_text()
    included = re.match(r'\.include "(.+)"\s*$', text.strip())
    if included:
        text = Path(included[1]).read_text()
    for device in devices:
        text, found = re.subn(rf"(?im)^({re.escape(device)}\s.*?)\s*$", r"\1 delvtrand={-refshift}",
                              text, count=1)
        if not found:
            raise spice.SimulationError(f"no mux device {device} in the cells")
    cells.write_text(".param refshift=0\n" + text)


def sdly_figures(delays):
    """LSB spread and monotonicity of the sampler delay from its 32 code delays (ps)."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != CODES or not np.all(np.isfinite(delays)):
        raise waveforms.MeasureError(f"{delays.size} sampler delays for {CODES} codes")
    steps = np.diff(delays)
    return {
        "sdly_lsb_min_ps": float(steps.min()),
        "sdly_lsb_max_ps": float(steps.max()),
        "sdly_lsb_mean_ps": float((delays[-1] - delays[0]) / (CODES - 1)),
        "sdly_monotonic": float(np.all(steps > 0)),
    }


def code_delays(vectors, vdd):
    """REFP-to-sampler-clock delay (ps) of each REFP edge in a code sweep."""
    try:
        waveforms.require(vectors, ["time", "v(refp)", "v(xdut.clk)"], "the code sweep")
        times = vectors["time"]
        refp = waveforms.crossings(times, vectors["v(refp)"], vdd / 2, "rise")
        clock = waveforms.crossings(times, vectors["v(xdut.clk)"], vdd / 2, "rise")
        return [waveforms.following([edge], clock, 0.5e-9)[0] * 1e12 - edge * 1e12
                for edge in refp]
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"code sweep: {error}") from error


def sdly_sweep(folder, vdd):
    vectors = simulate("ipd_sdly.sp", folder, "sdly_sweep", steps=STEPS[1:])
    delays = code_delays(vectors, vdd)
    try:
        figures = sdly_figures(delays)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(str(error)) from error
    report(f"SDLY LSB {figures['sdly_lsb_min_ps']:.3f} to {figures['sdly_lsb_max_ps']:.3f} ps")
    return figures


def slip_edge(detector, sign):
    """The window edge on one side (ps), and whether SLIP is clear inside and set beyond it."""
    inner, outer = SLIP_SPAN_PS
    inner_skew, inner_bit = detector.slip(sign * inner)
    outer_skew, outer_bit = detector.slip(sign * outer)
    if inner_bit != 0 or outer_bit != 1:
        report(f"side {sign:+d}: SLIP reads {inner_bit} at {inner} ps and {outer_bit} at {outer} ps")
        return float("nan"), 0
    while outer - inner > RESOLUTION_PS:
        middle = (inner + outer) / 2
        skew, bit = detector.slip(sign * middle)
        if bit:
            outer, outer_skew = middle, skew
        else:
            inner, inner_skew = middle, skew
    edge = abs(inner_skew + outer_skew) / 2
    _, beyond = detector.slip(sign * (edge + MARGIN_PS))
    return edge, int(beyond == 1)


def range_margins(prefix, figures, low, high):
    """Room left in SDLY's range below and above a split, in ps and in codes.

    A split that was not found leaves no room, and reads NaN.
    """
    code, delay = figures[f"{prefix}_code"], figures[f"{prefix}_delay_ps"]
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise spice.SimulationError(f"SDLY range {low!r} to {high!r} ps")
    if not (np.isfinite(code) and np.isfinite(delay)):
        nan = float("nan")
        return {f"{prefix}_below_margin_ps": nan, f"{prefix}_above_margin_ps": nan,
                f"{prefix}_below_codes": nan, f"{prefix}_above_codes": nan}
    return {f"{prefix}_below_margin_ps": delay - low, f"{prefix}_above_margin_ps": high - delay,
            f"{prefix}_below_codes": code - 1, f"{prefix}_above_codes": CODES - 1 - code}


def lock_split(folder, vdd, divide, band, control, cases, fine=True):
    """EARLY's split cases at one lock point, with SDLY's range measured there."""
    detector = Detector(folder, vdd, f"n{divide}b{band}", point_params(band, control, divide))
    figures = {}
    for inject, shift_mv in cases:
        prefix = f"n{divide}_{case_name(inject, shift_mv)}"
        report(f"{prefix}: band {band:05b} at {control:.4f} V, injection {'on' if inject else 'off'}, "
               f"{shift_mv:+g} mV on the mux")
        found = early_split(detector, inject, shift_mv, fine)
        figures |= {name.replace("x_", prefix + "_", 1): value for name, value in found.items()}

    # take the range from the runs that share REFP with the mux
    low, high = detector.sample(1, 0).clock_ps, detector.sample(1, CODES - 1).clock_ps
    prefix = f"n{divide}_early_on"
    figures |= range_margins(prefix, figures, low, high)
    figures |= {f"n{divide}_band": float(band), f"n{divide}_vctrl": control,
                f"n{divide}_sdly_lo_ps": low, f"n{divide}_sdly_hi_ps": high}
    report(f"N = {divide}: split at code {figures[prefix + '_code']:g}, "
           f"{figures[prefix + '_below_margin_ps']:.2f} ps above the range's low end and "
           f"{figures[prefix + '_above_margin_ps']:.2f} ps below its high end")
    return figures


def worst_margin(figures, divides=DIVIDES):
    """Least room either side of the injection-on split over the lock points, in ps (NaN when one
    split is missing)."""
    sides = [figures[f"n{divide}_early_on_{side}_margin_ps"] for divide in divides
             for side in ("below", "above")]
    if not all(np.isfinite(side) for side in sides):
        return float("nan")
    return float(min(sides))


def retime_figures(time, refp, refd, early, slip, vdd, period):
    """EARLY and SLIP at the logic's clock edges and the time each settles after REFD falls.

    The record holds two REF cycles, each a REFP edge and a REFD pulse. EARLY and SLIP may change
    at most once a cycle, and only from the first REFP edge on, because the outputs start from
    whatever state the operating point gives. A change is timed from the REFD fall of the REF cycle
    in which it occurs, so a change ahead of that fall reads negative. Levels are read at the
    second REFD rise and at the end of the record, which stands for the third.
    """
    try:
        time = waveforms._time("time", time)
        level = vdd / 2
        edges = waveforms.crossings(time, refp, level, "rise")
        rises = waveforms.crossings(time, refd, level, "rise")
        falls = waveforms.crossings(time, refd, level, "fall")
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"retiming run: {error}") from error
    if edges.size != 2 or rises.size != 2 or falls.size != 2 or np.any(falls <= rises):
        raise spice.SimulationError(f"the retiming run has {edges.size} REFP edges and REFD rises "
                                    f"{rises.size} and falls {falls.size} times, two of each are needed")

    def settles(wave, name):
        try:
            wave = waveforms._series(name, wave, time.size)
        except waveforms.MeasureError as error:
            raise spice.SimulationError(f"retiming run: {error}") from error
        above = wave >= level
        flips = np.flatnonzero(above[1:] != above[:-1])
        moments = time[flips] + (level - wave[flips]) / (wave[flips + 1] - wave[flips]) * (
            time[flips + 1] - time[flips])
        moments = moments[moments > edges[0]]
        cycles = np.searchsorted(edges, moments, "right") - 1
        if moments.size == 0 or np.unique(cycles).size != cycles.size:
            raise spice.SimulationError(f"{name} changes {moments.size} times in REF cycles "
                                        f"{cycles.tolist()}, once a cycle at most and at least once "
                                        f"are expected")
        return (moments - falls[cycles]) * 1e12

    def read(wave, moment, name):
        return float(level_bit(np.interp([moment], time, np.asarray(wave, dtype=float)), vdd, name))

    early_settle = settles(early, "EARLY")
    slip_settle = settles(slip, "SLIP")
    every = np.concatenate([early_settle, slip_settle])
    figures = {
        "retime_early_code0": read(early, rises[1], "EARLY at the second REFD rise"),
        "retime_early_code31": read(early, time[-1], "EARLY at the end"),
        "retime_slip_aligned": read(slip, rises[1], "SLIP at the second REFD rise"),
        "retime_slip_late": read(slip, time[-1], "SLIP at the end"),
        "retime_early_settle_ps": float(early_settle.max()),
        "retime_slip_settle_ps": float(slip_settle.max()),
        "retime_settle_min_ps": float(every.min()),
    }
    inside = bool(every.min() > 0 and every.max() < period / 4 * 1e12)
    figures["retime_ok"] = float(inside and figures["retime_early_code0"] == 1
                                 and figures["retime_early_code31"] == 0
                                 and figures["retime_slip_aligned"] == 0
                                 and figures["retime_slip_late"] == 1)
    return figures


def retime_check(folder, vdd, point, period):
    """EARLY at SDLY 0 and 31 and SLIP on and off its window, as the logic reads them."""
    first, second = RETIME_CODES
    vectors = simulate("ipd_retime.sp", folder, "retime", first=first, second=second,
                       div_late=f"{RETIME_DIV_LATE_PS:g}p", **point)
    try:
        waveforms.require(vectors, ["time", "v(refp)", "v(refd)", "v(early)", "v(slip)"],
                          "the retiming run")
    except waveforms.MeasureError as error:
        raise spice.SimulationError(str(error)) from error
    figures = retime_figures(vectors["time"], vectors["v(refp)"], vectors["v(refd)"],
                             vectors["v(early)"], vectors["v(slip)"], vdd, period)
    report(f"retiming: EARLY {figures['retime_early_code0']:g} at SDLY {first} and "
           f"{figures['retime_early_code31']:g} at SDLY {second}, settled "
           f"{figures['retime_early_settle_ps']:.1f} ps after REFD falls; SLIP "
           f"{figures['retime_slip_aligned']:g} on REFD and {figures['retime_slip_late']:g} "
           f"{RETIME_DIV_LATE_PS:g} ps late, settled {figures['retime_slip_settle_ps']:.1f} ps after "
           f"REFD falls; earliest change {figures['retime_settle_min_ps']:.1f} ps after its fall")
    return figures


def lock_points(corner_name):
    if corner_name not in LOCK_POINTS:
        raise spice.SimulationError(f"no lock points for corner {corner_name}")
    return LOCK_POINTS[corner_name]


def measure(corner_name, points=None, fine=False):
    started = time.time()
    folder = spice.prepare(spice.workdir("ipd-detector", corner_name), corner_name)
    shift_edge_devices(folder)
    vdd = float(spice.corner(corner_name)["vdd"])
    points = points or lock_points(corner_name)
    report(f"{corner_name} in {folder}")

    # sweep the sampler delay
    figures = sdly_sweep(folder, vdd)

    # find EARLY's split at both lock points, every case at N = 15
    # The N = 8 split is placed within its SDLY step only, unless fine, to keep the blocks bench short.
    for divide in DIVIDES:
        band, control = points[divide]
        cases = CASES if divide == DIVIDES[0] else [(1, 0.0)]
        figures |= lock_split(folder, vdd, divide, band, control, cases, fine or divide == DIVIDES[0])
    figures["sdly_margin_ps"] = worst_margin(figures)
    figures["sdly_split_inside"] = float(figures["sdly_margin_ps"] > 0)
    report(f"least room in SDLY's range: {figures['sdly_margin_ps']:.2f} ps")

    # read EARLY and SLIP after the retiming, at the N = 15 lock point
    band, control = points[DIVIDES[0]]
    period = 1 / float(spice.corner(corner_name)["params"]["fref_hz"])
    figures |= retime_check(folder, vdd, point_params(band, control, DIVIDES[0]), period)

    # find the lock window on both sides
    window = Detector(folder, vdd, "slip")
    edge_pos, pos_ok = slip_edge(window, +1)
    edge_neg, neg_ok = slip_edge(window, -1)
    figures |= {
        "slip_w_pos_ps": edge_pos,
        "slip_w_neg_ps": edge_neg,
        "slip_ok": float(pos_ok and neg_ok),
    }
    figures = {name: float(value) for name, value in figures.items()}
    report(f"{corner_name} done in {time.time() - started:.0f} s")
    return figures


def full(corner_name):
    """The blocks bench's cases at the lock bands of the corner's own ring run, then the split in
    each neighbouring band at the same lock frequency."""
    import ring

    table, source = ring.saved_table(corner_name)
    report(f"lock bands from {source}")
    reference = spice.corner(corner_name)["params"]["fref_hz"]
    vdd = float(spice.corner(corner_name)["vdd"])
    points, around = {}, {}
    for divide in DIVIDES:
        band, control = ring.table_guess(divide * reference, table)
        points[divide] = (band, control)
        for other in sorted(ring.neighbours(band)):
            try:
                around[(divide, other)] = ring.lock_control(divide * reference, ring.TUNE_VOLTS,
                                                            table[other])[0]
            except waveforms.MeasureError as error:
                report(f"N = {divide}, band {other:05b} does not reach the lock point: {error}")
    figures = measure(corner_name, points, fine=True)

    # split in each neighbour that reaches the lock frequency
    folder = spice.workdir("ipd-detector", corner_name)
    for (divide, band), control in around.items():
        found = lock_split(folder, vdd, divide, band, control, [(1, 0.0)], fine=False)
        figures |= {name.replace(f"n{divide}_", f"n{divide}_b{band:02d}_", 1): value
                    for name, value in found.items()}
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    action, corner_name = spice.command_line(sys.argv[1:], measure, full,
                                             os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    figures = action(corner_name)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
