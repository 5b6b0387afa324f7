"""Model side of the step comparison"""

import contextlib
import sys
import time
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402
import behavioural  # noqa: E402
import cp  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import pump_offset  # noqa: E402
import refpath  # noqa: E402
import ring  # noqa: E402
import selgen  # noqa: E402
import spice  # noqa: E402

# The transistor run samples its VCTRL with the model's own sampler
from behavioural import vctrl_samples  # noqa: E402, F401

RESPONSE_KEYS = ("errors_s", "vctrl_v", "pre_error_s", "pre_vctrl_v")
CORRECTION_FLOOR = 0.05e-12
SELGEN_RUN = "n15"
CLOCK_CYCLES = 2
PATH_CYCLES = 3

# The band is tuned 25 mV either side of the preset, where band search leaves the lock point, so
# the model's parabola has the local K_f. Through 0.200, 0.325 and 0.450 V it came out 11 to 13 %
# steeper at the lock point, at tt_25c and ss_125c.
TUNING_VOLTS = (0.300, 0.325, 0.350)

# The core runs that time the injected edge and K_f move the first injection's DIV - REFD by
# INJECTION_STEP and the ring by about CORE_DRIFT over a REF cycle, with the pump off.
INJECTION_STEP = -20e-12
CORE_DRIFT = 10e-12
SMALLEST_LEAD = 5e-12
SMALLEST_VOLTS = 0.5e-3
CORE_CONTROLS = "inject low low low low low low run_preset low high"

# One ring run gives the tuning points and K_s. The first segment starts from 0 V and waits for
# the bias, the later ones for VBP after a VCTRL step.
RING_VOLTS = (TUNING_VOLTS[1], TUNING_VOLTS[1], TUNING_VOLTS[0], TUNING_VOLTS[2])
RING_SEGMENTS = ((2.4e-9, 1.2e-9), (1.4e-9, 0.7e-9), (1.4e-9, 0.7e-9), (1.3e-9, 0.65e-9))


# Comparison

def loop_gain(errors_s, pre_error_s):
    """Per-cycle g of the loop from DIV - REFD of each REF cycle, the step cycle first.

    The step cycle carries the step that injection passes straight through, so the decay is read
    from the first correction on, about the pre-step value, as the least-squares ratio of each
    cycle to the one before. The largest cycles weigh most, so a tail lost in noise barely moves g.
    """
    errors = measure._series("errors_s", errors_s, 4)
    pre = measure._number("pre_error_s", pre_error_s)
    response = errors[1:] - pre
    if abs(response[0]) < CORRECTION_FLOOR:
        raise measure.MeasureError(f"the first correction is {response[0] * 1e12:.3f} ps, "
                                   f"below {CORRECTION_FLOOR * 1e12:g} ps")
    now, after = response[:-1], response[1:]
    return 1.0 - float(np.dot(now, after) / np.dot(now, now))


def _deviations(record, source):
    """VCTRL's deviation from the step cycle on and DIV - REFD's from the first correction on."""
    if not isinstance(record, Mapping):
        raise measure.MeasureError(f"the {source} response is not a record")
    missing = [key for key in RESPONSE_KEYS if key not in record]
    if missing:
        raise measure.MeasureError(f"the {source} response lacks {', '.join(missing)}")
    errors = measure._series(f"{source} errors_s", record["errors_s"], 2)
    vctrl = measure._series(f"{source} vctrl_v", record["vctrl_v"], 1)
    pre_error = measure._number(f"{source} pre_error_s", record["pre_error_s"])
    pre_vctrl = measure._number(f"{source} pre_vctrl_v", record["pre_vctrl_v"])
    return vctrl - pre_vctrl, errors[1:] - pre_error


def difference_pct(transistor, model, name):
    """Largest |transistor - model| over the shorter record, in per cent of the transistors' peak."""
    length = min(transistor.size, model.size)
    transistor, model = transistor[:length], model[:length]
    peak = float(np.max(np.abs(transistor)))
    if not peak > 0:
        raise measure.MeasureError(f"the transistors' {name} deviation has no peak to compare against")
    return 100.0 * float(np.max(np.abs(transistor - model))) / peak


def step_error(transistor, model):
    """VCTRL and DIV - REFD differences of the two step responses, and the larger of them."""
    transistor_vctrl, transistor_div = _deviations(transistor, "transistor")
    model_vctrl, model_div = _deviations(model, "model")
    vctrl = difference_pct(transistor_vctrl, model_vctrl, "VCTRL")
    div = difference_pct(transistor_div, model_div, "DIV - REFD")
    return {"vctrl_err_pct": vctrl, "div_err_pct": div, "step_err_pct": max(vctrl, div)}


# Injection on the core

def core_injection(base, late, raised, period):
    """Mux slope and K_f at the lock point from three core runs with the pump off.

    Each run gives DIV - REFD of the first injection's cycle and of the next, and VCTRL. With
    the pump off the second cycle is e2 = c - s e1 - T K_f V, where e1 is the ring's own edge
    against REF at the injection and s the injected edge's shift a ps of the ring's lead. base
    and late differ in where REF meets the ring, base and raised in VCTRL.
    """
    values = {}
    for name, found in (("base", base), ("late", late), ("raised", raised)):
        if not isinstance(found, Mapping) or "errors" not in found or "vctrl" not in found:
            raise measure.MeasureError(f"the {name} core run lacks its errors or VCTRL")
        errors = measure._series(f"{name} errors", found["errors"], 2)
        vctrl = measure._series(f"{name} vctrl", found["vctrl"], 1)
        values[name] = (float(errors[0]), float(errors[1]), float(np.mean(vctrl)))
    period = measure._number("period", period)
    if not period > 0:
        raise measure.MeasureError(f"the REF period must be positive, not {period:g}")
    (first, second, volts), (late_first, late_second, _), (raised_first, raised_second, raised_volts) = \
        values["base"], values["late"], values["raised"]
    if abs(late_first - first) < SMALLEST_LEAD:
        raise measure.MeasureError(f"the injections lie {(late_first - first) * 1e12:.2f} ps apart, "
                                   f"too close for a slope")
    slope = -(late_second - second) / (late_first - first)
    if abs(raised_volts - volts) < SMALLEST_VOLTS:
        raise measure.MeasureError(f"the runs' VCTRL lie {(raised_volts - volts) * 1e3:.3f} mV apart, "
                                   "too close for K_f")
    kf = -((raised_second - second) + slope * (raised_first - first)) / (period * (raised_volts - volts))
    if not kf > 0:
        raise measure.MeasureError(f"the ring slows as VCTRL rises (K_f {kf:.3f} /V)")
    return {"core_mux_slope": slope, "core_kf_per_v": kf}


def core_run(corner, band, pump, volt, target, path_refd, label, log=print):
    """The core from power-up, pump off, to the cycle after its first injection at target."""
    import lock
    import loop
    import settling
    state = settling.rest_state(corner["name"], pump, volt, f"agree-rest-{label}")
    folder = spice.prepare(spice.workdir(f"agree-core-{label}", corner["name"]), corner["name"])
    loop.write_cells(folder)
    loop.write_core(folder, f"{band:05b}", pump, lock.NDIV, CORE_CONTROLS,
                    lock.SOURCES + [f".ic v(xcore.vctrl)={volt:.6f} v(xcore.xlpf.zero)={volt:.6f}"]
                    + settling.initial_lines(state, "xcore."))
    found = lock.drive(corner, folder, lock.deck(volt, lock.run_limit(corner)), f"core-{label}", path_refd,
                       target, False, log, cycles=lock.PROBE_CYCLES)
    _, refd, errors, vctrl = lock.cycles_of(found, corner, lock.PROBE_CYCLES)
    path = float(refd[0] - found["source"] - lock.SOURCE_MID)
    log(f"agreement: core {label} at {volt * 1e3:.3f} mV, pump off, DIV - REFD (ps) "
        + " ".join(f"{e * 1e12:.2f}" for e in errors) + ", VCTRL (mV) "
        + " ".join(f"{v * 1e3:.3f}" for v in vctrl) + f", REFD path {path * 1e12:.1f} ps")
    return {"errors": errors, "vctrl": vctrl, "path": path}


def injection_figures(corner_name, band, pump, volt, kf_guess, path_guess, log=print):
    """The injected edge's slope and K_f at the core's lock point, from three core runs.

    The first run finds the REF path, so the other two meet the ring where the step cycle does.
    """
    corner = spice.corner(corner_name)
    period = 1 / float(corner["params"]["fref_hz"])
    base = core_run(corner, band, pump, volt, 0.0, path_guess, "base", log)
    target = float(base["errors"][0]) + INJECTION_STEP
    raised = volt + CORE_DRIFT / (period * kf_guess)
    with ThreadPoolExecutor(2) as pool:
        late = pool.submit(core_run, corner, band, pump, volt, target, base["path"], "late", log)
        faster = pool.submit(core_run, corner, band, pump, raised, float(base["errors"][0]), base["path"],
                             "raised", log)
        late, faster = late.result(), faster.result()
    figures = core_injection(base, late, faster, period)
    log(f"agreement: injected edge {figures['core_mux_slope'] * 1e3:+.1f} fs a ps of the ring's lead, "
        f"K_f {figures['core_kf_per_v']:.3f} /V at {volt:.4f} V (core, pump off)")
    return figures


# Block figures

def band_figures(band, frequencies, volts=TUNING_VOLTS):
    """The band's tuning points in GHz and their control voltages, under the names the fit reads."""
    values = measure._series(f"band {band:02d} frequencies", frequencies, 3)
    volts = measure._series(f"band {band:02d} voltages", volts, 3)
    if values.size != 3 or volts.size != 3:
        raise measure.MeasureError(f"band {band:02d} needs three tuning points, not {values.size} at {volts.size} voltages")
    figures = {}
    for point, value, volt in zip(("lo", "preset", "hi"), values, volts):
        figures[f"ring_band{band:02d}_{point}_ghz"] = float(value) / 1e9
        figures[f"ring_band{band:02d}_{point}_v"] = float(volt)
    return figures


def pump_figures(points, grids, code):
    """I_cp up and down and I_acq at the pump code, and I_cp at every code, in uA."""
    if not 0 <= code < cp.CODES:
        raise measure.MeasureError(f"PDAC code {code!r} is outside 0 to {cp.CODES - 1}")
    up = cp.at_centre(points, -grids["up"])
    down = cp.at_centre(points, grids["down"])
    acquire = (cp.at_centre(points, -grids["acq_up"]) + cp.at_centre(points, grids["acq_down"])) / 2
    figures = {"cp_icp_up_ua": float(up[code]), "cp_icp_dn_ua": float(down[code]),
               "cp_iacq_ua": float(acquire[code])}
    figures |= {f"cp_icp_code{index:02d}_ua": float(value) for index, value in enumerate((up + down) / 2)}
    figures |= {f"cp_{name}": value for name, value in cp.level_figures(points, grids, (up + down) / 2).items()}
    return figures


def ring_run(folders, band):
    """Frequencies at the preset, at the preset with the supply raised, and 25 mV below and above it."""
    speed = ring.CORNER_SPEED.get(folders.corner_name, max(ring.CORNER_SPEED.values()))
    step = min(ring.time_step(speed * ring.TT_HIGH_GHZ[band] * 1e9),
               ring.STEP_CEILING.get(folders.corner_name, 1.0))
    params = {**ring.segment_params(RING_SEGMENTS, RING_VOLTS), **ring.code_bits(band)}
    for _ in range(2):
        raw, step = ring.run_tune(folders, f"band{band:02d}", step, dvdd=ring.KS_STEP, **params)
        try:
            found = ring.segment_frequencies(spice.read_raw(raw), RING_SEGMENTS)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band:02d}: {error}") from None

        # Rerun once at a finer step where the band ran faster than its guess
        needed = ring.time_step(max(found))
        if needed >= step:
            return found
        step = needed
    return found


def ring_figures(corner_name, band, target_hz, log=print, mux_delay=None):
    """The band's tuning, K_s at the preset and the mux delay (ps), from two short runs.

    A mux delay already measured in this band is taken as given.
    """
    folders = ring.Folders(["agree-ring"], corner_name)
    nominal, raised, low, high = ring_run(folders, band)
    found = [low, nominal, high]
    figures = band_figures(band, found)
    curve = fit.quadratic(TUNING_VOLTS, found)
    control = fit.lock_voltage(curve, target_hz)
    if control is None or not TUNING_VOLTS[0] <= control <= TUNING_VOLTS[-1]:
        raise spice.SimulationError(f"band {band:02d} does not reach {target_hz / 1e9:.4f} GHz between "
                                    f"{TUNING_VOLTS[0]:.3f} and {TUNING_VOLTS[-1]:.3f} V")
    if mux_delay is None:
        mux_delay = ring.mux_delay(folders, band)

    # The lock frequency is the target, which the fitted curve reaches at the lock voltage.
    figures |= {"ring_lock_band": float(band), "ring_lock_vctrl": control,
                "ring_ks_per_v": (raised - nominal) / ring.KS_STEP / nominal,
                "ring_kf_per_v": fit.gain(curve, control), "ring_lock_ghz": target_hz / 1e9,
                "ring_mux_delay_ps": mux_delay}
    log(f"agreement: band {band:02d} {' / '.join(f'{value / 1e9:.3f}' for value in found)} GHz, "
        f"lock {control:.4f} V, K_f {figures['ring_kf_per_v']:.2f} /V, K_s {figures['ring_ks_per_v']:.3f} /V "
        f"at {RING_VOLTS[0]:.3f} V, mux {mux_delay:.2f} ps")
    return figures


def pump_currents(corner_name, code, log=print, grid=None):
    """I_cp and I_acq at the code, from the matching deck's grids where given or from a run of it."""
    if grid is None:
        folder = spice.prepare(spice.workdir("agree-cp", corner_name), corner_name)
        _, raw = spice.bench("cp_match.sp", folder)
        vectors = spice.read_raw(raw)
        grid = cp.probe_grid(vectors, cp.MATCH_PROBES, spice.corner(corner_name)["vdd"], "cp_match.sp")
    points, grids = grid
    figures = pump_figures(points, grids, code)
    log(f"agreement: PDAC {code}, I_cp up {figures['cp_icp_up_ua']:.2f} uA, down "
        f"{figures['cp_icp_dn_ua']:.2f} uA, I_acq {figures['cp_iacq_ua']:.2f} uA")
    return figures


def pump_charge(corner_name, code, vctrl, log=print):
    """The pump's net charge a REF cycle at lock, at the code and the lock point's VCTRL."""
    charge = pump_offset.cycle_charge(corner_name, code, vctrl)
    log(f"agreement: PDAC {code} at {vctrl:.4f} V leaves {charge * 1e15:.4f} fC a REF cycle at lock")
    return {f"cp_q_cycle_code{code:02d}_fc": charge * 1e15}


def detector_reset(corner_name, log=print):
    entry = spice.corner(corner_name)
    folder = spice.prepare(spice.workdir("agree-pfd", corner_name), corner_name)
    period = 1 / entry["params"]["fref_hz"]
    _, raw = spice.bench("pfd_phase.sp", folder)
    found = pfd.figures_from(spice.read_raw(raw), entry["vdd"], period, 2 * period)
    log(f"agreement: PFD reset {found['reset_ps']:.2f} ps")
    return {"pfd_reset_ps": found["reset_ps"]}


def select_delays(corner_name, log=print, found=None):
    """DIV flip-flop and SEL gate delays at N = 15, 4.6875 GHz, from the select deck's run where given."""
    if found is None:
        folder = spice.prepare(spice.workdir("agree-selgen", corner_name), corner_name)
        label, frequency, code = next(run for run in selgen.RUNS if run[0] == SELGEN_RUN)
        found = selgen.run(folder, spice.corner(corner_name)["name"], label, frequency, code)
    missing = [key for key in ("tff", "gate", "count_ok") if key not in found]
    if missing:
        raise measure.MeasureError(f"the select run lacks {', '.join(missing)}")
    log(f"agreement: DIV flip-flop {found['tff']:.2f} ps, SEL gate {found['gate']:.2f} ps")
    return {"selgen_div_tff_ps": found["tff"], "selgen_sel_gate_ps": found["gate"],
            "selgen_sel_div_count_ok": float(found["count_ok"])}


def code_path(vectors, vdd, period=refpath.SWEEP_PERIOD, cycles=PATH_CYCLES, after_input=False):
    """REFD's delay less REFP's (ps), each the mean over the measured REF edges of a run at one code.

    With after_input, REFD's delay after the reference input is given as well.
    """
    measure.require(vectors, ["time", "v(refin)", "v(refd)", "v(refp)"], "refpath_code.sp")
    stamp = vectors["time"]
    half = vdd / 2
    rises = measure.crossings(stamp, vectors["v(refin)"], half)
    first = rises[rises > 2 * period - period / 4]
    if first.size < cycles:
        raise measure.MeasureError(f"{first.size} reference edges in the run, {cycles} are needed")
    first = first[:cycles]
    refd = measure.following(first, measure.crossings(stamp, vectors["v(refd)"], half), period / 2)
    refp = measure.following(first, measure.crossings(stamp, vectors["v(refp)"], half), period / 2)
    if not (np.all(np.isfinite(refd)) and np.all(np.isfinite(refp))):
        raise measure.MeasureError("REFD or REFP misses a reference edge")
    difference = float(np.mean(refd - first) - np.mean(refp - first)) * 1e12
    if after_input:
        return difference, float(np.mean(refd - first)) * 1e12
    return difference


def reference_path(corner_name, log=print):
    """REFD after REFP at mid TRIM and the clock buffer's delay.

    The delay line is held at the mid code rather than swept, because the model is not trimmed here.
    """
    vdd = spice.corner(corner_name)["vdd"]
    folder = spice.prepare(spice.workdir("agree-refpath", corner_name), corner_name)
    bits = {f"bit{bit}": refpath.MID_CODE >> bit & 1 for bit in range(6)}
    _, raw = spice.bench("refpath_code.sp", folder, cycles=PATH_CYCLES, **bits)
    path, after_input = code_path(spice.read_raw(raw), vdd, after_input=True)
    text, _ = spice.bench("clkbuf_drive.sp", folder, cycles=CLOCK_CYCLES)
    clock = refpath.clock_figures(spice.measures(text), vdd)
    log(f"agreement: REFD after REFP {path:.2f} ps at mid TRIM, clock buffer {clock['clkbuf_delay_rise_ps']:.2f} ps")
    return {"refpath_refd_minus_refp_mid_ps": path, "refpath_refd_after_input_ps": after_input,
            "refpath_clkbuf_delay_rise_ps": clock["clkbuf_delay_rise_ps"]}


def model_figures(corner_name, band, pump_code, log=print, fitted=None):
    """Block figures that the model needs for one lock band and pump code, one run at a time.

    fitted is the fitting pass's record. Its mux delay (where measured in this band), select run
    and pump grids come from the same decks at the same corner, so they are not run again.
    """
    corner = spice.corner(corner_name)
    band, pump_code = int(band), int(pump_code)
    target = float(corner["params"]["nmax"]) * float(corner["params"]["fref_hz"])
    fitted = fitted or {}
    mux = fitted["mux"] * 1e12 if fitted.get("mux_band") == band else None
    select = fitted.get("select")
    if select is not None and not same_select_run(select):
        select = None
    grid = fitted.get("pump_grid")
    started = time.time()
    reused = [name for name, value in (("mux delay", mux), ("select run", select), ("pump grids", grid))
              if value is not None]
    log(f"agreement: block figures for band {band:02d}, PDAC {pump_code} at {corner['name']}"
        + (f", with the fitting pass's {', '.join(reused)}" if reused else ""))

    # Run the blocks one after another
    figures = {}
    control = fitted.get("lock_v", pump_offset.CENTRE)
    steps = [("ring", lambda: ring_figures(corner["name"], band, target, log, mux)),
             ("cp", lambda: pump_currents(corner["name"], pump_code, log, grid)),
             ("cp offset", lambda: pump_charge(corner["name"], pump_code, control, log)),
             ("pfd", lambda: detector_reset(corner["name"], log)),
             ("selgen", lambda: select_delays(corner["name"], log, select)),
             ("refpath", lambda: reference_path(corner["name"], log))]
    for name, step in steps:
        began = time.time()
        try:
            figures |= step()
        except measure.MeasureError as error:
            raise spice.SimulationError(f"{name} for the model at {corner['name']}: {error}") from error
        log(f"agreement: {name} done in {time.time() - began:.0f} s")

    # Time the injected edge and K_f on the core at its lock point
    # The core's REF input passes two inverters ahead of the reference path, so the first run is
    # aimed from the path deck alone and the other two from the path that the first run shows.
    if "lock_v" in fitted and "kf_per_v" in fitted:
        began = time.time()
        try:
            found = injection_figures(corner["name"], band, pump_code, float(fitted["lock_v"]),
                                      float(fitted["kf_per_v"]), figures["refpath_refd_after_input_ps"] * 1e-12, log)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"core injection for the model at {corner['name']}: {error}") from error
        figures |= found | {"ring_n15_band": float(band), "ring_n15_kf_per_v": found["core_kf_per_v"],
                            "ring_n15_kf_vctrl": float(fitted["lock_v"])}
        log(f"agreement: core injection done in {time.time() - began:.0f} s")
    else:
        log("agreement: no fitted lock point, so the model keeps the ring bench's K_f and an injected "
            "edge that follows REF exactly")

    # Check that the fit takes them
    try:
        fit.parameters(figures, corner)
    except fit.FitError as error:
        raise spice.SimulationError(f"the model's figures at {corner['name']}: {error}") from error
    log(f"agreement: block figures done in {time.time() - started:.0f} s")
    return figures


def same_select_run(found):
    """Whether a select run was made at the n15 run's frequency and code."""
    _, frequency, code = next(run for run in selgen.RUNS if run[0] == SELGEN_RUN)
    try:
        return abs(float(found["frequency"]) - frequency) <= 1e-6 * frequency and int(found["code"]) == code
    except (KeyError, TypeError, ValueError):
        return False


# Model response

def model_step(corner_name, figures, band, pump_code, log=print, folder=None):
    """The model locked at N = 15 in one band at one pump code, answering the corner's REF step."""
    corner = spice.corner(corner_name)
    band, pump_code = int(band), int(pump_code)
    started = time.time()
    folder = folder or spice.workdir("agree-model", corner["name"])
    corner, model, folder = behavioural.prepare(corner["name"], figures, folder, log)
    if band not in model["bands"]:
        raise spice.SimulationError(f"the figures hold no tuning of band {band:02d}")
    if not 0 <= pump_code < len(model["pump"]["up"]):
        raise spice.SimulationError(f"PDAC code {pump_code} is outside the pump table")
    n = int(corner["params"]["nmax"])
    step = float(corner["params"]["phase_step_s"])

    response = behavioural.reference_step(folder, model, n, band, pump_code, step)
    response["g"] = loop_gain(response["errors_s"], response["pre_error_s"])
    errors = (response["errors_s"] - response["pre_error_s"]) * 1e12
    vctrl = (response["vctrl_v"] - response["pre_vctrl_v"]) * 1e3
    log(f"agreement: model at N = {n}, band {band:02d}, PDAC {pump_code}: before the step "
        f"DIV - REFD {response['pre_error_s'] * 1e12:.2f} ps, VCTRL {response['pre_vctrl_v']:.4f} V; g {response['g']:.3f}")
    log("agreement: DIV - REFD after the step (ps) " + " ".join(f"{value:.2f}" for value in errors))
    log("agreement: VCTRL after the step (mV) " + " ".join(f"{value:.2f}" for value in vctrl))
    log(f"agreement: model step done in {time.time() - started:.0f} s")
    return response


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: agreement.py CORNER BAND PDAC", file=sys.stderr)
        sys.exit(2)
    progress = lambda text: print(text, file=sys.stderr, flush=True)  # noqa: E731
    try:
        with contextlib.redirect_stdout(sys.stderr):
            found = model_figures(sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), progress)
            answer = model_step(sys.argv[1], found, int(sys.argv[2]), int(sys.argv[3]), progress)
    except (fit.FitError, spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"model_g = {answer['g']:.6g}")
    print(f"model_pre_error_ps = {answer['pre_error_s'] * 1e12:.6g}")
    print(f"model_pre_vctrl_v = {answer['pre_vctrl_v']:.6g}")
