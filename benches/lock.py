"""Loop lock bench"""

import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import behavioural  # noqa: E402
import fitting  # noqa: E402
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
# INJ_EN is raised this long before the first injection, so selgen's retiming arms that cycle.
ARM_LEAD = 1.0e-9
# The first REFD edge follows its DIV edge, so the PFD, whose DN is held by the DIV edges of the
# free run, ends the pair idle when the pump starts half a cycle later.
START_LAG = 10e-12
SOURCE_MID = settling.SOURCE_MID
PAIR_WINDOW = 200e-12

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

def deck(folder, preset, stop):
    text = (spice.ROOT / "benches" / "loop.sp").read_text()
    params = {"vpre": f"{preset:.6f}", "max_step": STEP, "stop_time": f"{stop:g}"}
    lines = [f".param {key}={value}" for key, value in params.items()]
    text, found = re.subn(r"(?im)^\.end\s*$", "\n".join(lines + [".end"]), text, count=1)
    if not found:
        raise spice.SimulationError("loop.sp has no .end line")
    return text


def first_injection(run, corner, period, path_refd):
    """Pause after power-up until the ring runs and DIV has risen; plan the first injection.

    Returns the DIV edge that the first injection replaces (predicted from the free-running ring)
    and the REF source delay that puts REFD START_LAG after it.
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
    step = NDIV * ring_period
    now = vectors["time"][-1]
    chosen = div[-1] + step * np.arange(1, 4)
    chosen = float(chosen[chosen > now + ARM_LEAD][0])
    source = chosen + START_LAG - path_refd - SOURCE_MID
    return now, chosen, source, ring_period


def transistor_run(corner, band, pump, settled, log=print):
    """Ten REF cycles of the whole core on transistors, started in lock from the settling run."""
    started = time.time()
    vdd = corner["vdd"]
    half = 0.5 * vdd
    period = 1 / corner["params"]["fref_hz"]
    step_size = float(corner["params"]["phase_step_s"])
    folder = spice.prepare(spice.workdir("loop-transistor", corner["name"]), corner["name"])
    loop.write_cells(folder)
    vctrl, zero = settled["settle_vctrl_v"], settled["settle_zero_v"]
    state = settling.rest_state(corner["name"], pump, vctrl)
    loop.write_core(folder, f"{band:05b}", pump, NDIV, CONTROLS,
                    SOURCES + [f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlpf.zero)={zero:.6f}"]
                    + settling.initial_lines(state, "xcore."))
    limit = FIRST_PAUSE + (CYCLES + 3) * period
    path_refd = settled["settle_refd_path_ps"] * 1e-12

    with session.Session(deck(folder, vctrl, limit), folder, "transistor", minutes=40) as run:
        # Free-run to a DIV edge, then arm injection and place REF
        now, chosen, source, ring_period = first_injection(run, corner, period, path_refd)
        refd_first = source + SOURCE_MID + path_refd
        run.alter("@vinject[pulse]", [0.0, vdd, now + 50e-12, 15e-12, 15e-12, 1.0, 2.0])
        run.alter("@vref[pulse]", ref_pulse(vdd, source, period))
        run.alter("@vrun[pulse]", [0.0, vdd, refd_first + 0.5 * period, 15e-12, 15e-12, 1.0, 2.0])
        log(f"transistor: free run to {now * 1e9:.3f} ns, ring period {ring_period * 1e12:.2f} ps; "
            f"first injection on the DIV edge due at {chosen * 1e9:.4f} ns")

        # Check that the PFD is idle when the pump starts
        run.run_to(refd_first + 0.5 * period - 20e-12)
        vectors = run.vectors()
        up, dn = vectors["v(xcore.up)"][-1], vectors["v(xcore.dn)"][-1]
        if max(up, dn) > half:
            raise spice.SimulationError(f"the PFD is not idle when the pump starts (UP {up:.2f} V, "
                                        f"DN {dn:.2f} V)")

        # Step the REF phase while REF is low before the step edge
        run.run_to(source + (STEP_CYCLE - 0.25) * period)
        run.alter("@vref[pulse]", ref_pulse(vdd, source + step_size, period))

        # Run the response
        stop = source + (CYCLES - 0.5) * period
        run.run_to(stop)
        vectors = run.vectors()
        cpu, steps = run.cpu_seconds(), run.steps()

    # Pair DIV with REFD from the first injection on
    refp = edges(vectors, "v(xcore.refp)", half)
    refd = edges(vectors, "v(xcore.refd)", half)
    div = edges(vectors, "v(xcore.div)", half)
    refp, refd = refp[refp > source], refd[refd > source]
    if refd.size < CYCLES or refp.size < CYCLES:
        raise spice.SimulationError(f"{refd.size} REFD edges in a run of {CYCLES} REF cycles")
    refp, refd = refp[:CYCLES], refd[:CYCLES]
    errors = lockcheck.cycle_errors(refd, div, PAIR_WINDOW)
    vctrl_at = behavioural.vctrl_samples(vectors["time"], vectors["v(xcore.vctrl)"], refd, period)

    # Count ring edges and time the injected cycle over the counted cycles
    rise = edges(vectors, "v(clkout)", half)
    fall = edges(vectors, "v(clkout)", half, "fall")
    bounds = refp[COUNTED[0]:COUNTED[-1] + 2]
    counts = lockcheck.cycle_counts(rise, bounds, NDIV)
    count_ok = lockcheck.count_ok(counts, NDIV)
    jitter = waveforms.injected_cycle_dj(rise, bounds[:-1], NDIV, delay=0.0)
    power = waveforms.power_mw(vectors["time"], vectors["i(vdd)"], vdd, bounds[0], bounds[-1])
    merged = np.sort(np.concatenate([rise, fall]))
    merged = merged[(merged > bounds[0]) & (merged < bounds[-1])]
    shortest = float(np.diff(merged).min() / (period / NDIV))

    # Judge the first correction and the loop gain about the pre-step value
    pre = float(np.mean(errors[COUNTED[0]:COUNTED[-1] + 1]))
    pre_vctrl = float(np.mean(vctrl_at[COUNTED[0]:COUNTED[-1] + 1]))
    sign = lockcheck.first_correction(errors[STEP_CYCLE], errors[STEP_CYCLE + 1], pre)
    gain = agreement.loop_gain(errors[STEP_CYCLE:], pre)

    figures = {
        "locked": float(count_ok and sign == 1.0),
        "count_ok": float(count_ok),
        "sign_ok": sign,
        "dj_ps": jitter["dj_ps"],
        "dj_signed_ps": jitter["dj_signed_ps"],
        "power_mw": power,
        "g_loop": gain,
        "min_half_period_ratio": shortest,
        "transistor_start_error_ps": float(errors[0] * 1e12),
        "transistor_pre_error_ps": float(pre * 1e12),
        "transistor_step_error_ps": float(errors[STEP_CYCLE] * 1e12),
        "transistor_first_correction_ps": float((errors[STEP_CYCLE + 1] - pre) * 1e12),
        "transistor_pre_vctrl_v": pre_vctrl,
        "transistor_refp_path_ps": float((refp[0] - source - SOURCE_MID) * 1e12),
        "transistor_steps": float(steps),
        "transistor_cpu_s": cpu,
        "transistor_ref_cycles": float(stop / period),
        "transistor_minutes": (time.time() - started) / 60,
    }
    response = {"errors_s": errors[STEP_CYCLE:], "vctrl_v": vctrl_at[STEP_CYCLE:],
                "pre_error_s": pre, "pre_vctrl_v": pre_vctrl}
    log("transistor: DIV - REFD (ps) " + " ".join(f"{e * 1e12:.2f}" for e in errors)
        + f"; counts {counts.tolist()}, first correction {figures['transistor_first_correction_ps']:+.2f} ps "
        f"after a {figures['transistor_step_error_ps'] - figures['transistor_pre_error_ps']:+.2f} ps step cycle, "
        f"g_loop {gain:.3f}, DJ {jitter['dj_ps']:.2f} ps, {power:.3f} mW, {steps} steps, {cpu:.0f} s CPU")
    return figures, response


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

    # Run the N = 8 start and the model's side beside the two runs, one simulation at a time
    side = {}

    def beside():
        try:
            side["slow"] = fitting.slow_check(corner["name"], search)
            if with_model:
                begun = time.time()
                side["figures"] = agreement.model_figures(corner["name"], band, pump, log=log)
                side["step"] = agreement.model_step(corner["name"], side["figures"], band, pump, log=log)
                side["minutes"] = (time.time() - begun) / 60
        except Exception as error:  # noqa: BLE001
            side["error"] = error

    worker = threading.Thread(target=beside)
    worker.start()

    # Settle on the model's oscillator, then run the transistors from there
    try:
        settled, _ = settling.measure(corner["name"], fitted, pump, log=log)
        figures.update(settled)
        transistor, response = transistor_run(corner, band, pump, settled, log=log)
        figures.update(transistor)
    finally:
        worker.join()
    if "error" in side:
        raise side["error"]
    figures.update(side["slow"])

    # Compare the step responses
    if with_model:
        compared = agreement.step_error(response, side["step"])
        figures.update({"step_err_pct": compared["step_err_pct"],
                        "vctrl_err_pct": compared["vctrl_err_pct"],
                        "div_err_pct": compared["div_err_pct"],
                        "g_model": float(side["step"]["g"]),
                        "model_minutes": side["minutes"]})
    figures["minutes"] = (time.time() - started) / 60
    return figures


def full(corner_name=None):
    """The whole transistor loop from the tune pass on, at the 2 ps step."""
    corner = spice.corner(corner_name)
    started = time.time()
    folder = spice.workdir("loop-transistors", corner["name"])
    figures = loop.measure(corner["name"], folder, step=STEP)
    figures["step_limit_ps"] = loop.picoseconds(STEP)
    figures["measure_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    whole = "--full" in arguments
    model_side = "--no-model" not in arguments
    names = [argument for argument in arguments if not argument.startswith("--")]
    name = names[0] if names else "tt_25c"
    result = full(name) if whole else measure(name, with_model=model_side)
    for key, value in result.items():
        if not isinstance(value, (list, tuple, dict)):
            print(f"{key} = {value:.6g}")
