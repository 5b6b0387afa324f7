"""Select generator benches"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as waveforms
import spice
from divider import code_bits, progress

SETTLE_CYCLES = 2
NETS = ["p1", "n1", "p3", "n3", "sel", "selb", "div", "mout"]
RUNS = [("n8", 4.6875e9, 0), ("n15", 4.6875e9, 7), ("n8_slow", 2.5e9, 0)]
FAST = 4.6875e9
SKIP_RUN = "n8"
SKIP_AFTER = 1
SKIP_COUNTED = 4
SKIP_RETIME = 1
RELEASES = [("release_low", 6.3), ("release_high", 6.75)]
RELEASE_CYCLES = 10
FORCE_CODE = 0
STOPPED_CYCLES = 10
FORCE_AT = 1.5e-9
# INJ_EN raised and dropped on DIV edges at N = 8: the request rises after this many REF cycles
# and is held for ENABLE_CYCLES, and the record runs two REF cycles past its end.
ENABLE_CODE = 0
ENABLE_AFTER = 2.3
ENABLE_CYCLES = 2
# The idle clear must assert later than two and a half periods of the slowest ring (about
# 1.7 GHz, band 11111 at ss_125c), when the flip-flops have settled, and release sooner than
# the next arming after INJ_EN rises (N - 1 ring periods after REFD, 2.8 ns at the REF period).
CLEAR_DELAY_MIN = 1.5e-9
CLEAR_RELEASE_MAX = 1.0e-9
FULL_WIDTH = 0.4
# SKIP launched after DIV, which stands for REFD since the loop holds the two together in lock.
# Each run raises SKIP twice, SKIP_SPACING REF cycles apart, for SKIP_HELD REF cycles each time.
# The spacing is odd, so the two rises meet opposite states of a skip phase that toggles freely.
SKIP_FIRST_RUNS = {"skip_n8": ("n8_slow", (0.0, 800e-12)), "skip_n15": ("n15", (800e-12, 0.0))}
SKIP_START = 1
SKIP_SPACING = 3
SKIP_HELD = 2
LAUNCH_TOLERANCE = 60e-12
# The skip-first runs judge which cycles are dropped and margins of over 100 ps, so they take a
# 4 ps step limit, which halves their CPU time against the timing runs' 2 ps. A run that stops on
# a time step too small (seen at ff_m40c, N = 8) is run once more at the 2 ps limit.
SKIP_MAX_STEP = "4p"
LEAD = 20e-12
OPEN_SETTLE = 100e-12
# At a 2 ps step limit the n15 run's gate and flip-flop delays moved by under 0.2 ps against
# 1 ps (tt_25c), at 0.6 of the CPU time.
MAX_STEP = "2p"


def clearance(select_edges, feedback_edges):
    """Worst distance of any select edge from its nearest feedback edge."""
    select = np.asarray(select_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if select.size == 0 or feedback.size == 0:
        raise spice.SimulationError("no select or feedback edges to compare")
    return float(np.min(np.abs(feedback[None, :] - select[:, None]).min(axis=1)))


def timing(vectors, period, vdd, divisor):
    """SEL clearance, gate delay and width, DIV delay and count, and the supply power."""
    needed = ["time", "i(vdut)"] + [f"v({net})" for net in NETS]
    waveforms.require(vectors, needed, "sel_timing.sp")
    time = vectors["time"]
    level = vdd / 2
    start = SETTLE_CYCLES * period

    def edges(name, edge="rise"):
        found = waveforms.crossings(time, vectors[f"v({name})"], level, edge)
        return found[found > start]

    def pair_edges(signal):
        found = np.concatenate([waveforms.crossings(time, signal, 0.0, edge)
                                for edge in ("rise", "fall")])
        return found[found > start]

    # Compare every select edge with every feedback edge
    feedback = np.sort(np.concatenate([edges(net, edge) for net in ("n3", "p3")
                                       for edge in ("rise", "fall")]))
    select = np.concatenate([edges(net, edge) for net in ("sel", "selb")
                             for edge in ("rise", "fall")])

    # Repeat on the pair crossings that the multiplexer switches on
    select_pair = pair_edges(vectors["v(sel)"] - vectors["v(selb)"])
    feedback_pair = pair_edges(vectors["v(n3)"] - vectors["v(p3)"])

    # Time each SEL and SELB edge from the N1/P1 edge that opens or closes it
    gate = np.concatenate([waveforms.delays_after(edges("sel", "rise"), edges("p1", "fall")),
                           waveforms.delays_after(edges("sel", "fall"), edges("p1", "rise")),
                           waveforms.delays_after(edges("selb", "rise"), edges("n1", "fall")),
                           waveforms.delays_after(edges("selb", "fall"), edges("n1", "rise"))])

    # Time SEL, DIV and the supply
    divide, n3_rising, modulus = edges("div"), edges("n3"), edges("mout")
    if len(divide) < 2 or len(modulus) < 2:
        raise spice.SimulationError("too few DIV or MOUT edges")
    widths = waveforms.pulse_widths(edges("sel", "rise"), edges("sel", "fall"))
    # The DIV path runs from the replaced ring edge (N3 rising through VDD/2) to DIV rising
    # through VDD/2; the reference path bench times REFP to REFD alike.
    delays = waveforms.delays_after(divide, n3_rising)
    counts = waveforms.cycle_counts(divide, n3_rising)
    power = waveforms.power_mw(time, vectors["i(vdut)"], vdd, modulus[-2], modulus[-1])
    return {"clear": clearance(select, feedback) * 1e12,
            "clear_pair": clearance(select_pair, feedback_pair) * 1e12,
            "gate": float(np.max(gate)) * 1e12,
            "target": (period / 4 - 10e-12) * 1e12,
            "width": float(np.mean(widths)) * 1e12,
            "half_period": period / 2 * 1e12,
            "tff": float(np.max(delays)) * 1e12,
            "div_path": float(np.mean(delays)) * 1e12,
            "count_ok": bool(np.all(counts == divisor)),
            "counts": counts.tolist(),
            "div_edges": divide.tolist(),
            "power": power / 1e3}


def run(folder, corner_name, label, frequency, code, skip=False):
    """Run the select deck; return its timing in picoseconds and its supply power.

    With skip, SKIP rises after SKIP_AFTER REF cycles and the run goes on long enough to count
    SKIP_COUNTED REF cycles after it.
    """
    divisor = 8 + code
    period = 1 / frequency
    cycles, extra = 2 * divisor + 8, {}
    if skip:
        cycles = (SKIP_AFTER + SKIP_RETIME + SKIP_COUNTED + 1) * divisor + 8
        extra["skip_at"] = f"{(SKIP_AFTER * divisor + 8.4) * period:g}"
    text, raw = spice.bench("sel_timing.sp", folder, label, freq=frequency, cycles=cycles,
                            maxstep=MAX_STEP, **extra,
                            **code_bits(code))
    vdd = spice.corner(corner_name)["vdd"]
    try:
        waveforms.require(spice.measures(text), ["supply"], label)
        vectors = spice.read_raw(raw)
        result = timing(vectors, period, vdd, divisor)
        if skip:
            result["skip"] = skip_result(vectors, period, vdd)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{label}: {error}") from error
    if "skip" in result:
        skip = result["skip"]
        progress(f"  {label}: {skip['pulses']} SEL pulses in {skip['cycles']} REF cycles after "
                 f"SKIP, alternating {skip['alternates']}, every cycle before it "
                 f"{skip['before_every_cycle']}, narrowest SEL {skip['min_width']:.2f} T")
    progress(f"  {label}: clearance {result['clear']:.1f} ps against {result['target']:.1f} ps "
             f"(pair {result['clear_pair']:.1f} ps, gate {result['gate']:.1f} ps), "
             f"SEL width {result['width']:.1f} ps, DIV counts {result['counts']}, "
             f"tff {result['tff']:.1f} ps")
    return result


def summary(results):
    """Block figures from the runs n8, n15 and n8_slow."""
    waveforms.require(results, [label for label, _, _ in RUNS], "selgen")
    fast = results["n15"]
    return {"sel_clear_n8_ps": results["n8"]["clear"],
            "sel_clear_n15_ps": fast["clear"],
            "sel_clear_slow_ps": results["n8_slow"]["clear"],
            "sel_target_ps": fast["target"],
            "sel_clear_pair_ps": min(entry["clear_pair"] for entry in results.values()),
            "sel_gate_ps": max(entry["gate"] for entry in results.values()),
            "sel_margin_ps": min(entry["clear"] - entry["target"] for entry in results.values()),
            "sel_width_ps": fast["width"],
            "sel_width_error_ps": max(abs(entry["width"] - entry["half_period"])
                                      for entry in results.values()),
            "div_tff_ps": max(entry["tff"] for entry in results.values()),
            "div_path_ps": fast["div_path"],
            "sel_div_count_ok": float(all(entry["count_ok"] for entry in results.values())),
            "div_power_mw": fast["power"] * 1e3}


def skip_pattern(div_edges, sel_rises, period, switch, counted=SKIP_COUNTED, retime=SKIP_RETIME):
    """SEL pulses in a fixed number of REF cycles after SKIP rises, and whether they alternate.

    A REF cycle counts as injected when a SEL rising edge falls in the ring period before its DIV
    edge. The count starts retime REF cycles after the first DIV edge that follows the switch.
    """
    divide = waveforms._edges("div_edges", div_edges, 2)
    rises = waveforms._series("sel_rises", sel_rises, 0)
    later = np.flatnonzero(divide > waveforms._number("switch", switch))
    if later.size < retime + counted:
        raise spice.SimulationError(f"{later.size} DIV edges after SKIP rises, "
                                    f"{retime + counted} are needed")
    before = divide[:later[0]]
    judged = divide[later[0] + retime:later[0] + retime + counted]

    def injected(edges):
        return np.array([np.any((rises > edge - period) & (rises <= edge)) for edge in edges])

    pattern = injected(judged)
    alternates = bool(np.all(pattern[1:] != pattern[:-1]))
    return {"pulses": int(pattern.sum()), "cycles": int(judged.size),
            "before_every_cycle": bool(before.size > 0 and injected(before).all()),
            "alternates": alternates,
            "ok": alternates and int(pattern.sum()) * 2 == judged.size}


def skip_result(vectors, period, vdd):
    """SKIP figures of a run whose SKIP rises mid-run: the pattern and the narrowest SEL pulse."""
    waveforms.require(vectors, ["time", "v(sel)", "v(div)", "v(skip)"], "the skip run")
    time = vectors["time"]
    rises = waveforms.crossings(time, vectors["v(sel)"], vdd / 2, "rise")
    falls = waveforms.crossings(time, vectors["v(sel)"], vdd / 2, "fall")
    rises = rises[rises > SETTLE_CYCLES * period]
    divide = waveforms.crossings(time, vectors["v(div)"], vdd / 2, "rise")
    divide = divide[divide > (SETTLE_CYCLES + 1) * period]
    switched = waveforms.crossings(time, vectors["v(skip)"], vdd / 2, "rise")[-1]
    result = skip_pattern(divide, rises, period, switched)
    result["min_width"] = float(np.min(waveforms.pulse_widths(rises, falls))) / period
    result["ok"] = (result["ok"] and result["before_every_cycle"]
                    and result["min_width"] >= FULL_WIDTH)
    return result


def skip_schedule(div_edges, divisor, period, launches, edge=20e-12):
    """Times at which the SKIP source starts to fall and rise (its inverter raises SKIP), one pair
    per launch, from the DIV edges of the same deck without SKIP."""
    divide = waveforms._edges("div_edges", div_edges, 1)
    reference = divisor * period
    schedule = []
    for index, launch in enumerate(launches):
        start = divide[0] + (SKIP_START + index * SKIP_SPACING) * reference + launch - edge / 2
        schedule.append((start, start + SKIP_HELD * reference))
    return schedule


def first_skips(div_edges, sel_rises, skip_rises, skip_falls, period):
    """Which armed cycles are dropped around each SKIP pulse.

    A REF cycle counts as injected when a SEL rising edge falls in the ring period before its DIV
    edge. For every pulse the cycle before SKIP rises must be injected, the cycles while it is
    high must alternate starting with a skipped one, and the first cycle after it falls must be
    injected.
    """
    divide = waveforms._edges("div_edges", div_edges, 2)
    rises = waveforms._series("sel_rises", sel_rises, 0)
    on = waveforms._edges("skip_rises", skip_rises, 1)
    off = waveforms._edges("skip_falls", skip_falls, 1)
    if on.size != off.size or np.any(off <= on) or np.any(on[1:] <= off[:-1]):
        raise spice.SimulationError(f"{on.size} SKIP rises and {off.size} falls do not pair up")

    def injected(edge):
        return bool(np.any((rises > edge - period) & (rises <= edge)))

    first, ok = [], []
    for rise, fall in zip(on, off):
        before = divide[divide <= rise]
        during = divide[(divide > rise) & (divide <= fall)]
        after = divide[divide > fall]
        if before.size == 0 or during.size == 0 or after.size == 0:
            raise spice.SimulationError(f"no DIV edge before, during or after the SKIP pulse at "
                                        f"{rise * 1e9:.3f} ns")
        pattern = [injected(edge) for edge in during]
        first.append(not pattern[0])
        ok.append(injected(before[-1]) and injected(after[0])
                  and pattern == [index % 2 == 1 for index in range(len(during))])
    return {"pulses": len(first), "first_skipped": [bool(value) for value in first],
            "ok": bool(all(ok))}


def next_margins(events, clock_edges):
    """Time from each event to the first clock edge after it."""
    events = waveforms._series("events", events)
    clock = waveforms._edges("clock_edges", clock_edges, 1)
    index = np.searchsorted(clock, events, "right")
    if np.any(index >= clock.size):
        raise spice.SimulationError("an event has no clock edge after it")
    return clock[index] - events


def skip_first_run(folder, corner_name, label, timed, launches, frequency, code):
    """SKIP launched after DIV at each of the launches; which armed cycle it drops first."""
    divisor = 8 + code
    period = 1 / frequency
    schedule = skip_schedule(timed["div_edges"], divisor, period, launches)
    end = schedule[-1][1] + (1 + 1 / 4) * divisor * period
    times = {"skip_at": schedule[0][0], "skip_off": schedule[0][1],
             "skip_on2": schedule[1][0], "skip_off2": schedule[1][1]}
    settings = dict(freq=frequency, cycles=int(np.ceil(end / period)),
                    lines=[".save v(xselgen.arm) v(xselgen.skipheld)"],
                    **{name: f"{value:g}" for name, value in times.items()}, **code_bits(code))
    try:
        text, raw = spice.bench("sel_timing.sp", folder, label, maxstep=SKIP_MAX_STEP, **settings)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        progress(f"  {label}: time step too small at {SKIP_MAX_STEP}, rerun once at {MAX_STEP}")
        text, raw = spice.bench("sel_timing.sp", folder, label, maxstep=MAX_STEP, **settings)
    vdd = spice.corner(corner_name)["vdd"]
    try:
        vectors = waveforms.require(spice.read_raw(raw), ["time", "v(sel)", "v(div)", "v(skip)"], label)
        time = vectors["time"]
        level = vdd / 2

        def edges(name, edge):
            found = waveforms.crossings(time, vectors[f"v({name})"], level, edge)
            return found[found > SETTLE_CYCLES * period]

        divide = edges("div", "rise")
        skip_rises, skip_falls = edges("skip", "rise"), edges("skip", "fall")
        result = first_skips(divide, edges("sel", "rise"), skip_rises, skip_falls, period)

        # Time each SKIP edge from its DIV edge and to the arm edge that samples it
        skip_edges = np.sort(np.concatenate([skip_rises, skip_falls]))
        launched = waveforms.delays_after(skip_edges, divide)
        targets = np.repeat(launches, 2)
        if launched.size != targets.size or np.any(np.abs(launched - targets) > LAUNCH_TOLERANCE):
            raise spice.SimulationError(f"SKIP launched {np.round(launched * 1e12, 1).tolist()} ps "
                                        f"after DIV, not within {LAUNCH_TOLERANCE * 1e12:.0f} ps of "
                                        f"{np.round(targets * 1e12).tolist()}")
        waveforms.require(vectors, ["v(xselgen.arm)", "v(xselgen.skipheld)"], label)
        arm_rises, arm_falls = edges("xselgen.arm", "rise"), edges("xselgen.arm", "fall")
        held = np.sort(np.concatenate([edges("xselgen.skipheld", "rise"),
                                       edges("xselgen.skipheld", "fall")]))
        if held.size != skip_edges.size:
            raise spice.SimulationError(f"the retimed SKIP changes {held.size} times for "
                                        f"{skip_edges.size} SKIP edges")
        result["launch_min"] = float(launched.min())
        result["launch_max"] = float(launched.max())
        result["arm_margin"] = float(next_margins(skip_edges, arm_rises).min())
        result["release_margin"] = float(next_margins(held, arm_falls).min())
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{label}: {error}") from error
    progress(f"  {label}: SKIP launched {result['launch_min'] * 1e12:.0f} to "
             f"{result['launch_max'] * 1e12:.0f} ps after DIV, first armed cycle skipped "
             f"{result['first_skipped']}, pattern {result['ok']}, arm edge "
             f"{result['arm_margin'] * 1e12:.0f} ps after SKIP, retimed SKIP "
             f"{result['release_margin'] * 1e12:.0f} ps before ARM falls")
    return result


def skip_first_figures(results):
    """The skip-first figures over every run: 1 only where each pulse drops its first cycle."""
    waveforms.require(results, list(SKIP_FIRST_RUNS), "the skip-first runs")
    entries = [results[label] for label in SKIP_FIRST_RUNS]
    return {"skip_first_ok": float(all(entry["ok"] and all(entry["first_skipped"]) for entry in entries)),
            "skip_launch_min_ps": min(entry["launch_min"] for entry in entries) * 1e12,
            "skip_launch_max_ps": max(entry["launch_max"] for entry in entries) * 1e12,
            "skip_arm_margin_ps": min(entry["arm_margin"] for entry in entries) * 1e12,
            "skip_release_margin_ps": min(entry["release_margin"] for entry in entries) * 1e12}


def force_open(time, force, sel, selb, vdd):
    """Delay from FORCE rising to SEL open (SEL high and SELB low), and whether it stays open."""
    waveforms._time("time", time)
    level = vdd / 2
    asserted = waveforms.crossings(time, force, level, "rise")[-1]
    if np.interp(asserted - LEAD, time, sel) > 0.2 * vdd:
        raise spice.SimulationError("SEL is already open when FORCE rises")
    opened = waveforms.following([asserted], waveforms.crossings(time, sel, level, "rise"), 1e-9)[0]
    if not np.isfinite(opened):
        raise spice.SimulationError("FORCE does not open SEL")

    # Judge both levels from 100 ps after SEL opens
    later = time > opened + OPEN_SETTLE
    held = bool(np.asarray(sel)[later].min() > 0.9 * vdd and np.asarray(selb)[later].max() < 0.1 * vdd)
    return {"delay": float(opened - asserted), "held": held}


def force_stopped(folder, corner_name):
    """FORCE against a stopped ring whose phases hold the latched levels."""
    period = 1 / FAST
    text, raw = spice.bench("sel_timing.sp", folder, "force_stopped", freq=FAST,
                            cycles=STOPPED_CYCLES, stopped=1, injen=0, maxstep=MAX_STEP,
                            force_at=f"{FORCE_AT:g}", **code_bits(FORCE_CODE))
    try:
        vectors = waveforms.require(spice.read_raw(raw),
                                    ["time", "v(force)", "v(sel)", "v(selb)"], "force_stopped")
        result = force_open(vectors["time"], vectors["v(force)"], vectors["v(sel)"],
                            vectors["v(selb)"], spice.corner(corner_name)["vdd"])
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"force_stopped: {error}") from error
    progress(f"  force_stopped: SEL open {result['delay'] * 1e12:.1f} ps after FORCE, "
             f"held {result['held']} (period {period * 1e12:.0f} ps)")
    return result


def release_timing(time, force, sel, p1, vdd, hold_from):
    """Where SEL closes after FORCE falls: delay from the release and from the P1 edge before it.

    SEL must stay open from hold_from to the release and close exactly once after it.
    """
    level = vdd / 2
    released = waveforms.crossings(time, force, level, "fall")[-1]
    sel = np.asarray(sel, dtype=float)
    held = (time > hold_from) & (time < released)
    if not np.any(held) or sel[held].min() < 0.8 * vdd:
        raise spice.SimulationError("SEL does not stay open while FORCE is held")
    falls = waveforms.crossings(time, sel, level, "fall")
    falls = falls[falls > hold_from]
    if falls.size != 1 or np.any(waveforms.crossings(time, sel, level, "rise") > falls[0]):
        raise spice.SimulationError(f"SEL closes {falls.size} times after the release")
    p1_rises = waveforms.crossings(time, p1, level, "rise")
    return {"delay": float(falls[0] - released),
            "gate": float(waveforms.delays_after(falls, p1_rises)[0])}


def release_run(folder, corner_name, label, release_cycles):
    """FORCE held on a running ring with INJ_EN low, then released at a fraction of a cycle."""
    period = 1 / FAST
    release = release_cycles * period
    text, raw = spice.bench("sel_timing.sp", folder, label, freq=FAST, cycles=RELEASE_CYCLES,
                            injen=0, force_at="1p", release_at=f"{release:g}", maxstep=MAX_STEP,
                            **code_bits(FORCE_CODE))
    try:
        vectors = waveforms.require(spice.read_raw(raw),
                                    ["time", "v(force)", "v(sel)", "v(p1)"], label)
        result = release_timing(vectors["time"], vectors["v(force)"], vectors["v(sel)"],
                                vectors["v(p1)"], spice.corner(corner_name)["vdd"],
                                SETTLE_CYCLES * period)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{label}: {error}") from error
    progress(f"  {label}: SEL closes {result['delay'] * 1e12:.1f} ps after the release, "
             f"{result['gate'] * 1e12:.1f} ps after P1 rises")
    return result


def enable_windows(injen_rise, injen_fall, sel_rises, sel_falls, div_edges, period):
    """SEL pulses while INJ_EN is high, when INJ_EN rises and falls on DIV edges.

    Every DIV edge after INJ_EN rises and before it falls must be the end of a window holding
    exactly one SEL rise (within the ring period before it), and no other SEL pulse may occur.
    Widths are in ring periods.
    """
    rise = waveforms._number("injen_rise", injen_rise)
    fall = waveforms._number("injen_fall", injen_fall)
    if not fall > rise:
        raise spice.SimulationError("INJ_EN does not fall after it rises")
    divide = waveforms._edges("div_edges", div_edges, 2)
    rises = waveforms._series("sel_rises", sel_rises, 0)
    falls = waveforms._series("sel_falls", sel_falls, 0)
    expected = divide[(divide > rise) & (divide < fall)]
    if expected.size == 0:
        raise spice.SimulationError("no DIV edge while INJ_EN is high")
    hits = [int(np.count_nonzero((rises > edge - period) & (rises <= edge))) for edge in expected]
    widths = waveforms.pulse_widths(rises, falls) / period if rises.size else np.array([])
    if widths.size != rises.size:
        raise spice.SimulationError(f"{rises.size} SEL rises but {widths.size} closed pulses")
    first_rise = rises[rises > rise]
    return {"pulses": int(rises.size), "windows": int(expected.size),
            "ok": bool(rises.size == expected.size and all(count == 1 for count in hits)),
            "min_width": float(widths.min()) if widths.size else 0.0,
            "first_width": float(widths[rises > rise][0]) if first_rise.size else 0.0}


def clear_timing(injen_rise, injen_fall, clear_rises, clear_falls, end):
    """How long the idle clear takes to release after INJ_EN rises and to set after it falls.

    Where the clear has not set by the end of the record, the delay is the time to the end, a
    lower bound, and set is False.
    """
    rises = waveforms._series("clear_rises", clear_rises, 0)
    falls = waveforms._series("clear_falls", clear_falls, 0)
    released = falls[(falls > injen_rise) & (falls < injen_fall)]
    if released.size != 1:
        raise spice.SimulationError(f"the idle clear releases {released.size} times while INJ_EN is high")
    if np.any((rises > injen_rise) & (rises < injen_fall)):
        raise spice.SimulationError("the idle clear sets while INJ_EN is high")
    if not end > injen_fall:
        raise spice.SimulationError("the record ends before INJ_EN falls")
    later = rises[rises > injen_fall]
    return {"clear_release": float(released[0] - injen_rise),
            "clear_delay": float((later[0] if later.size else end) - injen_fall),
            "clear_set": bool(later.size)}


def enable_run(folder, corner_name):
    """INJ_EN from a flip-flop on DIV, raised inside a window and dropped inside another."""
    period = 1 / FAST
    divisor = 8 + ENABLE_CODE
    request = ENABLE_AFTER * divisor * period
    until = request + ENABLE_CYCLES * divisor * period
    cycles = int(np.ceil(until / period)) + 2 * divisor
    text, raw = spice.bench("sel_timing.sp", folder, "enable", freq=FAST, cycles=cycles, injen=0,
                            request_at=f"{request:g}", request_until=f"{until:g}", maxstep=MAX_STEP,
                            **code_bits(ENABLE_CODE))
    vdd = spice.corner(corner_name)["vdd"]
    try:
        vectors = waveforms.require(spice.read_raw(raw), ["time", "v(injen)", "v(sel)", "v(selb)",
                                                          "v(div)", "v(n3)", "v(p3)"], "enable")
        time = vectors["time"]
        level = vdd / 2
        start = SETTLE_CYCLES * period

        def edges(name, edge):
            found = waveforms.crossings(time, vectors[f"v({name})"], level, edge)
            return found[found > start]

        injen_rise, injen_fall = edges("injen", "rise"), edges("injen", "fall")
        if injen_rise.size != 1 or injen_fall.size != 1:
            raise spice.SimulationError(f"INJ_EN rises {injen_rise.size} and falls {injen_fall.size} times")
        result = enable_windows(injen_rise[0], injen_fall[0], edges("sel", "rise"), edges("sel", "fall"),
                                edges("div", "rise"), period)
        feedback = np.sort(np.concatenate([edges(net, edge) for net in ("n3", "p3")
                                           for edge in ("rise", "fall")]))
        select = np.concatenate([edges(net, edge) for net in ("sel", "selb") for edge in ("rise", "fall")])
        result["clear"] = clearance(select, feedback) * 1e12
        n3_rises = edges("n3", "rise")
        result["injen_after_edge"] = float(injen_rise[0] - n3_rises[n3_rises < injen_rise[0]][-1]) * 1e12
        result.update(clear_timing(injen_rise[0], injen_fall[0], edges("xselgen.clear", "rise"),
                                   edges("xselgen.clear", "fall"), float(time[-1])))
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"enable: {error}") from error
    result["target"] = (period / 4 - 10e-12) * 1e12
    progress(f"  enable: INJ_EN rises {result['injen_after_edge']:.1f} ps after its N3 edge, "
             f"{result['pulses']} SEL pulses in {result['windows']} windows, first "
             f"{result['first_width']:.2f} T wide, clearance {result['clear']:.1f} ps against "
             f"{result['target']:.1f} ps; idle clear released {result['clear_release'] * 1e12:.0f} ps "
             f"after INJ_EN rises, " + (f"set {result['clear_delay'] * 1e12:.0f} ps after it falls"
                                         if result["clear_set"] else
                                         f"not set {result['clear_delay'] * 1e12:.0f} ps after it falls"))
    return result


def control_figures(skip, stopped, releases, gate_ps, enable):
    """SKIP, FORCE and INJ_EN figures; a release counts as retimed when SEL closes one gate after P1.

    The first window after INJ_EN counts as full when the pulses match the windows, the first is
    at least FULL_WIDTH of a period wide and its edges clear the FB edges by the target; the idle
    clear must also release within CLEAR_RELEASE_MAX and stay released for CLEAR_DELAY_MIN after
    INJ_EN falls.
    """
    retimed = all(entry["gate"] * 1e12 <= gate_ps + 5 and entry["delay"] > 0
                  for entry in releases)
    full_window = (enable["ok"] and enable["first_width"] >= FULL_WIDTH
                   and enable["clear"] >= enable["target"]
                   and enable["clear_release"] <= CLEAR_RELEASE_MAX
                   and enable["clear_delay"] >= CLEAR_DELAY_MIN)
    return {"enable_pulses": float(enable["pulses"]),
            "enable_windows": float(enable["windows"]),
            "enable_first_width_t": enable["first_width"],
            "enable_clear_ps": enable["clear"],
            "enable_margin_ps": enable["clear"] - enable["target"],
            "enable_injen_after_edge_ps": enable["injen_after_edge"],
            "enable_clear_release_ps": enable["clear_release"] * 1e12,
            "enable_clear_delay_ps": enable["clear_delay"] * 1e12,
            "enable_clear_set": float(enable["clear_set"]),
            "enable_ok": float(full_window),
            "skip_pulses": float(skip["pulses"]),
            "skip_ref_cycles": float(skip["cycles"]),
            "skip_ok": float(skip["ok"]),
            "force_open_ps": stopped["delay"] * 1e12,
            "force_open_ok": float(stopped["held"]),
            "release_delay_max_ps": max(entry["delay"] for entry in releases) * 1e12,
            "release_gate_ps": max(entry["gate"] for entry in releases) * 1e12,
            "release_retimed": float(retimed)}


def measure(corner_name):
    """SEL and DIV timing from the three timing runs, as the model reads them."""
    folder = spice.prepare(spice.workdir("selgen-timing", corner_name), corner_name)
    progress(f"selgen at {corner_name}: {', '.join(label for label, _, _ in RUNS)} in {folder}")
    results = {label: run(folder, corner_name, label, frequency, code) for label, frequency, code in RUNS}
    return {name: float(value) for name, value in summary(results).items()}


def full(corner_name, workers=1):
    """The timing runs with SKIP in the N = 8 run, FORCE on a stopped ring, two releases and INJ_EN,
    then SKIP launched 0 and 800 ps after DIV at N = 8 and 15."""
    folder = spice.prepare(spice.workdir("selgen-full", corner_name), corner_name)
    progress(f"selgen at {corner_name}: {', '.join(label for label, _, _ in RUNS)}, skip, "
             f"force_stopped, {', '.join(label for label, _ in RELEASES)}, enable in {folder}")
    with ThreadPoolExecutor(workers) as pool:
        timed = pool.map(lambda entry: run(folder, corner_name, *entry, skip=entry[0] == SKIP_RUN), RUNS)
        stopped = pool.submit(force_stopped, folder, corner_name)
        releases = pool.map(lambda entry: release_run(folder, corner_name, *entry), RELEASES)
        enable = pool.submit(enable_run, folder, corner_name)
        results = dict(zip([label for label, _, _ in RUNS], timed))
        figures = summary(results)
        figures.update(control_figures(results[SKIP_RUN]["skip"], stopped.result(),
                                       list(releases), figures["sel_gate_ps"], enable.result()))

    # Launch SKIP on the DIV edges of the timing runs at the same N and frequency
    settings = {label: (frequency, code) for label, frequency, code in RUNS}
    skipped = {label: skip_first_run(folder, corner_name, label, results[source], launches,
                                     *settings[source])
               for label, (source, launches) in SKIP_FIRST_RUNS.items()}
    figures.update(skip_first_figures(skipped))
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    action, corner_name = spice.command_line(sys.argv[1:], measure, full)
    for key, value in action(corner_name).items():
        print(f"{key} = {value:.6g}")
