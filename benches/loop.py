"""Closed-loop bench"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import behavioural  # noqa: E402
import measure as waveforms  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import cp  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402

ROOT = spice.ROOT
BLOCKS = ["refpath", "ring", "bias", "divider", "selgen", "prescale", "pfd", "cp", "lpf", "ipd",
          "clkbuf"]
LEAVES = {"ring": ["band_unit", "ring_stage", "inj_mux"], "divider": ["tspc23", "div23"]}
LEVELS = {"ring": "circuits/ring.sp", "divider": "circuits/divider.sp"}
BAND_TRIES = 3
STEP = "1p"
FINER_STEPS = ("0.7p", "0.45p")

NDIV = 15
TRIM = "100000"
SDLY = "10000"
PUMP_CODE = 6
PHASE_ERROR = 10e-12
JUDGED = 16
# The pump DAC sets g near 0.2, so the first 30 ps take about 16 cycles to settle within a
# picosecond, and the lock test judges the 16 after them.
INJECTIONS = 32
LEAD_CYCLES = 2
FIRST_INJECTION = 9.6e-9
WINDOW = (0.20, 0.45)


def ref_period(corner):
    return 1.0 / corner["params"]["fref_hz"]


# ---- waveform helpers

def edges(vectors, name, level, edge="rise"):
    return waveforms.crossings(vectors["time"], vectors[name], level, edge)


def nearest(times, target):
    if len(times) == 0:
        raise spice.SimulationError("no edge to pair with")
    return times[np.argmin(np.abs(times - target))]


# ---- deck set-up

def write_cells(folder):
    """The leaves of the core and the kit cells, where signoff gives no netlist."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return
    leaves = [leaf for block in BLOCKS for leaf in LEAVES.get(block, [block])]
    missing = [leaf for leaf in leaves if not (ROOT / "circuits" / f"{leaf}.sp").exists()]
    if missing:
        raise spice.SimulationError(f"no transistor leaf for {missing}")
    parts = [(ROOT / "circuits" / f"{leaf}.sp").read_text() for leaf in leaves]
    parts += [spice.kit_cell(name) for name in spice.KIT_USED]
    (Path(folder) / "cells.spice").write_text("* cells\n" + "\n".join(parts))


def bits(code, width):
    tie = {"1": "high", "0": "low"}
    return " ".join(tie[bit] for bit in format(code, f"0{width}b"))


CONTROLS = "start low low low low low low preset start high"


def write_core(folder, band, pump=PUMP_CODE, ratio=NDIV, controls=CONTROLS, extra=()):
    """The core, and its instance with the codes tied off.

    controls ties INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ, PRESET, CP_EN and BIAS_EN, and
    extra lines (sources, initial conditions) follow the instance.
    """
    lines = ["* core for this run"]
    lines += [f".include {LEVELS[block]}" for block in BLOCKS if block in LEVELS]
    lines.append((ROOT / "circuits" / "mdll_core.sp").read_text())
    lines.append(f"xcore vdd 0 refin iref vpre {bits(int(TRIM, 2), 6)} {bits(int(band, 2), 5)} "
                 f"{bits(ratio - 8, 3)}\n+ {bits(pump, 4)} {bits(int(SDLY, 2), 5)}\n"
                 f"+ {controls}\n"
                 "+ clkout early slip q3 q2 q1 q0 carry mdll_core")
    lines += list(extra)
    lines += ["* Kick stage 0 only. A full set of running phases as the initial state latches the ring.",
              ".ic v(xcore.p0)=0 v(xcore.n0)={vdd}",
              "* Start selgen's held force, its armed flip-flop and SEL low. From 0 V they come up",
              "* set, which opens SEL, and the static REF of the early passes would then hold the ring.",
              ".ic v(xcore.xselgen.forcemaster)=0 v(xcore.xselgen.forcemasterb)={vdd}",
              "+ v(xcore.xselgen.forceslave)={vdd} v(xcore.xselgen.forced)=0 v(xcore.xselgen.directx)={vdd}",
              "+ v(xcore.xselgen.direct)=0 v(xcore.xselgen.directb)={vdd} v(xcore.xselgen.armedslave)=0",
              "+ v(xcore.xselgen.armedb)={vdd} v(xcore.xselgen.armed)=0 v(xcore.sel)=0 v(xcore.selb)={vdd}"]
    (Path(folder) / "core.spice").write_text("\n".join(lines) + "\n")


def picoseconds(step):
    return float(step.removesuffix("p"))


def run(folder, name, step=STEP, **params):
    """Run the loop deck and return its vectors with the CPU time it took.

    The stand-ins' steep edges can collapse ngspice's time step at a source's breakpoint, so a
    run that stops on "Timestep too small" is run again with a finer step limit.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    steps = [step] + [finer for finer in FINER_STEPS if picoseconds(finer) < picoseconds(step)]
    for max_step in steps:
        try:
            # The 35 REF cycles of the lock run take an hour of CPU, more on a shared machine.
            _, raw = spice.bench("loop.sp", folder, name, minutes=240, max_step=max_step, **params)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or max_step == steps[-1]:
                raise
            print(f"  {name}: time step collapsed under a {max_step} limit, running again finer", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return spice.read_raw(raw), cpu


# ---- lock point

def lock_point(corner, folder, step=STEP):
    """Band and preset that put N ring cycles in a REF cycle, tuned on the core's own ring.

    The ring bench gives the first band. The core's loads can still move the ring by a few
    per cent, so a band that misses inside the window is replaced by the one that the bench's
    tt table, scaled by what the core ran at, points to.
    """
    target = NDIV * corner["params"]["fref_hz"]
    band = ring.lock_band(corner["name"], target)["band"]
    spent = []
    for _ in range(BAND_TRIES):
        write_core(folder, f"{band:05b}")
        preset, gain, middle, cost = tune(folder, corner, step=step)
        spent.append(cost)
        if preset is not None:
            return f"{band:05b}", preset, gain, spent
        scale = middle / (ring.TT_PRESET_GHZ[band] * 1e9)
        moved = int(ring.nearest_band(target, scale * np.array(ring.TT_PRESET_GHZ) * 1e9))
        if moved == band:
            break
        print(f"  band {band:05b} misses {target * 1e-9:.4f} GHz inside the window, trying {moved:05b}",
              flush=True)
        band = moved
    raise spice.SimulationError(f"no band reaches {target * 1e-9:.4f} GHz inside the control window")


# ---- passes

def tune(folder, corner, low=0.25, high=0.45, step=STEP):
    """Pass 0: ring frequency at three preset voltages; the voltage that puts N ring cycles in T_ref."""
    period = ref_period(corner)
    length = 3e-9
    vectors, cpu = run(folder, "tune", step, vpre=low, tune_delta=(high - low) / 2, tune_step=length,
                       tune_first=length, stop_time=3 * length)
    n3 = edges(vectors, "v(xcore.n3)", 0.5 * corner["vdd"])
    voltages = np.array([low, (low + high) / 2, high])
    frequencies = []
    for k in range(3):
        inside = n3[(n3 > (k + 0.5) * length) & (n3 < (k + 1) * length)]
        if len(inside) < 3:
            raise spice.SimulationError(f"the ring does not run at VCTRL = {voltages[k]:.3f} V")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    frequencies = np.array(frequencies)
    target = NDIV / period
    fit = np.polyfit(voltages, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
             if abs(root.imag) < 1e-12 and WINDOW[0] <= root.real <= WINDOW[1]]
    gain = np.polyval(np.polyder(fit), voltages[1]) / frequencies[1]
    print("  tuning: " + ", ".join(f"{v:.3f} V {f * 1e-9:.4f} GHz" for v, f in zip(voltages, frequencies))
          + f", K_f {gain:.2f} /V, cpu {cpu:.0f} s", flush=True)
    preset = float(min(roots, key=lambda root: abs(root - voltages[1]))) if roots else None
    cost = {"steps": len(vectors["time"]), "cpu_s": cpu, "ref_cycles": vectors["time"][-1] / period}
    return preset, gain, np.polyval(fit, 0.325), cost


def free_run(folder, corner, preset, params, tail=0.4e-9, step=STEP):
    """Pass 1: injection and pump off, VCTRL preset; find the replaced edges and the REF path delay."""
    period = ref_period(corner)
    ref_start = FIRST_INJECTION + period + 0.1e-9
    vectors, cpu = run(folder, "free", step, vpre=preset, ref_delay=ref_start, start_time=1,
                       stop_time=ref_start + tail, **params)
    half = 0.5 * corner["vdd"]
    n3 = edges(vectors, "v(xcore.n3)", half)
    div = edges(vectors, "v(xcore.div)", half)
    refp = edges(vectors, "v(xcore.refp)", half)
    replaced = np.array([n3[n3 < edge][-1] for edge in div if np.any(n3 < edge)])
    if len(replaced) < 2 or not np.any(replaced >= FIRST_INJECTION):
        raise spice.SimulationError(f"free run shows {len(replaced)} DIV edges, too few to plan")
    path = refp[refp > ref_start][0] - (ref_start + 7.5e-12)
    print(f"  free run: {len(replaced)} replaced edges, REF path {path * 1e12:.1f} ps, "
          f"ring period {np.median(np.diff(n3)) * 1e12:.2f} ps, cpu {cpu:.0f} s", flush=True)
    cost = {"steps": len(vectors["time"]), "cpu_s": cpu, "ref_cycles": vectors["time"][-1] / period,
            "free_error": NDIV * np.median(np.diff(n3[-NDIV:])) - period}
    return replaced, path, n3[n3 < ref_start], cost


def plan(corner, replaced, path):
    """REF edge timing and the start time for the first injection."""
    period = ref_period(corner)
    chosen = replaced[replaced >= FIRST_INJECTION][0]
    previous = replaced[replaced < chosen][-1]
    inject = chosen - PHASE_ERROR
    ref_delay = inject - path - LEAD_CYCLES * period - 7.5e-12
    start = 0.5 * (previous + chosen)
    return inject, ref_delay, start


def rehearse(folder, corner, preset, inject, ref_delay, start, params, step=STEP):
    """Pass 2: the lock run up to the first injection; the phase error that it meets there."""
    period = ref_period(corner)
    vectors, cpu = run(folder, "rehearse", step, vpre=preset, ref_delay=ref_delay, start_time=start,
                       stop_time=inject + 0.1e-9, **params)
    half = 0.5 * corner["vdd"]
    n3 = edges(vectors, "v(xcore.n3)", half)
    refp = edges(vectors, "v(xcore.refp)", half)
    error = nearest(n3, inject + PHASE_ERROR) - nearest(refp, inject)
    print(f"  rehearsal: phase error {error * 1e12:.2f} ps, cpu {cpu:.0f} s",
          flush=True)
    cost = {"steps": len(vectors["time"]), "cpu_s": cpu, "ref_cycles": vectors["time"][-1] / period}
    return error, cost


def refd_after(corner, vectors, inject):
    """REFD edges from the first injection on."""
    refd = edges(vectors, "v(xcore.refd)", 0.5 * corner["vdd"])
    return refd[refd > inject - 0.5 * ref_period(corner)]


def lock_test(corner, vectors, inject):
    """Lock figures over the last REF cycles, and the error of every cycle after the first injection."""
    period = ref_period(corner)
    half = 0.5 * corner["vdd"]
    time = vectors["time"]
    refp = edges(vectors, "v(xcore.refp)", half)
    refd = refd_after(corner, vectors, inject)
    div = edges(vectors, "v(xcore.div)", half)
    rise = edges(vectors, "v(clkout)", half)
    fall = edges(vectors, "v(clkout)", half, "fall")
    refp = refp[refp > inject - 0.5 * period]
    verdict = waveforms.lock_decision(rise, fall, refp, div, refd, time, vectors["v(xcore.vctrl)"],
                                    NDIV, cycles=JUDGED)
    jitter = waveforms.injected_cycle_dj(rise, refp, NDIV, delay=0.0, cycles=JUDGED)
    judged = refp[-JUDGED - 1:]
    power = waveforms.power_mw(time, vectors["i(vdd)"], corner["vdd"], judged[0], judged[-1])

    # error of every cycle after the first injection
    error = np.array([nearest(div, edge) - edge for edge in refd])

    # settling: cycles until the error stays within 1 ps of its settled value
    outside = np.nonzero(np.abs(error - np.mean(error[-JUDGED:])) >= 1e-12)[0]
    settle = (outside[-1] + 1) if len(outside) else 0

    figures = {key: value for key, value in verdict.items() if not isinstance(value, list)}
    figures.update({
        "dj_ps": jitter["dj_ps"],
        "dj_signed_ps": jitter["dj_signed_ps"],
        "power_mw": power,
        "first_error_ps": float(error[0] * 1e12),
        "settle_cycles": float(settle),
    })
    return figures, error


def write_traces(folder, time_s, vctrl, edges, errors):
    """VCTRL and the per-cycle error, for the datasheet plot."""
    keep = slice(None, None, max(1, len(time_s) // 4000))
    rows = "\n".join(f"{t * 1e9:.5f},{v:.6f}" for t, v in zip(time_s[keep], vctrl[keep]))
    (folder / "loop_vctrl.csv").write_text("time_ns,vctrl_v\n" + rows + "\n")
    rows = "\n".join(f"{t * 1e9:.5f},{e * 1e12:.4f}" for t, e in zip(edges, errors))
    (folder / "loop_cycles.csv").write_text("time_ns,error_ps\n" + rows + "\n")


def choose_pump(corner, gain, table=None):
    """The pump code nearest g = 0.20 from the core's K_f, the pump bench's table (uA) and C_t."""
    filter_values = fit.filter_values(corner["params"])
    table = np.array(cp.pump_table(corner["name"]) if table is None else table) * 1e-6
    code, g = waveforms.pump_code(gain, table, filter_values["c1"] + filter_values["c2"],
                                  ref_period(corner))
    print(f"  pump code {code}: I_cp {table[code] * 1e6:.2f} uA, g {g:.3f}", flush=True)
    return code, g


def measure(corner_name, folder=None, band=None, preset=None, injections=INJECTIONS, step=STEP,
            **params):
    """Lock run at N = 15 on transistors; figures as a dict."""
    corner = spice.corner(corner_name)
    period = ref_period(corner)
    folder = Path(folder) if folder else spice.workdir("loop-transistors", corner["name"])
    spice.prepare(folder, corner["name"])
    write_cells(folder)

    # find the band and the preset that put N ring cycles in a REF cycle
    spent = []
    gain = np.nan
    if preset is None:
        band, preset, gain, spent = lock_point(corner, folder, step)
    pump, pump_gain = choose_pump(corner, gain) if np.isfinite(gain) else (PUMP_CODE, np.nan)
    write_core(folder, band, pump)
    print(f"loop {corner['name']}, band {band}, pump code {pump}", flush=True)
    print(f"  VCTRL preset {preset:.4f} V", flush=True)

    # find the replaced edges
    replaced, path, free_n3, cost = free_run(folder, corner, preset, params, step=step)
    spent.append(cost)
    inject, ref_delay, start = plan(corner, replaced, path)

    # The REF edges and the preset release pull the ring before the first injection, so rehearse
    # them and shift REF once.
    error, cost_rehearsal = rehearse(folder, corner, preset, inject, ref_delay, start, params, step)
    spent.append(cost_rehearsal)
    ref_delay += error - PHASE_ERROR
    inject += error - PHASE_ERROR
    print(f"  first injection at {inject * 1e9:.4f} ns, REF delay {ref_delay * 1e9:.4f} ns, "
          f"start at {start * 1e9:.3f} ns", flush=True)

    # close the loop
    stop = inject + (injections - 0.5) * period
    vectors, cpu = run(folder, "lock", step, vpre=preset, ref_delay=ref_delay, start_time=start,
                       stop_time=stop, **params)
    figures, error = lock_test(corner, vectors, inject)
    figures["free_error_ps"] = float(cost["free_error"] * 1e12)

    # check that both passes agree before the first REF edge
    half = 0.5 * corner["vdd"]
    n3 = edges(vectors, "v(xcore.n3)", half)
    first_ref = ref_delay + path
    early = free_n3[free_n3 < first_ref]
    drift = max(abs(nearest(n3, edge) - edge) for edge in early)
    late = free_n3[(free_n3 >= first_ref) & (free_n3 < inject)]
    drift_late = max((abs(nearest(n3, edge) - edge) for edge in late), default=0.0)
    natural = nearest(n3, inject + PHASE_ERROR)
    refp = edges(vectors, "v(xcore.refp)", half)
    phase_error = natural - nearest(refp, inject)
    figures["phase_error_ps"] = float(phase_error * 1e12)

    # The error left after the first correction decays by 1 - g a cycle, g = omega_c T_ref.
    # Without 3 cycles above 0.5 ps, the first correction gives g: with m the settled error and
    # c = e0 - m - phase error the offset of the DIV path, e1 - m = e_free + c - g (e0 - m).
    settled = np.mean(error[-JUDGED:])
    offset = error[0] - settled - phase_error
    left = np.abs(error[1:6] - settled)
    left = left[: np.argmax(left < 0.5e-12)] if np.any(left < 0.5e-12) else left
    if len(left) >= 3:
        gain_per_cycle = 1 - np.exp(np.mean(np.diff(np.log(left))))
    else:
        gain_per_cycle = (cost["free_error"] + offset - (error[1] - settled)) / (error[0] - settled)
    figures["pump_gain_loop"] = float(gain_per_cycle)
    # Give the row's closed-loop -3 dB, and no bandwidth where the reading is not a stable loop
    if 0 < gain_per_cycle < 2:
        figures["bandwidth_mhz"] = float(behavioural.closed_loop_3db(gain_per_cycle, 1 / period) * 1e-6)
    else:
        print(f"loop: g = {gain_per_cycle:.3f} from the lock transient is not a stable loop, no bandwidth given",
              file=sys.stderr, flush=True)
        figures["bandwidth_mhz"] = float("nan")
    figures["path_offset_ps"] = float(offset * 1e12)
    figures["pass_drift_ps"] = float(drift * 1e12)
    figures["pass_drift_ref_ps"] = float(drift_late * 1e12)
    figures["lock_band"] = float(int(band, 2))
    figures["cycle_errors_ps"] = (error * 1e12).tolist()
    figures["preset_v"] = float(preset)
    figures["kf_per_v"] = float(gain)
    figures["pump_code"] = float(pump)
    figures["pump_gain"] = float(pump_gain)
    figures["lock_cpu_s"] = float(cpu)
    figures["lock_ref_cycles"] = float(stop / period)
    figures["steps"] = float(len(vectors["time"]) + sum(part["steps"] for part in spent))
    figures["cpu_s"] = float(cpu + sum(part["cpu_s"] for part in spent))
    figures["ref_cycles"] = float(stop / period + sum(part["ref_cycles"] for part in spent))
    write_traces(folder, vectors["time"], vectors["v(xcore.vctrl)"], refd_after(corner, vectors, inject), error)
    print("  per-cycle DIV - REFD (ps): " + " ".join(f"{value * 1e12:.2f}" for value in error),
          flush=True)
    return figures


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "tt_25c"
    for key, value in measure(name).items():
        if not isinstance(value, list):
            print(f"{key} = {value:.6g}")
