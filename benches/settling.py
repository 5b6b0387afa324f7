"""Settling run"""

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockcheck  # noqa: E402
import loop  # noqa: E402
import measure as waveforms  # noqa: E402
import session  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402

ROOT = spice.ROOT
SOURCES = ("osc", "divider")
NDIV = 15
MAX_STEP = 5e-12
FINER_STEP = 2e-12
PHASE_ERROR = 10e-12
MAX_CYCLES = 40
CHECK_EVERY = 4
FIRST_PAUSE = 1.5e-9
# A short REF pulse times the reference path before the loop starts.
PROBE = 0.8e-9
PROBE_WIDTH = 0.3e-9
# C1 follows a preset step within about 2 ns.
PRESET_FOLLOW = 2.0e-9
SOURCE_MID = 7.5e-12
PAIR_WINDOW = 200e-12


STATE_PROBE = """pump and bias at rest
.include header.spice
.include cells.spice
VDD vdd 0 {{vdd}}
VCTRL vctrl 0 {vctrl}
IREF vdd iref 10u
xhigh 0 vdd 0 high INVx2_ASAP7_75t_R
xlow 0 vdd vdd low INVx2_ASAP7_75t_R
xbias vdd 0 iref vctrl high vbp vbn vbpcp vbncp bias
xcp vdd 0 low high low high vbpcp vbncp {codes} low low low low vctrl high vctrl cp
.options itl1=1000
.control
op
print all
.endc
.end
"""
STATE = re.compile(rf"(?m)^\s*(x(?:cp|bias)\.[\w.]+)\s*=\s*({spice.NUMBER})\s*$")


def rest_state(corner_name, pump, vctrl, label="loop-rest"):
    """Node voltages of the pump and bias at rest with VCTRL held, from an operating point.

    The pump's matching loop rings for about 30 ns from a cold start, far longer than the loop
    settles, so both runs start the pump's and bias's nodes from these values.
    """
    folder = spice.prepare(spice.workdir(label, corner_name), corner_name)
    deck = STATE_PROBE.format(vctrl=f"{vctrl:.6f}", codes=loop.bits(pump, 4))
    try:
        text, _ = spice.run(deck, folder, "rest", minutes=5)
    except spice.SimulationError as error:
        if "Transient op failed" not in str(error):
            raise

        # Shunt every node by 10 GOhm and try once more
        # At ff_m40c and PDAC 0 the pump's preset inverter leaves Newton with a singular matrix.
        # The shunts move floating inner nodes of off stacks, so they are used only where needed.
        print(f"  pump at rest: no operating point, running again with 10 GOhm shunts", flush=True)
        deck = deck.replace(".options itl1=1000", ".options itl1=1000 abstol=1e-10 vntol=1e-5 rshunt=1e10")
        text, _ = spice.run(deck, folder, "rest-shunted", minutes=5)
    state = {name.lower(): float(value) for name, value in STATE.findall(text)}
    if not any(name.startswith("xcp.") for name in state):
        raise spice.SimulationError("the pump's operating point printed no inner node")
    return state


def initial_lines(state, prefix=""):
    """.ic lines for the pump's and bias's nodes, under an instance prefix."""
    entries = [f"v({prefix}{name})={value:.6g}" for name, value in sorted(state.items())]
    return [".ic " + " ".join(entries[k:k + 6]) for k in range(0, len(entries), 6)]


def compile_models(folder):
    for name in SOURCES:
        target = Path(folder) / f"{name}.osdi"
        done = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not target.exists():
            raise spice.SimulationError(f"openvaf failed on {name}.va: {done.stdout}{done.stderr}")


def write_blocks(folder, fitted, corner, pump, initial=()):
    """Coded blocks and the fitted model instances' parameters."""
    fref = corner["params"]["fref_hz"]
    f0 = NDIV * fref
    low, preset, high = fitted["frequencies"]
    vlo, vpreset, vhi = fitted["volts"]
    mux = fitted["mux"] * fitted["frequencies"][1]
    lines = ["* coded blocks and fitted models for this run",
             f"xrefpath vdd 0 refin {loop.bits(int(loop.TRIM, 2), 6)} refp refn refd refpath",
             f"xcp vdd 0 up upb dn dnb vbpcp vbncp {loop.bits(pump, 4)} low low low preset vpre start vctrl cp",
             f".model oscmodel osc f0={f0:.10g} flo={low:.10g} fpreset={preset:.10g} fhi={high:.10g}",
             f"+ vlo={vlo:.6g} vpreset={vpreset:.6g} vhi={vhi:.6g} ks=0 vnominal={corner['vdd']}",
             f"+ mux={mux:.6g} start=0 outputs=0",
             f".model divmodel divider n={NDIV} f0={f0:.10g} start=0 mux={mux:.6g}",
             f"+ flop={fitted['flop']:.6g} gate={fitted['gate']:.6g} vnominal={corner['vdd']}",
             *initial,
             ".control", "pre_osdi " + " ".join(f"{name}.osdi" for name in SOURCES), ".endc"]
    (Path(folder) / "blocks.spice").write_text("\n".join(lines) + "\n")


def next_div(vectors, moment, fitted, f0, count):
    """Predicted times of the next DIV edges after moment, from the model's phase at the pause.

    DIV rises where the divider's copy of the phase, less the N3 offset and the flip-flop delay,
    crosses a whole number of N cycles.
    """
    mux = fitted["mux"] * fitted["frequencies"][1]
    stage = (0.5 - mux) / 3
    now = vectors["time"][-1]
    phase = f0 * now + vectors["v(pf)"][-1]
    frequency = f0 + 1e9 * vectors["v(fx)"][-1]
    offset = 3 * stage + f0 * fitted["flop"]
    whole = np.ceil((phase - offset + frequency * (moment - now)) / NDIV)
    targets = (whole + np.arange(count)) * NDIV + offset
    return now + (targets - phase) / frequency


def equilibrium(period, refd_after_refp, flop):
    """Ring frequency that puts DIV on REFD when the REF edge replaces the ring's edge."""
    return NDIV / (period + refd_after_refp - flop)


def refd_delay(vectors, source_edge, vdd):
    """REFP and REFD after a REF source edge (s)."""
    half = 0.5 * vdd
    refp = waveforms.crossings(vectors["time"], vectors["v(refp)"], half)
    refd = waveforms.crossings(vectors["time"], vectors["v(refd)"], half)
    refp, refd = refp[refp > source_edge], refd[refd > source_edge]
    if refp.size == 0 or refd.size == 0:
        raise spice.SimulationError("the first REF edge has not reached REFP and REFD")
    return refp[0] - (source_edge + SOURCE_MID), refd[0] - (source_edge + SOURCE_MID)


def lock_preset(fitted, target):
    """VCTRL at which the fitted oscillator runs at target (Hz).

    A fitted band without a lock voltage, or a curve that misses target inside the window, ends
    the bench, because a preset taken from elsewhere would settle a run at another point.
    """
    for name in ("volts", "frequencies"):
        if name not in fitted:
            raise spice.SimulationError(f"the fitted oscillator has no {name}, so no lock voltage")
    if not np.isfinite(fitted.get("lock_v", np.nan)):
        raise spice.SimulationError("the fitted oscillator has no lock voltage")
    try:
        curve = fit.quadratic(fitted["volts"], fitted["frequencies"])
    except fit.FitError as error:
        raise spice.SimulationError(f"no lock voltage: {error}") from error
    preset = fit.lock_voltage(curve, target)
    if preset is None:
        raise spice.SimulationError(f"no lock voltage: the fitted curve misses {target * 1e-9:.4f} GHz "
                                    f"between {fit.WINDOW[0]:.3f} and {fit.WINDOW[1]:.3f} V")
    return float(preset)


def settled_cycle(errors):
    """The cycle from which DIV - REFD has settled; a run that has not settled fails."""
    errors = waveforms._series("errors", errors, 2)
    settled = lockcheck.settled_at(errors)
    if settled is None:
        raise spice.SimulationError(
            f"the settling run has not settled in {errors.size} REF cycles (settle_settled = 0): the last "
            f"{min(lockcheck.SETTLE_HOLD, errors.size)} DIV - REFD (ps) "
            + " ".join(f"{error * 1e12:.2f}" for error in errors[-lockcheck.SETTLE_HOLD:])
            + f", not inside a {lockcheck.SETTLE_BAND * 1e12:g} ps band")
    return settled


def pulse(vdd, delay, width=1.0, period=2.0):
    return [0.0, vdd, delay, 15e-12, 15e-12, width, period]


def sample(vectors, moment, name):
    return float(np.interp(moment, vectors["time"], vectors[name]))


def measure(corner_name, fitted, pump, log=print, planned=None):
    """The settling run, run once more at a finer step limit where its time step collapses.

    planned, where given, is called with the REF path's delays to REFP and REFD and the VCTRL
    preset as soon as the run has timed them, so other runs can start on them.
    """
    try:
        return settle(corner_name, fitted, pump, MAX_STEP, log, planned)
    except spice.SimulationError as error:
        where = spice.collapsed(error)
        if where is None:
            raise
        log(f"settle: the time step collapsed{where} under a {MAX_STEP * 1e12:g} ps limit, "
            f"running again at {FINER_STEP * 1e12:g} ps")
        return settle(corner_name, fitted, pump, FINER_STEP, log, planned)


def settle(corner_name, fitted, pump, max_step, log=print, planned=None):
    """Settle the transistor pump, filter, bias, PFD and reference path around the fitted model.

    The codes are the bench's picks (band from the ring bench's search, PDAC from the pump code
    nearest g = 0.20, mid TRIM), since mdll_ctrl is not co-simulated with the circuits.
    """
    corner = spice.corner(corner_name)
    started = time.time()
    vdd = corner["vdd"]
    period = 1 / corner["params"]["fref_hz"]
    f0 = NDIV / period
    folder = spice.prepare(spice.workdir("loop-settle", corner["name"]), corner["name"])
    compile_models(folder)
    if not np.isfinite(fitted.get("lock_v", np.nan)):
        raise spice.SimulationError("the fitted oscillator has no lock voltage")
    preset = fitted["lock_v"]
    state = rest_state(corner["name"], pump, preset)
    write_blocks(folder, fitted, corner, pump, initial_lines(state))
    params = {"vpre": f"{preset:.6f}", "max_step": f"{max_step:g}", "ref_delay": f"{PROBE:g}",
              "ref_width": f"{PROBE_WIDTH:g}", "stop_time": f"{FIRST_PAUSE + (MAX_CYCLES + 4) * period:g}"}
    deck = (spice.ROOT / "benches" / "settle.sp").read_text()
    lines = [f".param {key}={value}" for key, value in params.items()]
    deck, found = re.subn(r"(?im)^\.end\s*$", "\n".join(lines + [".end"]), deck, count=1)
    if not found:
        raise spice.SimulationError("settle.sp has no .end line")

    with session.Session(deck, folder, "settle", minutes=30) as run:
        # Time the reference path on a short probe edge, then preset VCTRL to the equilibrium
        run.run_to(FIRST_PAUSE)
        vectors = run.vectors()
        path_refp, path_refd = refd_delay(vectors, PROBE, vdd)
        target = equilibrium(period, path_refd - path_refp, fitted["flop"])
        preset = lock_preset(fitted, target)
        run.alter("@vpre[dc]", preset)
        if planned is not None:
            planned(path_refp, path_refd, preset)

        # Pair a REF edge with a DIV edge once C1 has followed, with the pump and injection off
        edges = next_div(vectors, FIRST_PAUSE + PRESET_FOLLOW, fitted, f0, 2)
        source = edges[0] - path_refd - SOURCE_MID
        run.alter("@vref[pulse]", pulse(vdd, source, 0.5 * period - 15e-12, period))

        # Predict the next DIV edge again and place REFD at the phase error before it
        run.run_to(max(edges[0], source + SOURCE_MID + path_refd) + 0.1e-9)
        vectors = run.vectors()
        first = next_div(vectors, vectors["time"][-1] + 0.5 * period, fitted, f0, 1)[0] - PHASE_ERROR
        moved = first - period - path_refd - SOURCE_MID
        if abs(moved - source) > 0.1e-9:
            raise spice.SimulationError(f"the REF edge moves {abs(moved - source) * 1e12:.0f} ps to "
                                        "meet the phase error")
        run.alter("@vref[pulse]", pulse(vdd, moved, 0.5 * period - 15e-12, period))
        switch = first - 0.5 * period
        run.alter("@vstart[pulse]", pulse(vdd, switch))
        run.alter("@vinject[pulse]", pulse(vdd, switch))
        log(f"settle: REF path {path_refp * 1e12:.1f} ps to REFP, {path_refd * 1e12:.1f} ps to REFD; "
            f"VCTRL preset {preset:.4f} V for {target * 1e-9:.4f} GHz; first injection at "
            f"{first * 1e9:.4f} ns with DIV {PHASE_ERROR * 1e12:.0f} ps late")

        # Run on in groups of cycles until the error settles
        cycles, settled, errors = 0, None, np.array([])
        while cycles < MAX_CYCLES:
            cycles = min(cycles + CHECK_EVERY, MAX_CYCLES)
            run.run_to(first + (cycles - 0.5) * period)
            vectors = run.vectors()
            refd = waveforms.crossings(vectors["time"], vectors["v(refd)"], 0.5 * vdd)
            div = waveforms.crossings(vectors["time"], vectors["v(div)"], 0.5 * vdd)
            refd = refd[refd > first - 0.5 * period]
            errors = lockcheck.cycle_errors(refd, div, PAIR_WINDOW)
            settled = lockcheck.settled_at(errors)
            log(f"settle: {errors.size} cycles, DIV - REFD " + " ".join(f"{e * 1e12:.2f}" for e in errors[-CHECK_EVERY:])
                + (f" ps, settled from cycle {settled}" if settled is not None else " ps"))
            if settled is not None:
                break
        cpu, steps = run.cpu_seconds(), run.steps()
    settled = settled_cycle(errors)

    # Take VCTRL and the filter's inner node in the quiet time before the last REFD edge
    quiet = refd[-1] - 0.25 * period
    held = errors[settled:]
    figures = {
        "settle_error_ps": float(np.mean(held) * 1e12),
        "settle_first_error_ps": float(errors[0] * 1e12),
        "settle_vctrl_v": sample(vectors, quiet, "v(vctrl)"),
        "settle_zero_v": sample(vectors, quiet, "v(xlpf.zero)"),
        "settle_preset_v": preset,
        "settle_settled": 1.0,
        "settle_cycles": float(settled),
        "settle_ref_cycles": float(errors.size),
        "settle_refp_path_ps": path_refp * 1e12,
        "settle_refd_path_ps": path_refd * 1e12,
        "settle_steps": float(steps),
        "settle_step_limit_ps": max_step * 1e12,
        "settle_cpu_s": cpu,
        "settle_minutes": (time.time() - started) / 60,
    }
    log(f"settle: settled after {errors.size} REF cycles, "
        f"DIV - REFD {figures['settle_error_ps']:.2f} ps, VCTRL {figures['settle_vctrl_v']:.4f} V "
        f"(preset {preset:.4f} V), {steps} steps, {cpu:.0f} s CPU")
    return figures, {"errors": errors}
