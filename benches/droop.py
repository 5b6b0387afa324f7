"""Supply droop bench"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fitting  # noqa: E402
import lock  # noqa: E402
import lockcheck  # noqa: E402
import loop  # noqa: E402
import measure as waveforms  # noqa: E402
import ring  # noqa: E402
import session  # noqa: E402
import settling  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

NDIV = 15
STEPS_V = (-0.02, 0.02)
EDGE = 100e-12
CORNERS = ("tt_25c", "ss_125c", "ff_m40c")
WORKERS = 3

# cycles from the first injection before the step, and after it
PRE = 3
AFTER = 18
# The fixed-V_c run holds its step for 30 REF cycles, so the bias's and filter's slow paths show.
HOLD_AFTER = 30
HOLD_PRE = 3

# lock detector's rule: SLIP in 4 of the last 16 cycles sets LOL
SLIP_LIMIT = 4
SLIP_WINDOW = 16

# The droop's edge starts this long after the REFD edge of the last cycle before it, so the first
# cycle after it carries nearly a whole REF period of the lower supply.
STEP_AFTER_REFD = 20e-12
# The pump's mirror chain is up about 4 ns after power-up; C1 follows VCTRL within 2 ns of the
# preset's release.
RELEASE = 4.5e-9
FOLLOW = 2.0e-9
LOOP_CONTROLS = lock.CONTROLS
# The fixed-V_c run keeps INJ_EN and CP_EN low and releases PRESET: the pump is in hold and the
# filter alone holds VCTRL.
HOLD_CONTROLS = "low low low low low low low run_preset low high"
# SLIP is a port of the core, so its node is the top-level net, not xcore's.
SAVES = ".save v(slip) v(xcore.vbn) v(xcore.vbp) v(vdd) v(xcore.xlpf.zero)"


# ---- measurements

def level_bits(time_s, signal, moments, vdd):
    """Logic level of a signal at each moment, 0 or 1; an undecided level or a moment off the record fails."""
    time_s = waveforms._time("time", time_s)
    signal = waveforms._series("signal", signal, time_s.size)
    if signal.size != time_s.size:
        raise MeasureError(f"signal has {signal.size} points against {time_s.size} times")
    moments = waveforms._series("moments", moments)
    vdd = waveforms._number("vdd", vdd)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd:g}")
    if moments.min() < time_s[0] or moments.max() > time_s[-1]:
        raise MeasureError("a sampling moment lies outside the record")
    levels = np.interp(moments, time_s, signal)
    bits = np.where(levels > 0.8 * vdd, 1, np.where(levels < 0.2 * vdd, 0, -1))
    if np.any(bits < 0):
        worst = int(np.argmax(bits < 0))
        raise MeasureError(f"level undecided at {moments[worst] * 1e9:.4f} ns ({levels[worst]:.3f} V)")
    return bits.astype(int)


def lol_cycle(bits, limit=SLIP_LIMIT, window=SLIP_WINDOW):
    """First cycle at which the last window SLIP bits hold limit ones, or None."""
    bits = waveforms._series("bits", bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("SLIP bits must be 0 or 1")
    if limit < 1 or window < limit:
        raise MeasureError(f"a limit of {limit} in {window} cycles is no rule")
    counts = np.convolve(bits, np.ones(window), "full")[:bits.size]
    hits = np.flatnonzero(counts >= limit)
    return int(hits[0]) if hits.size else None


def ring_cycles(edges, bounds):
    """Ring cycles between successive bounds, the ring's phase interpolated between its edges."""
    edges = waveforms._edges("edges", edges, 2)
    bounds = waveforms._edges("bounds", bounds, 2)
    if bounds[0] < edges[0] or bounds[-1] > edges[-1]:
        raise MeasureError("the ring's edges do not span the cycles")
    phase = np.interp(bounds, edges, np.arange(edges.size, dtype=float))
    return np.diff(phase)


def per_cycle_ks(cycles, pre, step_v):
    """Supply sensitivity (/V) of each cycle after the pre cycles, from ring cycles per REF cycle."""
    cycles = waveforms._series("cycles", cycles, 2)
    step_v = waveforms._number("step_v", step_v)
    if step_v == 0:
        raise MeasureError("the supply step is zero")
    if not 1 <= pre < cycles.size:
        raise MeasureError(f"{pre} cycles before the step of {cycles.size}")
    if np.any(cycles <= 0):
        raise MeasureError("a cycle holds no ring cycles")
    reference = cycles[:pre].mean()
    return (cycles[pre:] / reference - 1) / step_v


def drift_corrected(ks, vctrl_shift, kf, step_v):
    """Per-cycle K_s less the part that VCTRL's own drift gives through K_f.

    The pump in hold lets VCTRL drift by a few tenths of a millivolt a REF cycle whether or not
    the supply moves, so that part is taken off rather than counted as supply response.
    """
    ks = waveforms._series("ks", ks)
    shift = waveforms._series("vctrl_shift", vctrl_shift, ks.size)
    if shift.size != ks.size:
        raise MeasureError(f"{shift.size} VCTRL samples for {ks.size} cycles")
    step_v = waveforms._number("step_v", step_v)
    if step_v == 0:
        raise MeasureError("the supply step is zero")
    return ks - waveforms._number("kf", kf) * shift / step_v


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = waveforms._series("values", values)
    return float(values[int(np.argmax(np.abs(values)))])


def droop_error(ks, period, step_v):
    """Each cycle's DIV - REFD change (s) that a per-cycle supply sensitivity gives with injection.

    A slower ring puts DIV later, so a droop (negative step) with a positive K_s gives a positive
    error.
    """
    ks = waveforms._series("ks", ks)
    return -np.asarray(ks) * waveforms._number("period", period) * waveforms._number("step_v", step_v)


def agreement_pct(model, transistors):
    """Model's first-cycle droop error against the transistors', in % of the transistors'."""
    model = waveforms._number("model", model)
    transistors = waveforms._number("transistors", transistors)
    if transistors == 0:
        raise MeasureError("the transistors' droop error is zero")
    return 100.0 * (model - transistors) / abs(transistors)


# ---- set-up

def model_figure(path, name="model_droop_first_ps"):
    """One figure of a blocks bench log, which must be there."""
    found = re.search(rf"(?m)^{name} = ({spice.NUMBER})\s*$", Path(path).read_text())
    if not found:
        raise spice.SimulationError(f"{path} has no {name}")
    return float(found[1])


def settled_from_log(path):
    """Band, pump code and settling figures from a loop bench's log."""
    text = Path(path).read_text()
    figures = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({spice.NUMBER})\s*$", text)}
    wanted = ("lock_band", "pump_code", "settle_vctrl_v", "settle_zero_v", "settle_refd_path_ps",
              "settle_error_ps", "fit_n15_kf_per_v")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise spice.SimulationError(f"{path} lacks " + ", ".join(missing))
    figures["kf_per_v"] = figures["fit_n15_kf_per_v"]
    return int(figures["lock_band"]), int(figures["pump_code"]), figures


def settle(corner_name, log=print):
    """Band, pump code and settling figures from the ring search, the fit and the settling run."""
    corner = spice.corner(corner_name)
    search = ring.lock_band(corner["name"], NDIV * corner["params"]["fref_hz"])
    _, fitted = fitting.measure(corner["name"], search)
    pump, _ = loop.choose_pump(corner, fitted["kf_per_v"], fitted["pump_table_ua"])
    settled, _ = settling.measure(corner["name"], fitted, pump, log=log)
    return int(fitted["band"]), pump, {**settled, "kf_per_v": fitted["kf_per_v"]}


def write_run(corner_name, label, band, pump, settled, controls, codes="vdd"):
    folder = spice.prepare(spice.workdir(label, corner_name), corner_name)
    state = settling.rest_state(corner_name, pump, settled["settle_vctrl_v"])
    loop.write_cells(folder)
    loop.write_core(folder, f"{band:05b}", pump, NDIV, controls,
                    control_sources(codes) + [SAVES, f".ic v(xcore.vctrl)={settled['settle_vctrl_v']:.6f} "
                                    f"v(xcore.xlpf.zero)={settled['settle_zero_v']:.6f}"]
                    + settling.initial_lines(state, "xcore."))
    return folder


def droop_deck(preset, stop, codes="vdd"):
    """The loop deck with its supply on a pulse source, so the droop can be placed while paused.

    The static code levels move onto the stepped supply, because mdll_ctrl drives them from the
    IP's own supply. The band switches pass their capacitors only up to the code level less a
    threshold, so codes held on the stimulus supply raise K_s at tt_25c from 0.36 to 1.59 /V.
    """
    text = lock.deck(preset, stop)
    text, found = re.subn(r"(?m)^VDD vdd 0 \{vdd\}\s*$", "VDD vdd 0 PULSE({vdd} {vdd} 1 100p 100p 1 2)", text)
    if not found:
        raise spice.SimulationError("loop.sp has no VDD line to step")
    if codes == "stimulus":
        return text
    text, levels = re.subn(r"(?m)^(xhigh|xlow) 0 stimulus (\S+) (high|low) ",
                           lambda match: f"{match[1]} 0 vdd {'vdd' if match[2] == 'stimulus' else match[2]} "
                                         f"{match[3]} ", text)
    if levels != 2:
        raise spice.SimulationError("loop.sp has no code levels on the stimulus supply to move")
    return text


def control_sources(codes="vdd"):
    """The loop bench's control sources, their inverters on the IP's supply like the code levels."""
    if codes == "stimulus":
        return list(lock.SOURCES)
    lines = [re.sub(r"^(x\w+) 0 stimulus ", r"\1 0 vdd ", line) for line in lock.SOURCES]
    if sum(line.startswith("x") and " 0 vdd " in line for line in lines) != 4:
        raise spice.SimulationError("the loop bench's control inverters are not where expected")
    return lines


def supply_step(vdd, start, step_v):
    return [vdd, vdd + step_v, start, EDGE, EDGE, 1.0, 2.0]


# ---- the droop in the locked loop

def droop_run(corner, folder, name, band, pump, settled, step_v, codes="vdd", log=print):
    """The locked core on transistors with the ipd, through a supply step held AFTER cycles."""
    vdd = corner["vdd"]
    half = 0.5 * vdd
    period = 1 / corner["params"]["fref_hz"]
    path_refd = settled["settle_refd_path_ps"] * 1e-12
    target = settled["settle_error_ps"] * 1e-12
    cycles = PRE + AFTER
    limit = lock.PUMP_EARLIEST + (cycles + 6) * period
    text = droop_deck(settled["settle_vctrl_v"], limit, codes)
    started = time.time()
    with session.Session(text, folder, name, minutes=150) as run:
        # Start in lock as the loop bench's transistor run does
        now, div, n3, ring_period = lock.free_run(run, corner, period)
        due, early = lock.early_edge(now, div, ring_period, path_refd)
        run.alter("@vref[pulse]", [0.0, vdd, early, 15e-12, 15e-12, lock.EARLY_WIDTH, 2.0])
        refd_due = early + lock.SOURCE_MID + path_refd
        run.run_to(max(refd_due + lock.PUMP_AFTER, early + lock.EARLY_WIDTH + 50e-12))
        vectors = run.vectors()
        now = float(vectors["time"][-1])
        if max(vectors["v(xcore.up)"][-1], vectors["v(xcore.dn)"][-1]) > half:
            raise spice.SimulationError("the PFD is not idle after the early pair")
        div = lock.edges(vectors, "v(xcore.div)", half)
        paired = div[np.abs(div - due) < lock.PAIR_WINDOW]
        if paired.size != 1:
            raise spice.SimulationError(f"{paired.size} DIV edges near the early one")
        begin = now
        run.alter("@vrun[pulse]", [0.0, vdd, begin + lock.SOURCE_LEAD, 15e-12, 15e-12, 1.0, 2.0])
        run.run_to(begin + lock.RETIME)
        vectors = run.vectors()
        now = float(vectors["time"][-1])
        falls = lock.edges(vectors, "v(xcore.refp)", half, "fall")
        falls = falls[falls > early]
        if falls.size == 0:
            raise spice.SimulationError("REFP has not fallen after the pump's start")
        n3 = lock.edges(vectors, "v(xcore.n3)", half)
        ring_period = lock.ring_period_after(n3, falls[0])
        chosen = lock.next_edge(n3, float(paired[0]), now, ring_period)
        source = chosen - target - path_refd - lock.SOURCE_MID
        run.alter("@vref[pulse]", lock.ref_pulse(vdd, source, period))
        run.alter("@vinject[pulse]", [0.0, vdd, now + lock.SOURCE_LEAD, 15e-12, 15e-12, 1.0, 2.0])

        # Step the supply just after the REFD edge of the last cycle before it
        moment = source + lock.SOURCE_MID + path_refd + (PRE - 1) * period + STEP_AFTER_REFD
        run.run_to(moment - 0.25 * period)
        run.alter("@vdd[pulse]", supply_step(vdd, moment, step_v))
        log(f"droop {corner['name']} {step_v * 1e3:+.0f} mV: locked start, INJ_EN at {now * 1e9:.3f} ns, "
            f"supply step at {moment * 1e9:.3f} ns")

        # Run on, reporting every few cycles
        stop = source + lock.SOURCE_MID + path_refd + (cycles - 1) * period + lock.TAIL + 0.5 * period
        for count in range(PRE + 4, cycles + 1, 4):
            run.run_to(min(source + count * period, stop))
            log(f"droop {corner['name']} {step_v * 1e3:+.0f} mV: {count} of {cycles} cycles, "
                f"{(time.time() - started) / 60:.1f} min")
        run.run_to(stop)
        vectors = run.vectors()
        cpu, steps = run.cpu_seconds(), run.steps()

    result = droop_cycles(corner, vectors, source, vectors.get("v(slip)"))
    return {**result, "cpu_s": cpu, "steps": steps, "minutes": (time.time() - started) / 60}


def droop_cycles(corner, vectors, source, slip):
    """Each cycle's DIV - REFD, SLIP read after both of its samples, and VCTRL, from the first injection on."""
    vdd = corner["vdd"]
    period = 1 / corner["params"]["fref_hz"]
    cycles = PRE + AFTER
    refd = lock.edges(vectors, "v(xcore.refd)", 0.5 * vdd)
    refd = refd[refd > source][:cycles]
    if refd.size < cycles:
        raise spice.SimulationError(f"{refd.size} REFD edges of {cycles}")
    div = lock.edges(vectors, "v(xcore.div)", 0.5 * vdd)
    errors = lockcheck.cycle_errors(refd, div, 0.5 * period)
    if slip is None:
        raise spice.SimulationError("the run saved no SLIP")
    # Read SLIP before the next REFD edge, since the detector retimes it on REFD's fall
    slips = level_bits(vectors["time"], slip, refd + 0.9 * period, vdd)
    vctrl = np.interp(refd - 0.25 * period, vectors["time"], vectors["v(xcore.vctrl)"])
    return {"errors": errors, "slips": slips, "vctrl": vctrl}


# ---- SLIP of a recorded run

REPLAY = """ipd replay of a droop run
.include header.spice
.include cells.spice
VDD vdd 0 PWL({supply})
VREFD refd 0 PWL({refd})
VDIV div 0 PWL({div})
* stage-0 outputs and REF held still, SDLY at 0
xp0 0 vdd vdd p0 INVx2_ASAP7_75t_R
xn0 0 vdd 0 n0 INVx2_ASAP7_75t_R
xrefp 0 vdd vdd refp INVx2_ASAP7_75t_R
xrefn 0 vdd 0 refn INVx2_ASAP7_75t_R
xcode 0 vdd vdd low INVx2_ASAP7_75t_R
xdut vdd 0 p0 n0 refp refn refd div low low low low low early slip ipd
xslip_load 0 vdd slip slip_load INVx2_ASAP7_75t_R
.options abstol=1e-9 vntol=1e-5 itl1=1000
.save v(refd) v(div) v(slip) v(vdd)
.tran 1p {stop:.6e} 0 2p uic
.end
"""


def pwl(time_s, values, begin):
    """PWL pairs of a waveform from begin on, shifted to start at zero."""
    kept = time_s >= begin
    pairs = [f"{moment - begin:.6e} {value:.6f}" for moment, value in zip(time_s[kept], values[kept])]
    return "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))


def recorded_source(log_path):
    """Start of the REF pulse train that a droop run placed, from its session log."""
    found = re.findall(r"alter @vref\[pulse\] = \[ ([^\]]+) \]", Path(log_path).read_text())
    if not found:
        raise spice.SimulationError(f"{log_path} records no placed REF pulse")
    return float(found[-1].split()[2])


def replay(corner, label):
    """A finished droop run's cycles, with SLIP from the transistor ipd driven by its recorded REFD, DIV and supply.

    Runs whose SLIP was not saved get it this way. The ipd sees the same node waveforms, so its
    decisions are the core's up to its own loading of the two lines.
    """
    folder = spice.workdir(label, corner["name"])
    vectors = spice.read_raw(folder / f"{label}.raw")
    source = recorded_source(folder / f"{label}.log")
    begin = source - 1.0e-9
    time_s = vectors["time"]
    deck = REPLAY.format(supply=pwl(time_s, vectors["v(vdd)"], begin),
                         refd=pwl(time_s, vectors["v(xcore.refd)"], begin),
                         div=pwl(time_s, vectors["v(xcore.div)"], begin), stop=time_s[-1] - begin)
    probe = spice.prepare(folder / "replay", corner["name"])
    _, raw = spice.run(deck, probe, "replay", minutes=30)
    replayed = spice.read_raw(raw)
    slip = np.interp(time_s, replayed["time"] + begin, replayed["v(slip)"])
    return droop_cycles(corner, vectors, source, slip)


def judge(corner, result, step_v):
    """Figures of one droop run: first-cycle error change, worst error against T/8, SLIP and LOL."""
    period = 1 / corner["params"]["fref_hz"]
    errors, slips = result["errors"], result["slips"]
    pre = float(np.mean(errors[1:PRE]))
    after = errors[PRE:]
    worst = largest(after)
    lol = lol_cycle(slips[PRE:])
    tag = f"{'down' if step_v < 0 else 'up'}{abs(step_v) * 1e3:.0f}mv"
    return {
        f"{tag}_first_ps": float((after[0] - pre) * 1e12),
        f"{tag}_worst_ps": worst * 1e12,
        f"{tag}_within_t8": float(np.all(np.abs(after) <= period / NDIV / 8)),
        f"{tag}_slips": float(slips[PRE:].sum()),
        f"{tag}_lol": float(lol is not None),
        f"{tag}_pre_ps": pre * 1e12,
        f"{tag}_first_ks_per_v": float((after[0] - pre) / (-period * step_v)),
        f"{tag}_cpu_s": result["cpu_s"],
        f"{tag}_minutes": result["minutes"],
    }


# ---- the supply response at fixed V_c

def hold_run(corner, folder, name, band, pump, settled, step_v, codes="vdd", log=print):
    """The core with the pump in hold and injection off, through a supply step held HOLD_AFTER cycles."""
    vdd = corner["vdd"]
    half = 0.5 * vdd
    period = 1 / corner["params"]["fref_hz"]
    path_refd = settled["settle_refd_path_ps"] * 1e-12
    source = RELEASE + 0.5e-9
    moment = source + lock.SOURCE_MID + path_refd + (HOLD_PRE + 1) * period + STEP_AFTER_REFD
    moment = max(moment, RELEASE + FOLLOW + (HOLD_PRE + 0.5) * period)
    stop = moment + (HOLD_AFTER + 0.6) * period
    text = droop_deck(settled["settle_vctrl_v"], stop + period, codes)
    started = time.time()
    with session.Session(text, folder, name, minutes=150) as run:
        run.run_to(1.0e-9)
        run.alter("@vrun[pulse]", [0.0, vdd, RELEASE, 15e-12, 15e-12, 1.0, 2.0])
        run.alter("@vref[pulse]", lock.ref_pulse(vdd, source, period))
        run.alter("@vdd[pulse]", supply_step(vdd, moment, step_v))
        log(f"hold {corner['name']} {step_v * 1e3:+.0f} mV: preset released at {RELEASE * 1e9:.1f} ns, "
            f"supply step at {moment * 1e9:.3f} ns")
        for count in range(8, int((stop - source) / period) + 1, 6):
            run.run_to(source + count * period)
            log(f"hold {corner['name']} {step_v * 1e3:+.0f} mV: {count} REF cycles, "
                f"{(time.time() - started) / 60:.1f} min")
        run.run_to(stop)
        vectors = run.vectors()
        cpu = run.cpu_seconds()
    return hold_figures(corner, vectors, source, moment, path_refd, step_v, settled["kf_per_v"], cpu, started)


def hold_figures(corner, vectors, source, moment, path_refd, step_v, kf, cpu, started):
    vdd = corner["vdd"]
    half = 0.5 * vdd
    period = 1 / corner["params"]["fref_hz"]
    time_s = vectors["time"]

    # Bound each REF cycle by REFD, HOLD_PRE before the step and HOLD_AFTER after it
    refd = lock.edges(vectors, "v(xcore.refd)", half)
    refd = refd[refd > source]
    first = int(np.searchsorted(refd, moment)) - HOLD_PRE - 1
    if first < 0 or refd.size < first + HOLD_PRE + HOLD_AFTER + 1:
        raise spice.SimulationError(f"{refd.size} REFD edges, too few about the step")
    bounds = refd[first:first + HOLD_PRE + HOLD_AFTER + 1]
    n3 = lock.edges(vectors, "v(xcore.n3)", half)
    cycles = ring_cycles(n3, bounds)
    ks = per_cycle_ks(cycles, HOLD_PRE, step_v)

    # Attribute the paths: REFD after its REF source, DIV after its N3 edge, VCTRL and the bias
    sources = source + lock.SOURCE_MID + period * np.round((bounds - source - path_refd) / period)
    refd_path = bounds - sources
    div = lock.edges(vectors, "v(xcore.div)", half)
    div = div[(div > bounds[0]) & (div < bounds[-1])]
    before = n3[np.searchsorted(n3, div) - 1]
    flop = div - before
    sample = bounds[:-1] + 0.5 * period
    vctrl = np.interp(sample, time_s, vectors["v(xcore.vctrl)"])
    vbn = np.interp(sample, time_s, vectors["v(xcore.vbn)"])
    vbp = np.interp(sample, time_s, vectors["v(xcore.vbp)"]) - np.interp(sample, time_s, vectors["v(vdd)"])
    pre = slice(0, HOLD_PRE)
    held = drift_corrected(ks, vctrl[HOLD_PRE:] - vctrl[pre].mean(), kf, step_v)
    figures = {
        "ks_first_per_v": float(held[0]),
        "ks_largest_per_v": largest(held),
        "ks_last_per_v": float(held[-1]),
        "ks_uncorrected_largest_per_v": largest(ks),
        "vctrl_drift_mv_per_cycle": float(np.polyfit(np.arange(HOLD_PRE), vctrl[pre], 1)[0] * 1e3),
        "ks_pre_spread_per_v": float(np.ptp(cycles[:HOLD_PRE]) / cycles[:HOLD_PRE].mean() / abs(step_v)),
        "refd_path_shift_ps": float((refd_path[HOLD_PRE + 2] - refd_path[:HOLD_PRE].mean()) * 1e12),
        "div_flop_shift_ps": float((flop[-1] - flop[:2].mean()) * 1e12) if flop.size > 3 else float("nan"),
        "vctrl_shift_mv": float((vctrl[-1] - vctrl[pre].mean()) * 1e3),
        "vbn_shift_mv": float((vbn[-1] - vbn[pre].mean()) * 1e3),
        "vbp_below_vdd_shift_mv": float((vbp[-1] - vbp[pre].mean()) * 1e3),
        "cpu_s": cpu,
        "minutes": (time.time() - started) / 60,
    }
    trace = {"ks": held, "vctrl_mv": (vctrl - vctrl[pre].mean()) * 1e3, "vbn_mv": (vbn - vbn[pre].mean()) * 1e3,
             "vbp_mv": (vbp - vbp[pre].mean()) * 1e3, "refd_ps": (refd_path - refd_path[pre].mean()) * 1e12,
             "flop_ps": (flop - flop[:2].mean()) * 1e12}
    return figures, trace


# ---- all corners

def corner_jobs(corner_name, source, hold):
    corner = spice.corner(corner_name)
    if source:
        band, pump, settled = settled_from_log(Path(source.format(corner=corner_name)))
    else:
        band, pump, settled = settle(corner_name)
    jobs = [("hold", STEPS_V[0])] if hold else []
    jobs += [("droop", step) for step in STEPS_V]
    return corner, band, pump, settled, jobs


def run_job(corner, band, pump, settled, kind, step_v, codes="vdd"):
    label = f"droop-{kind}-{'down' if step_v < 0 else 'up'}" + ("" if codes == "vdd" else f"-{codes}")
    controls = HOLD_CONTROLS if kind == "hold" else LOOP_CONTROLS
    folder = write_run(corner["name"], label, band, pump, settled, controls, codes)
    if kind == "hold":
        return hold_run(corner, folder, label, band, pump, settled, step_v, codes)
    return droop_run(corner, folder, label, band, pump, settled, step_v, codes)


def report(corner, band, pump, kind, step_v, outcome):
    name = f"{corner['name']} {kind} {step_v * 1e3:+.0f} mV"
    if isinstance(outcome, Exception):
        print(f"{name}: FAILED: {outcome}", flush=True)
        return {"failed": 1.0}
    if kind == "hold":
        figures, trace = outcome
        print(f"{name}: band {band:05b}, PDAC {pump}; per-cycle K_s less VCTRL's drift (/V) "
              + " ".join(f"{k:.3f}" for k in trace["ks"]), flush=True)
        print(f"{name}: VCTRL (mV) " + " ".join(f"{v:.2f}" for v in trace["vctrl_mv"])
              + "; VBN (mV) " + " ".join(f"{v:.2f}" for v in trace["vbn_mv"])
              + "; VBP - VDD (mV) " + " ".join(f"{v:.2f}" for v in trace["vbp_mv"]), flush=True)
        print(f"{name}: REFD path (ps) " + " ".join(f"{v:.2f}" for v in trace["refd_ps"])
              + "; DIV after N3 (ps) " + " ".join(f"{v:.2f}" for v in trace["flop_ps"]), flush=True)
        return {f"hold_{key}": value for key, value in figures.items()}
    figures = judge(corner, outcome, step_v)
    print(f"{name}: band {band:05b}, PDAC {pump}; DIV - REFD (ps) "
          + " ".join(f"{e * 1e12:.2f}" for e in outcome["errors"]), flush=True)
    print(f"{name}: SLIP " + "".join(str(bit) for bit in outcome["slips"]) + "; VCTRL (mV) "
          + " ".join(f"{v * 1e3:.2f}" for v in outcome["vctrl"]), flush=True)
    return figures


def show(job, outcome, model_path):
    """Print one run's figures and, for the droop, the model's first-cycle error beside it; the failures."""
    corner, band, pump, _, kind, step = job
    failed = 0
    figures = report(corner, band, pump, kind, step, outcome)
    failed += int(figures.pop("failed", 0))
    for key, value in figures.items():
        print(f"{corner['name']}.{key} = {value:.6g}", flush=True)

    # Judge the droop against T/8 and the lock detector's rule
    tag = f"{'down' if step < 0 else 'up'}{abs(step) * 1e3:.0f}mv"
    if kind == "droop" and f"{tag}_lol" in figures:
        missed = [text for text, bad in (("beyond T/8", not figures[f"{tag}_within_t8"]),
                                         ("LOL set", figures[f"{tag}_lol"])) if bad]
        print(f"{corner['name']} droop {step * 1e3:+.0f} mV: " + (f"FAIL, {' and '.join(missed)}" if missed else "pass"),
              flush=True)
        failed += int(bool(missed))

    # Hold the model's first-cycle error against the transistors' for the droop
    if model_path and kind == "droop" and step < 0 and "down20mv_first_ps" in figures:
        try:
            model = model_figure(model_path.format(corner=corner["name"]))
            miss = agreement_pct(model, figures["down20mv_first_ps"])
        except (spice.SimulationError, MeasureError, OSError) as error:
            print(f"{corner['name']}: model comparison FAILED: {error}", flush=True)
            return failed + 1
        verdict = "within 20 %" if abs(miss) <= 20 else "MISS, beyond 20 %"
        print(f"{corner['name']}: first-cycle droop error, model {model:+.2f} ps, transistors "
              f"{figures['down20mv_first_ps']:+.2f} ps, {miss:+.1f} % ({verdict})", flush=True)
        failed += int(abs(miss) > 20)
    return failed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Supply droop in the locked transistor loop")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--settled", help="a loop bench log to start from, {corner} in its path")
    parser.add_argument("--hold", nargs="*", help="also run the fixed-V_c supply response, at these corners "
                        "or at every corner given")
    parser.add_argument("--only", choices=("droop", "hold"), help="run one kind of run only")
    parser.add_argument("--codes", choices=("vdd", "stimulus"), default="vdd",
                        help="supply of the static code levels: the stepped one, or the loop deck's stimulus supply")
    parser.add_argument("--model", help="a blocks bench log with the model's droop error, {corner} in its path")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at once")
    parser.add_argument("--replay", action="store_true",
                        help="read the droop runs already in the run folders, SLIP from the ipd replayed")
    options = parser.parse_args(arguments)
    started = time.time()

    # Read finished droop runs again, each with its ipd replayed
    if options.replay:
        if not options.settled:
            parser.error("--replay needs --settled for the bands and codes")
        jobs = [(spice.corner(name), *settled_from_log(options.settled.format(corner=name)), "droop", step)
                for step in STEPS_V for name in options.corners]
        failed = 0
        with ThreadPoolExecutor(options.workers) as pool:
            futures = [pool.submit(replay, job[0], f"droop-droop-{'down' if job[5] < 0 else 'up'}") for job in jobs]
            for job, future in zip(jobs, futures):
                try:
                    outcome = {**future.result(), "cpu_s": float("nan"), "minutes": float("nan")}
                except (spice.SimulationError, MeasureError, OSError) as error:
                    outcome = error
                failed += show(job, outcome, options.model)
        print(f"droop: {len(jobs)} runs read again, {failed} failed, {(time.time() - started) / 60:.1f} min", flush=True)
        return 1 if failed else 0

    # Settle every corner, then queue their runs on the workers
    holds = options.corners if options.hold == [] or options.only == "hold" else (options.hold or [])
    plans = [corner_jobs(name, options.settled, name in holds) for name in options.corners]

    # Queue the fixed-V_c runs first, as the longest, then the droops of every corner, then the rises
    queued = [(corner, band, pump, settled, kind, step)
              for index in range(max(len(jobs) for *_, jobs in plans))
              for corner, band, pump, settled, jobs in plans if index < len(jobs)
              for kind, step in [jobs[index]] if options.only in (None, kind)]
    failed = 0
    with ThreadPoolExecutor(options.workers) as pool:
        futures = [pool.submit(run_job, *job, options.codes) for job in queued]
        for job, future in zip(queued, futures):
            try:
                outcome = future.result()
            except (spice.SimulationError, MeasureError, KeyError) as error:
                outcome = error
            failed += show(job, outcome, options.model)
    print(f"droop: {len(queued)} runs, {failed} failed, {(time.time() - started) / 60:.1f} min", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
