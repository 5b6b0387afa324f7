"""Behavioural loop bench"""

import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402
import measure as waveforms  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
MODEL = ROOT / "model"
SOURCES = ["osc", "divider", "pfd", "cp", "lpf", "refgen"]
RATIOS = (8, 15)
TARGET_G = 0.20
BANDWIDTH = (8e6, 15e6)

REF_FIRST = 1e-9
GAIN_STEP = 5e-12
SETTLE_CYCLES = 5
GAIN_CYCLES = 14
STEP_CYCLES = 16
STEP_SETTLE = 24
PRE_CYCLES = 2
SETTLED_ERROR = 0.01e-12
RIPPLE_PERIODS = 2
RIPPLE_SETTLE = 12
MAX_STEP = 20e-12
EDGE_STEP = 2e-12
NOISE_FLOOR = 0.02e-12
FAST_G = 0.8


# Measurements

def settling_gain(errors, floor=NOISE_FLOOR):
    """Per-cycle gain g of a first-order sampled loop from its per-cycle errors (s).

    After a disturbance the error follows c + B (1 - g)^k, so the ratio of successive
    cycle-to-cycle changes is 1 - g whatever the settled value c. Changes below the floor
    are numerical noise and end the record.
    """
    errors = waveforms._series("errors", errors, 4)
    changes = np.diff(errors)
    usable = np.abs(changes) > floor
    last = np.argmin(usable) if not np.all(usable) else changes.size
    changes = changes[:last]
    if changes.size < 2:
        raise waveforms.MeasureError(f"{changes.size} cycle changes above {floor * 1e12:g} ps, "
                                     "at least 2 are needed for g")
    ratios = changes[1:] / changes[:-1]
    signs = np.sign(ratios)
    if not np.all(signs == signs[0]):
        raise waveforms.MeasureError("the error neither decays steadily nor alternates: "
                                     + " ".join(f"{r:.3f}" for r in ratios))
    logs = np.log(np.abs(ratios))
    if np.max(np.abs(logs - logs.mean())) > math.log(1.5):
        raise waveforms.MeasureError("the error does not decay geometrically: "
                                     + " ".join(f"{r:.3f}" for r in ratios))
    return 1.0 - signs[0] * math.exp(logs.mean())


def closed_loop_3db(g, fref):
    """Closed-loop -3 dB frequency (Hz) of the sampled loop g/(z - 1 + g) clocked at fref.

    |H|^2 = g^2 / (1 - 2a cos(w T) + a^2), a = 1 - g, falls to 1/2 at
    cos(w T) = (1 + a^2 - 2 g^2) / (2 a). For g of 1 or more |H| does not fall to 1/2 below
    half of fref, so the bandwidth is given as fref / 2.
    """
    g = waveforms._number("g", g)
    fref = waveforms._number("fref", fref)
    if fref <= 0:
        raise waveforms.MeasureError(f"fref must be positive, not {fref:g}")
    if not 0 < g < 2:
        raise waveforms.MeasureError(f"g = {g:g} is not a stable loop (0 < g < 2)")
    if g >= 1:
        return fref / 2
    a = 1 - g
    cosine = (1 + a * a - 2 * g * g) / (2 * a)
    return math.acos(max(-1.0, min(1.0, cosine))) / (2 * math.pi) * fref


def tie_pp(edges, start, stop):
    """Peak-to-peak time interval error of the edges between start and stop (s).

    The ideal clock is the straight-line fit of edge time against edge count, so the mean
    frequency and phase drop out.
    """
    edges = waveforms._edges("edges", edges, 3)
    start, stop = waveforms._number("start", start), waveforms._number("stop", stop)
    kept = edges[(edges >= start) & (edges <= stop)]
    if kept.size < 3:
        raise waveforms.MeasureError(f"{kept.size} edges between {start:g} and {stop:g} s")
    count = np.arange(kept.size)
    line = np.polyfit(count, kept, 1)
    error = kept - np.polyval(line, count)
    return float(error.max() - error.min())


def cycle_errors(time_points, refd, div, level):
    """DIV - REFD of every REFD edge, paired with the nearest DIV edge, and the REFD edges."""
    refd_edges = waveforms.crossings(time_points, refd, level)
    div_edges = waveforms.crossings(time_points, div, level)
    if div_edges.size < 2:
        raise waveforms.MeasureError(f"{div_edges.size} DIV edges in the run")
    nearest = div_edges[np.argmin(np.abs(div_edges[None, :] - refd_edges[:, None]), axis=1)]
    return nearest - refd_edges, refd_edges


def worst_case(widths, window=BANDWIDTH):
    """The case whose bandwidth lies furthest outside the window, or nearest its ends inside it."""
    if not widths:
        raise waveforms.MeasureError("no bandwidth to judge")
    low, high = window
    distance = {key: max(low - waveforms._number(f"bandwidth of {key}", width),
                         width - high) for key, width in widths.items()}
    return max(distance, key=distance.get)


def tuning(model, n, band):
    """The band's tuning at N: its local curve about the lock point where K_f was corrected."""
    entry = model["bands"][band]
    return entry.get("local", {}).get(n, entry)


def case_currents(model, n, band):
    """I_cp up (A) at every code at the case's lock point, and that VCTRL."""
    voltage = fit.lock_voltage(tuning(model, n, band)["curve"], equilibrium(model, n), (0.0, 0.7))
    if voltage is None:
        raise spice.SimulationError(f"band {band:02d} does not reach N = {n}")
    return fit.pump_at(model["pump"], voltage)["up"], voltage


def pick_code(g, code, currents, target=TARGET_G):
    """The PDAC code whose g, scaled from g read at code, lies nearest the target."""
    scaled = g * np.asarray(currents) / currents[code]
    return int(np.argmin(np.abs(scaled - target)))


# Model runs

def compile_models(folder):
    """Compile the Verilog-A sources into the run folder."""
    for name in SOURCES:
        done = subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(Path(folder) / f"{name}.osdi")],
                              capture_output=True, text=True)
        if done.returncode != 0 or not (Path(folder) / f"{name}.osdi").exists():
            raise spice.SimulationError(f"openvaf failed on {name}.va: {done.stdout}{done.stderr}")


def equilibrium(model, n, offset=0.0):
    """Ring frequency that puts DIV offset (s) after REFD when the REF edge replaces the ring's edge."""
    return n / (1 / model["fref"] + model["refd_delay"] - model["div_flop"] + offset)


def static_offset(model, n, band, code):
    """DIV - REFD (s) at which the pump's UP and DN take back its net charge a REF cycle."""
    currents, _ = case_currents(model, n, band)
    return -fit.pump_charge(model["pump"], code) / currents[code]


def write_deck(model, n, band, code, cycles, ref_step=0.0, step_at=10**6, ripple=0.0, ripple_hz=2e7,
               outputs=0, trim=0.0, max_step=MAX_STEP):
    """The model deck of one case, its parameters at the end."""
    entry = tuning(model, n, band)
    offset = static_offset(model, n, band, code)
    target = equilibrium(model, n, offset)
    start_voltage = fit.lock_voltage(entry["curve"], target, (0.0, 0.7))
    if start_voltage is None:
        raise spice.SimulationError(f"band {band:02d} does not reach {target * 1e-9:.4f} GHz")
    frequency = float(np.polyval(entry["curve"], start_voltage))

    # Start the ring where the first REF edge finds it at the loop's settled offset
    # The pump's net charge a cycle moves that offset by 6 ps at ff_m40c, PDAC 0, which the loop
    # would otherwise still be taking up when the gain step comes.
    start = 0.5 - model["mux"] - frequency * (REF_FIRST - model["div_flop"] + model["refd_delay"] + trim + offset)
    pump = fit.pump_at(model["pump"], start_voltage)
    lo, preset, hi = entry["points"]
    volt_lo, volt_preset, volt_hi = entry["volts"]
    # K_s acts only on a moving supply, and supply() refuses a model without it
    values = {
        "vdd": model["vdd"], "ripple_v": ripple, "ripple_hz": ripple_hz, "fref_hz": model["fref"],
        "ref_first": REF_FIRST, "refd_delay": model["refd_delay"] + trim, "ref_step": ref_step,
        "step_at": step_at, "vctrl_start": start_voltage, "ndiv": n, "band_lo": lo,
        "band_preset": preset, "band_hi": hi, "band_vlo": volt_lo, "band_vpreset": volt_preset,
        "band_vhi": volt_hi, "ks": model["ks"] or 0.0, "mux": model["mux"],
        "mux_slope": model.get("mux_slope", 0.0),
        "clkbuf_delay": model["clkbuf_delay"], "phase_start": start, "outputs": outputs,
        "div_flop": model["div_flop"], "sel_gate": model["sel_gate"], "pfd_reset": model["pfd_reset"],
        "icp_up": pump["up"][code], "icp_dn": pump["down"][code], "iacq": pump["acquire"][code],
        "pump_leak": fit.pump_charge(model["pump"], code) * model["fref"],
        "c1": model["c1"], "c2": model["c2"], "r1": model["r1"], "ron": model["ron"],
        "stop_time": REF_FIRST + (cycles + 0.3) / model["fref"], "max_step": max_step,
    }
    text = (MODEL / "loop.sp").read_text()
    lines = [f".param {key}={value:.10g}" for key, value in values.items()]
    lines += [".control", "pre_osdi " + " ".join(f"{name}.osdi" for name in SOURCES), ".endc", ".end"]
    body, found = re.subn(r"(?im)^\.end\s*$", "\n".join(lines), text, count=1)
    if not found:
        raise spice.SimulationError("model/loop.sp has no .end line")
    return body


def run_case(folder, name, model, n, band, code, cycles, **options):
    """Run one case; its vectors, per-cycle errors and REFD edges."""
    deck = write_deck(model, n, band, code, cycles, **options)
    _, raw = spice.run(deck, folder, name, minutes=10)
    vectors = waveforms.require(spice.read_raw(raw), ["time", "v(refd)", "v(div)", "v(vctrl)"], name)
    errors, refd = cycle_errors(vectors["time"], vectors["v(refd)"], vectors["v(div)"], model["vdd"] / 2)
    if refd.size < cycles - 1:
        raise spice.SimulationError(f"{name}: {refd.size} REFD edges for {cycles} REF cycles")
    return vectors, errors, refd


def step_gain(errors, at):
    """g from the first correction after a phase step at cycle at: e(at + 1) - e0 = -g (e(at) - e0)."""
    errors = waveforms._series("errors", errors, at + 2)
    if at < 1:
        raise waveforms.MeasureError("a settled cycle must come before the step")
    before = errors[at - 1]
    jump = errors[at] - before
    if abs(jump) < 10 * NOISE_FLOOR:
        raise waveforms.MeasureError(f"the step moved the error by only {jump * 1e12:.3f} ps")
    return -(errors[at + 1] - before) / jump


def gain_at(folder, model, n, band, code):
    """g read from the settling after a small REF phase step, and how it was read.

    The cycle right after the step carries a fast term of the filter (the pump's charge
    reaches C1 through the bypass switch while the injection is still under way), so the
    decay is read from the second cycle on. Where the first correction takes more than FAST_G
    of the step, what is left after it is mostly that fast term, so g is read from the first
    correction instead.
    """
    name = f"gain-n{n}-band{band:02d}-code{code:02d}"
    _, errors, _ = run_case(folder, name, model, n, band, code, SETTLE_CYCLES + GAIN_CYCLES,
                            ref_step=GAIN_STEP, step_at=SETTLE_CYCLES)
    first = step_gain(errors, SETTLE_CYCLES)
    if first > FAST_G:
        return first, "first cycle"
    try:
        return settling_gain(errors[SETTLE_CYCLES + 2:]), "settling"
    except waveforms.MeasureError:
        return first, "first cycle"


def calibrate(folder, model, n, band):
    """Choose PDAC as the gain calibration does, then read g at the chosen code.

    The first reading is taken at PDAC 0. g is lowest there, so the error decays steadily and
    the reading holds even where code 4 would put g near 1 or beyond.
    """
    currents, _ = case_currents(model, n, band)
    code = 0
    readings, methods = {}, {}
    for _ in range(3):
        readings[code], methods[code] = gain_at(folder, model, n, band, code)
        chosen = pick_code(readings[code], code, currents)
        if chosen in readings:
            break
        code = chosen
    final = pick_code(readings[code], code, currents)
    if final not in readings:
        raise spice.SimulationError(f"N = {n}, band {band:02d}: PDAC does not settle "
                                    f"({', '.join(f'{c}: {g:.3f}' for c, g in readings.items())})")
    return final, readings[final], {code: f"{value:.3f} ({methods[code]})" for code, value in readings.items()}


def injected_offset(model, vectors, n):
    """Signed DJ of the injected CLKOUT cycle over the last REF cycles (s)."""
    level = model["vdd"] / 2
    clock = waveforms.crossings(vectors["time"], vectors["v(clkout)"], level)
    refp = waveforms.crossings(vectors["time"], vectors["v(refp)"], level)
    found = waveforms.injected_cycle_dj(clock, refp, n, cycles=8)
    return found["dj_signed_ps"] * 1e-12


# Benches

def lock_band(model, n):
    """The band that the band search keeps: the bench's lock band at N = 15, else the nearest preset."""
    candidates = fit.lock_bands(model, n)
    if not candidates:
        raise spice.SimulationError(f"no band locks at N = {n}")
    if n == 15 and model["lock_band"] in candidates:
        return model["lock_band"]
    target = n * model["fref"]
    return min(candidates, key=lambda band: abs(model["bands"][band]["points"][1] - target))


def used_bands(model, n):
    """Bands that the band search can keep at N, with their lock voltages.

    The search keeps the band whose preset lies nearest N f_ref, or a neighbour of it whose
    count lies nearer, and the acquisition timeout can step one band. So the kept band and its
    neighbours are judged, each neighbour where its lock point lies in the middle 60 % of the
    window.
    """
    kept = lock_band(model, n)
    low, high = fit.WINDOW
    middle = (low + 0.2 * (high - low), high - 0.2 * (high - low))
    bands = {band: voltage for band, voltage in fit.lock_bands(model, n, middle).items()
             if abs(band - kept) == 1}
    bands[kept] = fit.lock_bands(model, n)[kept]
    return dict(sorted(bands.items()))


def bandwidth(folder, model, log=print):
    """PDAC, g and closed-loop -3 dB in every band used, at N = 8 and 15."""
    figures, cases = {}, {}
    for n in RATIOS:
        bands = used_bands(model, n)
        log(f"model: N = {n}, bands used {', '.join(f'{band:02d}' for band in bands)} "
            f"of {len(fit.lock_bands(model, n))} that reach the target in the window")
        for band, voltage in bands.items():
            code, g, readings = calibrate(folder, model, n, band)
            # An unstable loop has no -3 dB point, so it is given the widest figure, half of f_ref.
            width = closed_loop_3db(g, model["fref"]) if 0 < g < 2 else model["fref"] / 2
            tag = f"n{n}_band{band:02d}"
            figures[f"model_pdac_{tag}"] = float(code)
            figures[f"model_g_{tag}"] = g
            figures[f"model_bw_{tag}_mhz"] = width * 1e-6
            cases[(n, band)] = {"code": code, "g": g, "bw": width}
            kf = fit.gain(tuning(model, n, band)["curve"], voltage)
            parabola = fit.gain(model["bands"][band]["curve"], voltage)
            currents, _ = case_currents(model, n, band)
            figures[f"model_icp_{tag}_ua"] = float(currents[code]) * 1e6
            figures[f"model_kf_{tag}_per_v"] = kf
            log(f"  N = {n} band {band:02d}: lock {voltage:.3f} V, K_f {kf:.2f} /V (parabola {parabola:.2f}), "
                f"I_cp {currents[code] * 1e6:.2f} uA at PDAC {code} there, readings "
                + ", ".join(f"PDAC {c} g {value}" for c, value in readings.items())
                + f"; PDAC {code}, g {g:.3f}, {width * 1e-6:.2f} MHz")
    worst = worst_case({key: case["bw"] for key, case in cases.items()})
    figures["bw_mhz"] = cases[worst]["bw"] * 1e-6
    log(f"model: worst bandwidth {figures['bw_mhz']:.2f} MHz at N = {worst[0]}, band {worst[1]:02d}")
    return figures, cases


def trim_offset(folder, model, n, band, code, log=print):
    """REFD shift that the trim would set: the DJ of the injected cycle, rounded to TRIM steps."""
    if model["trim_lsb"] is None:
        raise spice.SimulationError("the model has no TRIM step: the block figures lack the delay line sweep")
    vectors, _, _ = run_case(folder, "trim", model, n, band, code, 24, outputs=1, max_step=EDGE_STEP)
    offset = injected_offset(model, vectors, n)
    steps = round(offset / model["trim_lsb"])
    shift = steps * model["trim_lsb"]
    low, high = model["trim_range"]
    if not low <= shift <= high:
        raise spice.SimulationError(f"the injected cycle's offset {offset * 1e12:.1f} ps is outside the trim range")
    log(f"model: injected-cycle offset {offset * 1e12:.2f} ps at mid TRIM, trimmed by {steps} steps")
    return shift, offset, steps


def supply(folder, model, corner, band, code, log=print):
    """TIE peak-to-peak at CLKOUT with the supply ripple, N = 15, trimmed."""
    if model["ks"] is None:
        raise fit.FitError("figure ring_ks_per_v is missing, so the model has no supply response")
    params = corner["params"]
    ripple, ripple_hz = float(params["ripple_v"]), float(params["ripple_hz"])
    n = int(params["nmax"])
    shift, offset, steps = trim_offset(folder, model, n, band, code, log)
    period = 1 / model["fref"]
    settle = RIPPLE_SETTLE * period
    window = RIPPLE_PERIODS / ripple_hz
    cycles = int(math.ceil((settle + window) / period)) + 1
    vectors, _, _ = run_case(folder, "ripple", model, n, band, code, cycles, ripple=ripple,
                             ripple_hz=ripple_hz, outputs=1, trim=shift, max_step=EDGE_STEP)
    clock = waveforms.crossings(vectors["time"], vectors["v(clkout)"], model["vdd"] / 2)
    start = REF_FIRST + settle
    pp = tie_pp(clock, start, start + window)
    log(f"model: ripple {ripple * 1e3:g} mV at {ripple_hz * 1e-6:g} MHz, K_s {model['ks']:.3f} /V, "
        f"TIE {pp * 1e12:.2f} ps pp over {RIPPLE_PERIODS} ripple periods")

    # Drop the supply by 20 mV just after a REFD edge, as the droop bench does
    droop_v, after_refd = -0.02, 20e-12
    moment = REF_FIRST + RIPPLE_SETTLE * period + model["refd_delay"] + shift + after_refd
    deck = write_deck(model, n, band, code, RIPPLE_SETTLE + 4, trim=shift, max_step=EDGE_STEP)
    deck, found = re.subn(r"(?m)^VDD vdd 0 .*$", f"VDD vdd 0 PWL(0 {{vdd}} {moment:.6e} {{vdd}} "
                          f"{moment + 100e-12:.6e} {{vdd{droop_v:+g}}})", deck, count=1)
    if not found:
        raise spice.SimulationError("model/loop.sp has no VDD line to step")
    _, raw = spice.run(deck, folder, "droop", minutes=10)
    vectors = waveforms.require(spice.read_raw(raw), ["time", "v(refd)", "v(div)"], "droop")
    errors, refd = cycle_errors(vectors["time"], vectors["v(refd)"], vectors["v(div)"], model["vdd"] / 2)
    first = int(np.searchsorted(refd, moment))
    if first < 2 or first >= errors.size:
        raise spice.SimulationError(f"the droop run has {errors.size} REFD edges about the step")
    droop = float(errors[first] - errors[first - 1])
    log(f"model: {droop_v * 1e3:+g} mV supply step, DIV - REFD moves {droop * 1e12:+.2f} ps in the "
        "first REF cycle")
    return {"supply_pp_ps": pp * 1e12, "model_dj_mid_trim_ps": offset * 1e12,
            "model_trim_steps": float(steps), "model_droop_first_ps": droop * 1e12}


BYPASS_PROBE = """loop filter bypass at {voltage} V
.include header.spice
.include cells.spice
{cell}
VDD vdd 0 {{vdd}}
VCTRL vctrl 0 {voltage}
VZERO zero 0 {shifted}
VACQ acq 0 0
xfilter vdd 0 vctrl acq zero lpf_probe
.control
op
print i(vzero)
.endc
.end
"""


def bypass_resistance(folder, corner_name, voltage=0.325, offset=1e-3, path=ROOT / "circuits" / "lpf.sp"):
    """On-resistance (ohm) of the filter's R1 bypass, from a DC run of the lpf cell.

    The cell is copied with its internal node brought out, so a source can hold it 1 mV from
    VCTRL. R1 is taken off in parallel.
    """
    cell = Path(path).read_text()
    cell, found = re.subn(r"(?m)^\.subckt lpf VDD VSS VCTRL ACQ\s*$", ".subckt lpf_probe VDD VSS VCTRL ACQ zero", cell)
    if not found or not re.search(r"(?m)^\S+ VCTRL \S+ zero ", cell):
        raise spice.SimulationError(f"{Path(path).name} has no lpf cell with a bypass onto zero")
    cell = re.sub(r"(?m)^\.ends\b.*$", ".ends lpf_probe", cell)
    probe = Path(folder) / "bypass"
    spice.prepare(probe, corner_name)
    deck = BYPASS_PROBE.format(voltage=voltage, shifted=voltage + offset, cell=cell)
    text, _ = spice.run(deck, probe, "bypass", minutes=2)
    found = re.search(rf"i\(vzero\)\s*=\s*({spice.NUMBER})", text)
    if not found:
        raise spice.SimulationError("the bypass run printed no current")
    current = abs(float(found[1]))
    if current <= 0:
        raise spice.SimulationError("the bypass run carried no current")
    resistance = offset / current
    r1 = fit.filter_values(spice.corner(corner_name)["params"])["r1"]
    if resistance >= r1:
        raise spice.SimulationError(f"the bypass reads {resistance:.0f} ohm, not below R1")
    return 1 / (1 / resistance - 1 / r1)


def prepare(corner_name, figures, folder=None, log=print):
    corner = spice.corner(corner_name)
    try:
        model = fit.parameters(figures, corner)
    except fit.FitError as error:
        raise waveforms.MeasureError(str(error)) from None
    for note in model["notes"]:
        log(f"model: {note}")
    folder = Path(folder) if folder else spice.workdir("model", corner["name"])
    folder.mkdir(parents=True, exist_ok=True)
    compile_models(folder)

    # Take the bypass switch's resistance from the cell
    # It sets how fast the pump's charge on C2 reaches C1, which shows in the settling.
    model["ron"] = bypass_resistance(folder, corner["name"])
    log(f"model: R1 bypass {model['ron']:.0f} ohm at 0.325 V (lpf cell, DC)")
    return corner, model, folder


def vctrl_samples(time_points, vctrl, refd_edges, period):
    """VCTRL a quarter REF period before each REFD edge.

    The sample is taken ahead of the edge because the pump pulse of an early DIV is already
    under way at the edge itself, and its spike on C2 would swamp the loop's own change.
    """
    time_points = waveforms._time("time", time_points)
    vctrl = waveforms._series("vctrl", vctrl, 2)
    edges = waveforms._edges("refd_edges", refd_edges)
    period = waveforms._number("period", period)
    if vctrl.size != time_points.size:
        raise waveforms.MeasureError(f"vctrl has {vctrl.size} samples for {time_points.size} time points")
    if period <= 0:
        raise waveforms.MeasureError(f"the REF period must be positive, not {period:g}")
    instants = edges - period / 4
    if instants[0] < time_points[0] or edges[-1] > time_points[-1]:
        raise waveforms.MeasureError("a VCTRL sample falls outside the record")
    return np.interp(instants, time_points, vctrl)


def reference_step(folder, model, n, band, code, step, settle=STEP_SETTLE, cycles=STEP_CYCLES):
    """The model's answer to a REF phase step after settle cycles in lock.

    DIV - REFD (s) and VCTRL (V, from vctrl_samples) of each REF cycle from the step cycle on,
    and their means over the PRE_CYCLES cycles before the step. The model must have settled by then.
    """
    if settle < PRE_CYCLES + 1:
        raise waveforms.MeasureError(f"{settle} cycles before the step, at least {PRE_CYCLES + 1} are needed")
    vectors, errors, refd = run_case(folder, "step", model, n, band, code, settle + cycles,
                                     ref_step=step, step_at=settle)
    if errors.size < settle + cycles - 1:
        raise spice.SimulationError(f"the step run gave {errors.size} REF cycles of {settle + cycles}")
    vctrl = vctrl_samples(vectors["time"], vectors["v(vctrl)"], refd, 1 / model["fref"])

    # Refuse a record that still drifts before the step
    before = slice(settle - PRE_CYCLES - 1, settle)
    drift = np.max(np.abs(np.diff(errors[before])))
    if drift > SETTLED_ERROR:
        raise spice.SimulationError(f"DIV - REFD still moves by {drift * 1e12:.3f} ps a cycle before the step")
    return {"errors_s": errors[settle:], "vctrl_v": vctrl[settle:],
            "pre_error_s": float(np.mean(errors[settle - PRE_CYCLES:settle])),
            "pre_vctrl_v": float(np.mean(vctrl[settle - PRE_CYCLES:settle]))}


def step_response(corner, figures, folder=None, log=print):
    """DIV - REFD (s) of each REF cycle from a 20 ps REF phase step on, the model locked at N = 15."""
    corner_name = corner if isinstance(corner, str) else corner["name"]
    corner, model, folder = prepare(corner_name, figures, folder, log)
    n = int(corner["params"]["nmax"])
    band = lock_band(model, n)
    code, _, _ = calibrate(folder, model, n, band)
    step = float(corner["params"]["phase_step_s"])
    return reference_step(folder, model, n, band, code, step)["errors_s"]


def lock_points(model, cases):
    """Band, VCTRL, K_f, PDAC, g and pump currents of the kept band at each N, as calibrated.

    K_f and I_cp are the lock point's, as the model's own cases take them.
    """
    found = {}
    for n in RATIOS:
        band = lock_band(model, n)
        voltage = fit.lock_bands(model, n)[band]
        code = cases[(n, band)]["code"]
        pump = fit.pump_at(model["pump"], voltage)
        found[n] = {"band": band, "vctrl": voltage, "kf": fit.gain(tuning(model, n, band)["curve"], voltage),
                    "code": code, "g": cases[(n, band)]["g"], "icp_up": float(pump["up"][code]),
                    "icp_down": float(pump["down"][code]), "pfd_reset": model["pfd_reset"],
                    "c1": model["c1"], "c2": model["c2"], "fref": model["fref"]}
    return found


def measure(corner_name, figures, folder=None, log=print, points=None, ripple=True):
    """bw_mhz, supply_pp_ps and the per-case figures of the model at one corner.

    points, where given, receives the calibrated point of each N (lock_points). Without ripple the
    supply runs are left out, and K_s is not needed.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        fit.complete(figures)
    except fit.FitError as error:
        raise waveforms.MeasureError(str(error)) from None
    corner, model, folder = prepare(corner_name, figures, folder, log)
    log(f"model: {corner['name']} in {folder}")

    result, cases = bandwidth(folder, model, log)
    if points is not None:
        points.update(lock_points(model, cases))
    n = int(corner["params"]["nmax"])
    band = lock_band(model, n)
    if ripple:
        code = cases[(n, band)]["code"] if (n, band) in cases else calibrate(folder, model, n, band)[0]
        result.update(supply(folder, model, corner, band, code, log))
    result["model_lock_band"] = float(band)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["model_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: behavioural.py CORNER FIGURES_FILE", file=sys.stderr)
        sys.exit(2)
    started = time.time()
    try:
        given = fit.read_figures(Path(sys.argv[2]).read_text())
        found = measure(sys.argv[1], given, log=lambda text: print(text, file=sys.stderr, flush=True))
    except (fit.FitError, spice.SimulationError, waveforms.MeasureError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"# model done in {time.time() - started:.0f} s", file=sys.stderr)
