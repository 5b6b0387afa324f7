"""Loop lock bench"""

import contextlib
import functools
import re
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import behavioural  # noqa: E402
import fitting  # noqa: E402
import ipd  # noqa: E402
import lockcheck  # noqa: E402
import loop  # noqa: E402
import measure as waveforms  # noqa: E402
import ring  # noqa: E402
import session  # noqa: E402
import settling  # noqa: E402
import spice  # noqa: E402

# A 2 ps step limit halves the steps of the 1 ps run and holds every cycle's DIV - REFD within
# 0.21 ps of it at tt_25c. At 3 ps the settled error keeps drifting.
STEP = "2p"
NDIV = 15

# ten REF cycles from the first injection: one to start, two counted, the step, six of response
COUNTED = (1, 2)
STEP_CYCLE = 3
RESPONSE = 6
CYCLES = STEP_CYCLE + RESPONSE + 1

# The ring and its bias are up about 1.1 ns after power-up, so the first pause looks for a DIV
# edge from 1.5 ns on.
FIRST_PAUSE = 1.5e-9
LOOK_STEP = 0.5e-9
# INJ_EN is raised at least this long before the first injection, so selgen's retiming arms that
# cycle.
ARM_LEAD = 1.0e-9
# The early REFD edge follows its DIV edge, so the PFD, whose DN is held by the DIV edges of the
# free run, ends the pair idle.
START_LAG = 10e-12
# The pump's mirror chain comes up about 3 to 4 ns after power-up with the preset held (up_ref in
# a pump and bias deck), so the pump is not started before 4 ns.
PUMP_EARLIEST = 4.0e-9
# Start the pump right after the early pair rather than later in the cycle. Its mirror gates are
# switched on at the start and the dump node sags by about 60 mV for 3 ns, so a pulse 1.6 ns
# after the start moved VCTRL by about 0.4 mV, and a pulse 3 ns after it by about 0.1 mV.
PUMP_AFTER = 0.1e-9
# The early REF pulse is short, so it has fallen by the pump's start and REF can be placed again
# without a step in the source.
EARLY_WIDTH = 0.3e-9
# Time the ring again this long after the pump's start. The start moves VCTRL by up to 0.4 mV
# (ff_m40c), which slowed the ring by 0.4 ps a period and put the first injection 4 ps off the
# settled error when it was planned from the ring before the start. The falling REFP edge of the
# early pulse moves the ring's edges by up to 4 ps, so only the ring edges after it are timed.
RETIME = 1.5e-9
TIMED = 4
SOURCE_LEAD = 20e-12
SOURCE_MID = settling.SOURCE_MID
PAIR_WINDOW = 200e-12
# The run ends this long after the last REFD edge, which leaves room for its DIV edge.
TAIL = PAIR_WINDOW + 50e-12
# The stepped run and its twin go one REF cycle past the last one judged, so the REFP edge that
# closes it and the CLKOUT edges after that are in the record for the N count.
CLOSING = 1
# The stepped run and its twin are one transient up to the step, so their cycles before it agree
# to well within this.
TWIN_MATCH = 0.05e-12

# The probes find the core's own lock point from the cycle after the first injection. They are
# placed as DIV - REFD offsets at the fitted K_f above the settling run's preset, because the
# core has run 7.5 to 8.8 ps late against the settling run at every corner.
PROBE_CYCLES = 2
PROBE_OFFSETS = (0.0, 10e-12)

CONTROLS = "inject low low low low low low run_preset run_start high"
SOURCES = [
    "* injection enable, then the preset's release and the pump, moved while the run is paused",
    "VINJECT inject_source 0 PULSE(0 {vdd} 1 15p 15p 1 2)",
    "xinject_first 0 stimulus inject_source inject_inverted INVx2_ASAP7_75t_R",
    "xinject 0 stimulus inject_inverted inject INVx2_ASAP7_75t_R",
    "VRUN run_source 0 PULSE(0 {vdd} 1 15p 15p 1 2)",
    "xrun_preset 0 stimulus run_source run_preset INVx2_ASAP7_75t_R",
    "xrun_start 0 stimulus run_preset run_start INVx2_ASAP7_75t_R",
    ".save v(xcore.up) v(xcore.dn) v(inject) v(run_start) v(xcore.xlpf.zero)",
]


def ref_pulse(vdd, delay, period):
    return [0.0, vdd, delay, 15e-12, 15e-12, 0.5 * period - 15e-12, period]


def edges(vectors, name, level, edge="rise"):
    try:
        return waveforms.crossings(vectors["time"], vectors[name], level, edge)
    except waveforms.MeasureError:
        return np.array([])


# ---- transistor run

def deck(preset, stop):
    text = (spice.ROOT / "benches" / "loop.sp").read_text()
    params = {"vpre": f"{preset:.6f}", "max_step": STEP, "stop_time": f"{stop:g}"}
    lines = [f".param {key}={value}" for key, value in params.items()]
    text, found = re.subn(r"(?im)^\.end\s*$", "\n".join(lines + [".end"]), text, count=1)
    if not found:
        raise spice.SimulationError("loop.sp has no .end line")
    return text


def free_run(run, corner, period):
    """Pause after power-up until the ring runs and DIV has risen.

    Returns the pause, the DIV rises after the ring's first edge, the N3 rises and the ring period.
    """
    half = 0.5 * corner["vdd"]
    moment = FIRST_PAUSE
    while True:
        run.run_to(moment)
        vectors = run.vectors()
        n3 = edges(vectors, "v(xcore.n3)", half)
        div = edges(vectors, "v(xcore.div)", half)

        # Drop DIV rises before the ring's first edge
        # At ff_m40c DIV crosses mid-supply at power-up, a picosecond in, before any ring edge.
        if n3.size:
            div = div[div > n3[0]]
        if div.size and n3.size >= 6:
            break
        if moment > FIRST_PAUSE + period + LOOK_STEP:
            raise spice.SimulationError(f"no DIV edge from the core by {moment * 1e9:.2f} ns")
        moment += LOOK_STEP
    ring_period = float(np.median(np.diff(n3[-5:])))
    return float(vectors["time"][-1]), div, n3, ring_period


def early_edge(now, div, ring_period, path_refd, earliest=PUMP_EARLIEST):
    """The predicted DIV edge that the early REF edge follows, and that edge's REF source time.

    The early REFD lands START_LAG after the edge. The edge is the first one whose REF source
    comes after the pause and after which the pump does not start before earliest.
    """
    if len(div) == 0:
        raise spice.SimulationError("no DIV edge to plan the start from")
    step = NDIV * ring_period
    if not step > 0:
        raise spice.SimulationError(f"the ring period is {ring_period * 1e12:.2f} ps")
    candidates = div[-1] + step * np.arange(1, 8)
    sources = candidates + START_LAG - path_refd - SOURCE_MID
    usable = (sources > now + SOURCE_LEAD) & (candidates + START_LAG + PUMP_AFTER >= earliest)
    if not np.any(usable):
        raise spice.SimulationError(f"no DIV edge within seven cycles of {now * 1e9:.3f} ns "
                                    "leaves room for the early REF edge")
    index = int(np.argmax(usable))
    return float(candidates[index]), float(sources[index])


def ring_period_after(n3, since, intervals=TIMED):
    """Mean of the ring's last periods, all after since.

    An even number of periods, because the ring's periods alternate by about 1 ps.
    """
    n3 = np.asarray(n3, dtype=float)
    later = n3[n3 > since]
    if later.size < intervals + 1:
        raise spice.SimulationError(f"{later.size} N3 edges after {since * 1e9:.4f} ns, "
                                    f"{intervals + 1} are needed to time the ring")
    return float((later[-1] - later[-1 - intervals]) / intervals)


def next_edge(n3, div_edge, now, ring_period):
    """Predicted time of the DIV edge after div_edge.

    DIV follows every Nth N3 rise by the flip-flop delay. The ring's phase is taken from its last
    N3 rise, because the early REF edge moves the ring's edges by a few picoseconds even with
    injection off.
    """
    n3 = np.asarray(n3, dtype=float)
    before = n3[n3 < div_edge]
    if before.size == 0:
        raise spice.SimulationError("no N3 edge before the early DIV edge")
    flop = div_edge - before[-1]
    if not 0 < flop < ring_period:
        raise spice.SimulationError(f"the early DIV edge is {flop * 1e12:.1f} ps after its N3 edge")
    since = n3[(n3 > before[-1]) & (n3 <= now)]
    left = NDIV - since.size
    if left < 1:
        raise spice.SimulationError(f"{since.size} N3 edges since the early DIV edge, the next one is due")
    latest = since[-1] if since.size else before[-1]
    return float(latest + left * ring_period + flop)


def drive(corner, folder, text, name, path_refd, target, stepped, log=print, cycles=CYCLES):
    """One transient of the whole core from power-up, started in lock, with or without the REF step.

    The stepped run and its twin make the same pauses and the same plan from the same waveforms,
    so they are one run up to the step. A probe stops after its first cycles, before the step.
    """
    vdd = corner["vdd"]
    half = 0.5 * vdd
    period = 1 / corner["params"]["fref_hz"]
    step_size = float(corner["params"]["phase_step_s"]) if stepped else 0.0
    say = log if stepped else (lambda text: None)
    with session.Session(text, folder, name, minutes=40) as run:
        # Free-run to a DIV edge, then place the early REF pulse after a later one
        now, div, n3, ring_period = free_run(run, corner, period)
        due, early = early_edge(now, div, ring_period, path_refd)
        run.alter("@vref[pulse]", [0.0, vdd, early, 15e-12, 15e-12, EARLY_WIDTH, 2.0])
        say(f"transistor: free run to {now * 1e9:.3f} ns, ring period {ring_period * 1e12:.2f} ps; "
            f"early REFD due {START_LAG * 1e12:.0f} ps after the DIV edge at {due * 1e9:.4f} ns")

        # Check that the early pair has left the PFD idle
        refd_due = early + SOURCE_MID + path_refd
        run.run_to(max(refd_due + PUMP_AFTER, early + EARLY_WIDTH + 50e-12))
        vectors = run.vectors()
        now = float(vectors["time"][-1])
        up, dn = vectors["v(xcore.up)"][-1], vectors["v(xcore.dn)"][-1]
        if max(up, dn) > half:
            raise spice.SimulationError(f"the PFD is not idle after the early pair (UP {up:.2f} V, "
                                        f"DN {dn:.2f} V)")
        div = edges(vectors, "v(xcore.div)", half)
        paired = div[np.abs(div - due) < PAIR_WINDOW]
        if paired.size != 1:
            raise spice.SimulationError(f"{paired.size} DIV edges near the early one due at {due * 1e9:.4f} ns")

        # Start the pump, then time the ring again after the early REFP edge has fallen
        begin = now
        run.alter("@vrun[pulse]", [0.0, vdd, begin + SOURCE_LEAD, 15e-12, 15e-12, 1.0, 2.0])
        run.run_to(begin + RETIME)
        vectors = run.vectors()
        now = float(vectors["time"][-1])
        falls = edges(vectors, "v(xcore.refp)", half, "fall")
        falls = falls[falls > early]
        if falls.size == 0:
            raise spice.SimulationError(f"REFP has not fallen {RETIME * 1e9:.1f} ns after the pump's start")
        n3 = edges(vectors, "v(xcore.n3)", half)
        ring_period = ring_period_after(n3, falls[0])

        # Arm injection and place REF so the first injection meets the settled error
        chosen = next_edge(n3, float(paired[0]), now, ring_period)
        if chosen - now < ARM_LEAD:
            raise spice.SimulationError(f"INJ_EN would rise only {(chosen - now) * 1e12:.0f} ps before "
                                        "the first injection")
        source = chosen - target - path_refd - SOURCE_MID
        run.alter("@vref[pulse]", ref_pulse(vdd, source, period))
        run.alter("@vinject[pulse]", [0.0, vdd, now + SOURCE_LEAD, 15e-12, 15e-12, 1.0, 2.0])
        say(f"transistor: early DIV edge {(paired[0] - due) * 1e12:+.2f} ps from its prediction; pump on at "
            f"{begin * 1e9:.3f} ns, ring period {ring_period * 1e12:.2f} ps after it; INJ_EN on at "
            f"{now * 1e9:.3f} ns, first injection on the DIV edge due at {chosen * 1e9:.4f} ns with DIV "
            f"{target * 1e12:+.2f} ps from REFD")

        # Step the REF phase while REF is low before the step edge
        if cycles > STEP_CYCLE:
            run.run_to(source + (STEP_CYCLE - 0.25) * period)
            if stepped:
                run.alter("@vref[pulse]", ref_pulse(vdd, source + step_size, period))
            stop = source + SOURCE_MID + path_refd + float(corner["params"]["phase_step_s"]) \
                + (cycles - 1 + CLOSING) * period + TAIL
        else:
            stop = source + SOURCE_MID + path_refd + (cycles - 1) * period + TAIL

        # Run the response to just after the last DIV edge
        run.run_to(stop)
        return {"vectors": run.vectors(), "cpu_s": run.cpu_seconds(), "steps": run.steps(),
                "source": source, "begin": begin, "stop": stop}


def cycles_of(found, corner, count=CYCLES):
    """REFP and REFD edges, DIV - REFD and VCTRL of each REF cycle from the first injection on."""
    half = 0.5 * corner["vdd"]
    period = 1 / corner["params"]["fref_hz"]
    vectors, source = found["vectors"], found["source"]
    refp = edges(vectors, "v(xcore.refp)", half)
    refd = edges(vectors, "v(xcore.refd)", half)
    div = edges(vectors, "v(xcore.div)", half)
    refp, refd = refp[refp > source], refd[refd > source]
    if refd.size < count or refp.size < count:
        raise spice.SimulationError(f"{refd.size} REFD edges in a run of {count} REF cycles")
    refp, refd = refp[:count], refd[:count]
    errors = lockcheck.cycle_errors(refd, div, PAIR_WINDOW)
    vctrl = behavioural.vctrl_samples(vectors["time"], vectors["v(xcore.vctrl)"], refd, period)
    return refp, refd, errors, vctrl


def core_folder(corner, name, band, pump, vctrl, zero, state):
    """A run folder with the core at the given codes, VCTRL and pump state."""
    folder = spice.prepare(spice.workdir(name, corner["name"]), corner["name"])
    loop.write_cells(folder)
    loop.write_core(folder, f"{band:05b}", pump, NDIV, CONTROLS,
                    SOURCES + [f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlpf.zero)={zero:.6f}"]
                    + settling.initial_lines(state, "xcore."))
    return folder


def run_limit(corner):
    return PUMP_EARLIEST + (CYCLES + CLOSING + 4) / corner["params"]["fref_hz"]


# ---- the core's own lock point

def probe(corner, band, pump, volt, path_refd, label, log=print):
    """The first two cycles of the transistor run, started from volt.

    The first injection meets DIV on REFD. The mux puts the REF edge in place of the ring's own,
    so the next cycle's DIV - REFD does not depend on where that injection landed, only on the
    ring's speed and the injection path.
    """
    state = settling.rest_state(corner["name"], pump, volt, f"loop-rest-probe-{label}")
    folder = core_folder(corner, f"loop-probe-{label}", band, pump, volt, volt, state)
    found = drive(corner, folder, deck(volt, run_limit(corner)), f"probe-{label}", path_refd, 0.0,
                  False, log, cycles=PROBE_CYCLES)
    _, _, errors, vctrl_at = cycles_of(found, corner, PROBE_CYCLES)
    log(f"probe: started at {volt * 1e3:.3f} mV, DIV - REFD (ps) "
        + " ".join(f"{e * 1e12:.2f}" for e in errors) + ", VCTRL before REFD (mV) "
        + " ".join(f"{v * 1e3:.3f}" for v in vctrl_at) + f", {found['cpu_s']:.0f} s CPU")
    return {"volt": volt, "errors": errors, "vctrl": vctrl_at, "cpu_s": found["cpu_s"]}


def lock_start(probes, target, gain):
    """The starting VCTRL at which the cycle after the first injection meets target.

    Each probe gives the VCTRL before its first REFD edge and DIV - REFD of its first two cycles.
    The second cycle's error is a straight line in that VCTRL, less gain times the first cycle's
    error, which the pump corrects in between. The line is taken at a first error of target, and
    the pump's start moves VCTRL by the same step in every run from its preset, so the step is
    taken off the point where the line meets target.
    """
    if len(probes) != 2:
        raise waveforms.MeasureError(f"{len(probes)} probes, two are needed")
    volts, firsts, errors = [], [], []
    for found in probes:
        vctrl = np.asarray(found["vctrl"], dtype=float)
        error = np.asarray(found["errors"], dtype=float)
        if vctrl.size < 2 or error.size < 2:
            raise waveforms.MeasureError("a probe holds fewer than two cycles")
        values = [float(found["volt"]), vctrl[0], error[0], error[1]]
        if not np.all(np.isfinite(values)):
            raise waveforms.MeasureError("a probe holds a value that is not a number")
        volts.append(values[0])
        firsts.append(values[1])
        errors.append(values[3] + gain * (values[2] - target))
    target = waveforms._number("target", target)
    spread = firsts[1] - firsts[0]
    if abs(spread) < 1e-6:
        raise waveforms.MeasureError(f"the probes ran {spread * 1e3:.4f} mV apart, too close for a slope")
    slope = (errors[1] - errors[0]) / spread
    if not slope < 0:
        raise waveforms.MeasureError(f"DIV - REFD rises with VCTRL ({slope * 1e9:+.3f} ps/mV) in the probes")
    locked = firsts[0] + (target - errors[0]) / slope
    step = float(np.mean(np.array(firsts) - np.array(volts)))
    return {"vctrl_v": locked - step, "locked_v": locked, "start_step_v": step, "slope_s_per_v": slope}


def probe_volts(preset, period, kf_per_v):
    """The probes' VCTRL: the settling run's preset and the settling run's preset moved up."""
    return [preset + offset / (period * kf_per_v) for offset in PROBE_OFFSETS]


def start_probes(corner, band, pump, kf_per_v, planned, log=print):
    """Both probes, once the settling run has timed the REF path and set its preset."""
    period = 1 / corner["params"]["fref_hz"]
    _, path_refd, preset = planned.result()
    volts = probe_volts(preset, period, kf_per_v)
    with ThreadPoolExecutor(len(volts)) as pool:
        jobs = [pool.submit(probe, corner, band, pump, volt, path_refd, f"{k}", log)
                for k, volt in enumerate(volts)]
        return [job.result() for job in jobs]


def transistor_run(corner, band, pump, settled, window, start=None, log=print):
    """Ten REF cycles of the whole core on transistors, started in lock.

    VCTRL starts from start where the probes have placed the core's own lock point, else from the
    settling run's. An unstepped twin runs beside, and the step response is the stepped run less
    the twin, so the pump's settling after its start and any drift of the loop from the settled
    point drop out. window is SLIP's window (s), or a future that gives it.
    """
    started = time.time()
    vdd = corner["vdd"]
    half = 0.5 * vdd
    period = 1 / corner["params"]["fref_hz"]
    vctrl, zero = settled["settle_vctrl_v"], settled["settle_zero_v"]
    if start is not None:
        vctrl, zero = start, start + zero - vctrl
    state = settling.rest_state(corner["name"], pump, vctrl)
    folders = [core_folder(corner, name, band, pump, vctrl, zero, state)
               for name in ("loop-transistor", "loop-transistor-twin")]
    path_refd = settled["settle_refd_path_ps"] * 1e-12
    target = settled["settle_error_ps"] * 1e-12
    text = deck(vctrl, run_limit(corner))

    # Run the stepped run and its twin at once
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(drive, corner, folder, text, name, path_refd, target, stepped, log)
                for folder, name, stepped in zip(folders, ("transistor", "twin"), (True, False))]
        found, twin = [job.result() for job in jobs]
    vectors = found["vectors"]
    refp, refd, errors, vctrl_at = cycles_of(found, corner)
    _, _, twin_errors, twin_vctrl = cycles_of(twin, corner)
    if np.max(np.abs(errors[:STEP_CYCLE] - twin_errors[:STEP_CYCLE])) > TWIN_MATCH:
        raise spice.SimulationError("the stepped run and its twin part before the step: DIV - REFD "
                                    + " against ".join(" ".join(f"{e * 1e12:.3f}" for e in run[:STEP_CYCLE])
                                                       for run in (errors, twin_errors)) + " ps")
    pump_start_vctrl = float(np.interp(found["begin"], vectors["time"], vectors["v(xcore.vctrl)"]))

    # Log VCTRL and the PFD's high times in each REF cycle
    ends = np.minimum(refd + 0.5 * period, vectors["time"][-1])
    highs = {name: [waveforms.high_time(vectors["time"], vectors[f"v(xcore.{name})"], vdd,
                                        edge - 0.5 * period, end) for edge, end in zip(refd, ends)]
             for name in ("up", "dn")}
    log(f"transistor: VCTRL (mV) {pump_start_vctrl * 1e3:.3f} at the pump's start, then before each REFD "
        + " ".join(f"{value * 1e3:.3f}" for value in vctrl_at))
    log("transistor: UP / DN high (ps) " + " ".join(f"{up * 1e12:.1f}/{dn * 1e12:.1f}"
                                                   for up, dn in zip(highs["up"], highs["dn"])))
    log("transistor: twin DIV - REFD (ps) " + " ".join(f"{e * 1e12:.2f}" for e in twin_errors)
        + "; VCTRL (mV) " + " ".join(f"{value * 1e3:.3f}" for value in twin_vctrl))

    # Judge lock on all ten cycles, the window on the twin and the sign against it
    refp_all = edges(vectors, "v(xcore.refp)", half)
    refp_all = refp_all[refp_all > found["source"]][:CYCLES + CLOSING]
    if refp_all.size < CYCLES + CLOSING:
        raise spice.SimulationError(f"{refp_all.size} REFP edges, {CYCLES + CLOSING} are needed to "
                                    f"count {CYCLES} REF cycles")
    rise = edges(vectors, "v(clkout)", half)
    fall = edges(vectors, "v(clkout)", half, "fall")
    width = window.result() if hasattr(window, "result") else window
    target = settled["settle_error_ps"] * 1e-12
    verdict = lockcheck.judge_lock(rise, fall, refp_all, NDIV, errors, twin_errors, target, width, STEP_CYCLE)
    log("transistor: CLKOUT rises per REF cycle " + " ".join(str(count) for count in verdict["counts"])
        + f"; half periods {verdict['shortest']:.3f} to {verdict['longest']:.3f} of the ring period "
        f"(at least {lockcheck.HALF_PERIOD_LIMIT}); twin less the settled {target * 1e12:+.2f} ps (ps) "
        + " ".join(f"{offset * 1e12:+.2f}" for offset in verdict["offsets"])
        + f" against W = {width * 1e12:.2f} ps")

    # Time the injected cycle and the power over the counted cycles
    bounds = refp[COUNTED[0]:COUNTED[-1] + 2]
    jitter = waveforms.injected_cycle_dj(rise, bounds[:-1], NDIV, delay=0.0)
    power = waveforms.power_mw(vectors["time"], vectors["i(vdd)"], vdd, bounds[0], bounds[-1])

    # Take the response against the twin
    pre = float(np.mean(errors[COUNTED[0]:COUNTED[-1] + 1]))
    pre_vctrl = float(np.mean(vctrl_at[COUNTED[0]:COUNTED[-1] + 1]))
    response = {"errors_s": verdict["response"][STEP_CYCLE:], "vctrl_v": (vctrl_at - twin_vctrl)[STEP_CYCLE:],
                "pre_error_s": 0.0, "pre_vctrl_v": 0.0}
    gain = agreement.loop_gain(response["errors_s"], 0.0)

    figures = {
        "locked": float(verdict["locked"]),
        "count_ok": float(verdict["count_ok"]),
        "window_ok": float(verdict["window_ok"]),
        "half_period_ok": float(verdict["half_period_ok"]),
        "sign_ok": float(verdict["sign_ok"]),
        "dj_ps": jitter["dj_ps"],
        "dj_signed_ps": jitter["dj_signed_ps"],
        "power_mw": power,
        "g_loop": gain,
        "min_half_period_ratio": verdict["shortest"],
        "max_half_period_ratio": verdict["longest"],
        "count_min": float(verdict["counts"].min()),
        "count_max": float(verdict["counts"].max()),
        "lock_window_ps": width * 1e12,
        "twin_worst_offset_ps": float(verdict["offsets"][np.argmax(np.abs(verdict["offsets"]))] * 1e12),
        "transistor_sign_step_ps": float(verdict["response"][STEP_CYCLE] * 1e12),
        "transistor_sign_next_ps": float(verdict["response"][STEP_CYCLE + 1] * 1e12),
        "transistor_start_error_ps": float(errors[0] * 1e12),
        "transistor_pre_error_ps": float(pre * 1e12),
        "transistor_counted_spread_ps": float(np.ptp(errors[COUNTED[0]:COUNTED[-1] + 1]) * 1e12),
        "transistor_step_error_ps": float(errors[STEP_CYCLE] * 1e12),
        "transistor_first_correction_ps": float((errors[STEP_CYCLE + 1] - pre) * 1e12),
        "transistor_pre_vctrl_v": pre_vctrl,
        "transistor_pump_start_vctrl_v": pump_start_vctrl,
        "transistor_twin_drift_ps": float((twin_errors[-1] - pre) * 1e12),
        "transistor_twin_spread_ps": float(np.ptp(twin_errors[1:]) * 1e12),
        "transistor_start_vctrl_v": vctrl,
        "transistor_refp_path_ps": float((refp[0] - found["source"] - SOURCE_MID) * 1e12),
        "transistor_steps": float(found["steps"]),
        "transistor_cpu_s": found["cpu_s"],
        "transistor_twin_cpu_s": twin["cpu_s"],
        "transistor_ref_cycles": float(found["stop"] / period),
        "transistor_minutes": (time.time() - started) / 60,
    }
    log("transistor: DIV - REFD (ps) " + " ".join(f"{e * 1e12:.2f}" for e in errors)
        + f"; first correction {figures['transistor_first_correction_ps']:+.2f} ps "
        f"after a {figures['transistor_step_error_ps'] - figures['transistor_pre_error_ps']:+.2f} ps step cycle; "
        "against the twin (ps) " + " ".join(f"{e * 1e12:.2f}" for e in response["errors_s"])
        + f", g_loop {gain:.3f}, DJ {jitter['dj_ps']:.2f} ps, {power:.3f} mW, {found['steps']} steps, "
        f"{found['cpu_s']:.0f} s CPU")
    return figures, response


def start_figures(start, probes, settled):
    """Printed figures of the probes and the start they give."""
    return {
        "probe_lock_vctrl_v": start["locked_v"],
        "probe_start_step_mv": start["start_step_v"] * 1e3,
        "probe_slope_ps_per_mv": start["slope_s_per_v"] * 1e9,
        "probe_settle_offset_mv": (start["locked_v"] - settled["settle_vctrl_v"]) * 1e3,
        "probe_first_error_ps": float(probes[0]["errors"][1] * 1e12),
        "probe_cpu_s": float(sum(found["cpu_s"] for found in probes)),
    }


# ---- SLIP's window

def slip_window(corner_name, log=print):
    """SLIP's window from the ipd's own deck at this corner: the narrower side (s) and the figures.

    The loop bench bounds the twin with it, and shares no results with the checks bench, so it
    runs the ipd's window search again.
    """
    started = time.time()
    folder = spice.prepare(spice.workdir("loop-slip", corner_name), corner_name)
    detector = ipd.Detector(folder, float(spice.corner(corner_name)["vdd"]), "slip")
    (high, high_ok), (low, low_ok) = ipd.slip_edge(detector, +1), ipd.slip_edge(detector, -1)
    if not (np.isfinite(high) and np.isfinite(low)):
        raise waveforms.MeasureError(f"SLIP's window was not found (DIV late {high:.2f} ps, early {low:.2f} ps)")
    figures = {"lock_window_late_ps": high, "lock_window_early_ps": low,
               "lock_window_closes": float(high_ok and low_ok),
               "lock_window_minutes": (time.time() - started) / 60}
    log(f"loop: SLIP's window {high:.2f} ps with DIV late and {low:.2f} ps with DIV early, "
        f"{detector.runs} ipd runs; the twin is held within {min(high, low):.2f} ps of the settled target")
    return min(high, low) * 1e-12, figures


# ---- the two runs and the model

def measure(corner_name=None, with_model=True, log=print):
    """The two-run loop bench at one corner: fit, settling run, ten transistor cycles, model."""
    corner = spice.corner(corner_name)
    started = time.time()
    fref = corner["params"]["fref_hz"]
    figures = {}

    # Find the lock band on the ring bench and fit the model on the core
    search = ring.lock_band(corner["name"], NDIV * fref)
    figures["search_minutes"] = (time.time() - started) / 60
    found, fitted = fitting.measure(corner["name"], search)
    figures.update(found)
    band = fitted["band"]
    pump, pump_gain = loop.choose_pump(corner, fitted["kf_per_v"], fitted["pump_table_ua"])
    log(f"loop: band {band:05b} from the ring bench's search, PDAC {pump} from the pump code nearest "
        f"g = 0.20, TRIM {loop.TRIM} and SDLY {loop.SDLY} at mid: the bench's picks, since mdll_ctrl is "
        "not co-simulated with the circuits")
    figures.update({"lock_band": float(band), "pump_code": float(pump), "pump_gain": pump_gain})

    # Run SLIP's window, the N = 8 start and the model's side beside the two runs, one simulation
    # at a time
    side = {}
    window = Future()

    def beside():
        try:
            width, found = slip_window(corner["name"])
            window.set_result(width)
            side["window"] = found
            side["slow"] = fitting.slow_check(corner["name"], search)
            if with_model:
                begun = time.time()
                side["figures"] = agreement.model_figures(corner["name"], band, pump, log=log, fitted=fitted)
                side["step"] = agreement.model_step(corner["name"], side["figures"], band, pump, log=log)
                side["minutes"] = (time.time() - begun) / 60
        except Exception as error:  # noqa: BLE001
            side["error"] = error
            if not window.done():
                window.set_exception(error)

    worker = threading.Thread(target=beside)
    worker.start()

    # Settle on the model's oscillator while the probes find the core's own lock point
    planned = Future()

    def plan(path_refp, path_refd, preset):
        if not planned.done():
            planned.set_result((path_refp, path_refd, preset))

    def settle():
        try:
            return settling.measure(corner["name"], fitted, pump, log=log, planned=plan)
        finally:
            if not planned.done():
                planned.set_exception(spice.SimulationError("the settling run stopped before its preset"))

    try:
        with ThreadPoolExecutor(2) as pool:
            settling_job = pool.submit(settle)
            probing_job = pool.submit(start_probes, corner, band, pump, fitted["kf_per_v"], planned, log)
            settled, _ = settling_job.result()
            probes = probing_job.result()
        figures.update(settled)
        start = lock_start(probes, settled["settle_error_ps"] * 1e-12, pump_gain)
        figures.update(start_figures(start, probes, settled))
        log(f"probe: the core meets the settled {settled['settle_error_ps']:+.2f} ps at "
            f"{start['locked_v'] * 1e3:.3f} mV before the first injection ({start['slope_s_per_v'] * 1e9:.2f} "
            f"ps/mV, g {pump_gain:.3f}), against the "
            f"settling run's {settled['settle_vctrl_v'] * 1e3:.3f} mV; the pump's start moves VCTRL by "
            f"{start['start_step_v'] * 1e3:+.3f} mV, so the transistor run starts at "
            f"{start['vctrl_v'] * 1e3:.3f} mV")

        # Run the transistors from the core's own lock point
        transistor, response = transistor_run(corner, band, pump, settled, window, start["vctrl_v"], log=log)
        figures.update(transistor)
    finally:
        worker.join()
    if "error" in side:
        raise side["error"]
    figures.update(side["window"])
    figures.update(side["slow"])

    # Compare the step responses
    if with_model:
        compared = agreement.step_error(response, side["step"])
        figures.update({"step_err_pct": compared["step_err_pct"],
                        "vctrl_err_pct": compared["vctrl_err_pct"],
                        "div_err_pct": compared["div_err_pct"],
                        "g_model": float(side["step"]["g"]),
                        "model_pre_error_ps": float(side["step"]["pre_error_s"]) * 1e12,
                        "model_minutes": side["minutes"]})
        log(f"loop: g_loop {figures['g_loop']:.3f} on transistors beside the model's g "
            f"{figures['g_model']:.3f} at band {band:05b} and PDAC {pump}; step_err_pct "
            f"{figures['step_err_pct']:.1f} (VCTRL {figures['vctrl_err_pct']:.1f}, DIV - REFD "
            f"{figures['div_err_pct']:.1f})")
        log(f"loop: settled DIV - REFD {figures['model_pre_error_ps']:+.2f} ps in the model, "
            f"{figures['settle_error_ps']:+.2f} ps in the settling run, "
            f"{figures['transistor_pre_error_ps']:+.2f} ps in the transistor run")
    figures["minutes"] = (time.time() - started) / 60
    return figures


@contextlib.contextmanager
def divided_by(ratio):
    """Run the loop bench's passes at another N.

    The loop bench takes N from its module constant, and its core writer binds it as a default,
    so both are swapped for the run and restored after it.
    """
    saved_ratio, saved_writer = loop.NDIV, loop.write_core
    loop.NDIV = ratio
    loop.write_core = functools.partial(saved_writer, ratio=ratio)
    try:
        yield
    finally:
        loop.NDIV, loop.write_core = saved_ratio, saved_writer


def ratio_argument(arguments):
    """N from an --n=N argument, NDIV without one."""
    given = [argument for argument in arguments if argument.startswith("--n=")]
    if not given:
        return NDIV
    try:
        ratio = int(given[-1].removeprefix("--n="))
    except ValueError as error:
        raise SystemExit(f"{given[-1]}: N must be a whole number") from error
    if not 8 <= ratio <= 15:
        raise SystemExit(f"{given[-1]}: N must be 8 to 15")
    return ratio


def full(corner_name=None, ratio=NDIV):
    """The whole transistor loop from the tune pass on, at the 2 ps step."""
    corner = spice.corner(corner_name)
    started = time.time()
    label = "loop-transistors" if ratio == NDIV else f"loop-transistors-n{ratio}"
    folder = spice.workdir(label, corner["name"])
    with divided_by(ratio):
        figures = loop.measure(corner["name"], folder, step=STEP)
    figures["ratio"] = float(ratio)
    figures["step_limit_ps"] = loop.picoseconds(STEP)
    figures["measure_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    whole = "--full" in arguments
    model_side = "--no-model" not in arguments
    ratio = ratio_argument(arguments)
    if ratio != NDIV and not whole:
        raise SystemExit("--n applies to --full only")
    names = [argument for argument in arguments if not argument.startswith("--")]
    name = names[0] if names else "tt_25c"
    result = full(name, ratio) if whole else measure(name, with_model=model_side)
    for key, value in result.items():
        if not isinstance(value, (list, tuple, dict)):
            print(f"{key} = {value:.6g}")
