"""Model fit on the transistor core"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cp  # noqa: E402
import loop  # noqa: E402
import measure as waveforms  # noqa: E402
import ring  # noqa: E402
import selgen  # noqa: E402
import spice  # noqa: E402
from model import fit  # noqa: E402

STEP = "2p"
VOLTS = fit.POINTS
SELECT_CODE = 7
BAND_TRIES = 3

# Each point is a run of its own from power-up with VCTRL and the filter started at the point,
# because after a preset step C1 follows for over 2 ns. The ring is timed once the bias is up.
WINDOW = (1.0e-9, 2.0e-9)
# At 0.200 V a band can run below 2 GHz (ff_m40c, where the V-to-I is nearly off), so that point
# is timed over 2 ns.
LOW_WINDOW = (1.0e-9, 3.0e-9)
# The divider's first DIV edge after power-up comes near 1.4 ns at 0.45 V and 1.7 ns at 0.325 V
# (tt_25c), so the fastest point runs on to give the flip-flop delay.
LONG = 2.6e-9

# The N = 8 points start as the sequencer starts the core: FORCE once the bias has settled, held
# for N + 2 REF cycles, and the free ring timed from SEL's close. The ring retimes the release and
# follows REF while FORCE is high, so SEL can close up to a REF period after FORCE falls. Band
# 11111 runs near 1.2 GHz at 0.200 V (ff_m40c), so the window holds about three of its periods.
FORCE_AT = 2.0e-9
REF_START = 0.5e-9
RELEASED_WINDOW = (0.5e-9, 3.0e-9)
FORCE_CONTROLS = "start low force low low low low preset start high"


def tuning(vectors, vdd, window=WINDOW):
    """Ring frequency and mean VCTRL in the window, and the DIV flip-flop delays."""
    time_s = vectors["time"]
    start, end = window
    half = 0.5 * vdd
    periods = []
    for edge in ("rise", "fall"):
        try:
            found = waveforms.crossings(time_s, vectors["v(xcore.n3)"], half, edge)
        except waveforms.MeasureError:
            found = np.array([])
        inside = found[(found > start) & (found < end)]
        if inside.size >= 2:
            periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    if len(periods) < 2:
        return None
    held = (time_s >= start) & (time_s <= end)
    control = vectors["v(xcore.vctrl)"][held]
    n3 = waveforms.crossings(time_s, vectors["v(xcore.n3)"], half)
    try:
        div = waveforms.crossings(time_s, vectors["v(xcore.div)"], half)
    except waveforms.MeasureError:
        div = np.array([])
    div = div[div > start]
    flops = waveforms.delays_after(div, n3) if div.size else np.array([])
    return {"frequency": 1 / float(np.mean(periods)), "volt": float(np.mean(control)), "flops": flops}


def force_lines(corner, ratio):
    """FORCE from FORCE_AT for N + 2 REF cycles through a kit inverter, and its release time."""
    release = FORCE_AT + (ratio + 2) / corner["params"]["fref_hz"]
    lines = ["* FORCE after the bias has settled, held for N + 2 REF cycles",
             f"VFORCE force_source 0 PWL(0 {{vdd}} {FORCE_AT:.6g} {{vdd}} {FORCE_AT + 15e-12:.6g} 0 "
             f"{release:.6g} 0 {release + 15e-12:.6g} {{vdd}})",
             "XFORCE 0 stimulus force_source force INVx2_ASAP7_75t_R"]
    return lines, release


def released_stop(corner, release):
    """Stop time of a FORCE run: a REF period for SEL to close, then the timing window."""
    if not release > FORCE_AT:
        raise spice.SimulationError(f"FORCE released at {release:g} s, before it is asserted")
    return release + 1 / corner["params"]["fref_hz"] + RELEASED_WINDOW[1]


def released_window(vectors, vdd, release, stop):
    """The timing window from SEL's first close after FORCE's release, or None if it stays open."""
    try:
        closes = waveforms.crossings(vectors["time"], vectors["v(xcore.sel)"], 0.5 * vdd, "fall")
    except waveforms.MeasureError:
        closes = np.array([])
    closes = closes[closes > release]
    if closes.size == 0:
        return None
    start = closes[0] + RELEASED_WINDOW[0]
    if stop - start < RELEASED_WINDOW[1] - RELEASED_WINDOW[0]:
        raise spice.SimulationError(f"SEL closes at {closes[0]:g} s, too late to time the ring "
                                    f"before {stop:g} s")
    return (start, stop)


def core_run(corner, band, ratio, volt, label, stop=WINDOW[1], window=WINDOW, force=False):
    """The core from power-up in one band with VCTRL preset to volt, started by FORCE if asked."""
    folder = spice.prepare(spice.workdir(f"loop-fit-{label}", corner["name"]), corner["name"])
    loop.write_cells(folder)
    extra = [f".ic v(xcore.vctrl)={volt} v(xcore.xlpf.zero)={volt}"]
    params = {"vpre": volt, "stop_time": stop}
    controls = loop.CONTROLS
    if force:
        lines, release = force_lines(corner, ratio)
        params["stop_time"] = released_stop(corner, release)
        extra += lines
        params["ref_delay"] = REF_START
        controls = FORCE_CONTROLS
    loop.write_core(folder, f"{band:05b}", ratio=ratio, controls=controls, extra=extra)
    vectors, cpu = loop.run(folder, "fit", STEP, **params)
    start = "after FORCE" if force else "from power-up"
    if force:
        window = released_window(vectors, corner["vdd"], release, params["stop_time"])
        if window is None:
            print(f"  fit: SEL stays open after FORCE in band {band:05b} at {volt:.3f} V (N = {ratio}, {label})",
                  flush=True)
    found = tuning(vectors, corner["vdd"], window) if window else None
    if found is None:
        print(f"  fit: the core's ring does not run {start} in band {band:05b} at {volt:.3f} V "
              f"(N = {ratio}, {label})", flush=True)
    else:
        print(f"  fit: band {band:05b} at {volt:.3f} V runs at {found['frequency'] * 1e-9:.4f} GHz "
              f"{start} (N = {ratio}, {label}, {cpu:.0f} CPU s)", flush=True)
    return found, {"cpu_s": cpu, "steps": len(vectors["time"])}


def submit_points(pool, corner, band, ratio):
    if ratio == 8:
        return [pool.submit(core_run, corner, band, ratio, volt, f"n{ratio}-{k}", force=True)
                for k, volt in enumerate(VOLTS)]
    windows = (LOW_WINDOW, WINDOW, WINDOW)
    return [pool.submit(core_run, corner, band, ratio, volt, f"n{ratio}-{k}",
                        LONG if k == 2 else windows[k][1], windows[k])
            for k, volt in enumerate(VOLTS)]


def collect_points(jobs):
    """The three fitting points of a band, None where the ring does not run, and their costs."""
    found = [job.result() for job in jobs]
    points = [point for point, _ in found]
    costs = [cost for _, cost in found]
    return (None if any(point is None for point in points) else points), costs


def lock_point(points, target):
    """Lock voltage and K_f of a fitted band at a target frequency, or None outside the window."""
    curve = fit.quadratic([p["volt"] for p in points], [p["frequency"] for p in points])
    voltage = fit.lock_voltage(curve, target)
    if voltage is None:
        return None, None
    return voltage, fit.gain(curve, voltage)


def fitted_band(pool, corner, band, ratio, jobs):
    """Fit a band, moving to the next band where the target lies outside its window."""
    target = ratio * corner["params"]["fref_hz"]
    costs = []
    for _ in range(BAND_TRIES):
        points, spent = collect_points(jobs)
        costs += spent
        if points is None:
            return {"band": band, "ratio": ratio, "runs": False, "costs": costs}
        voltage, gain = lock_point(points, target)
        if voltage is not None:
            return {"band": band, "ratio": ratio, "runs": True, "points": points, "lock_v": voltage,
                    "kf_per_v": gain, "costs": costs}
        moved = band + (1 if points[1]["frequency"] > target else -1)
        if not 0 <= moved < ring.BANDS:
            break
        print(f"  fit: band {band:05b} misses {target * 1e-9:.4f} GHz in the window, trying {moved:05b}",
              flush=True)
        band = moved
        jobs = submit_points(pool, corner, band, ratio)
    raise spice.SimulationError(f"no band reaches {target * 1e-9:.4f} GHz in the window at N = {ratio}")


def mux_delay(corner, band):
    """The multiplexer's REF path delay (s) in the lock band, from the ring bench's mux deck."""
    folders = ring.Folders(["loop-fit-mux"], corner["name"])
    delay_ps = ring.mux_delay(folders, band)
    return delay_ps * 1e-12


def select_timing(corner, frequency):
    """The select bench's n15 run at the lock frequency (ps), whose SEL gate delay the model takes."""
    folder = spice.prepare(spice.workdir("loop-fit-selgen", corner["name"]), corner["name"])
    return selgen.run(folder, corner["name"], "n15", frequency, SELECT_CODE) | {"frequency": frequency,
                                                                               "code": SELECT_CODE}


def slow_band(corner, search):
    """The N = 8 band, seeded from the search's probes as the search scales the tt table."""
    probed = search["probed"]
    scale = np.median([probed[band] / (ring.TT_PRESET_GHZ[band] * 1e9) for band in probed])
    return int(ring.nearest_band(8 * corner["params"]["fref_hz"], scale * np.array(ring.TT_PRESET_GHZ) * 1e9))


def band_figures(result):
    """Printed figures of one fitted band."""
    ratio = result["ratio"]
    tag = f"fit_n{ratio}"
    figures = {f"{tag}_band": float(result["band"]), f"{tag}_ring_runs": float(result["runs"])}
    if not result["runs"]:
        start = "after FORCE" if ratio == 8 else "from power-up"
        print(f"fit: N = {ratio}, band {result['band']:05b}: the ring does not start {start}",
              flush=True)
        return figures
    points = ", ".join(f"{p['volt']:.4f} V {p['frequency'] * 1e-9:.4f} GHz" for p in result["points"])
    print(f"fit: N = {ratio}, band {result['band']:05b}: {points}; lock {result['lock_v']:.4f} V, "
          f"K_f {result['kf_per_v']:.2f} /V", flush=True)
    figures[f"{tag}_lock_v"] = result["lock_v"]
    figures[f"{tag}_kf_per_v"] = result["kf_per_v"]
    for key, point in zip(("lo", "preset", "hi"), result["points"]):
        figures[f"{tag}_{key}_ghz"] = point["frequency"] * 1e-9
    figures[f"{tag}_cpu_s"] = sum(cost["cpu_s"] for cost in result["costs"])
    return figures


def measure(corner_name, search=None):
    """The model's oscillator and divider fitted on the core in the N = 15 band."""
    corner = spice.corner(corner_name)
    started = time.time()
    fref = corner["params"]["fref_hz"]
    search = search or ring.lock_band(corner["name"], 15 * fref)
    band = search["band"]
    print(f"fit: N = 15 in band {band:05b}, from the ring bench's search", flush=True)

    # Run the three points, the select deck, the mux deck and the pump table three at a time
    with ThreadPoolExecutor(3) as pool:
        jobs = submit_points(pool, corner, band, 15)
        select = pool.submit(select_timing, corner, 15 * fref)
        mux = pool.submit(mux_delay, corner, band)
        grid = pool.submit(cp.match_grid, corner["name"])
        fast = fitted_band(pool, corner, band, 15, jobs)
        select, mux, grid = select.result(), mux.result(), grid.result()
    gate, mux_band = select["gate"] * 1e-12, band
    if not fast["runs"]:
        raise spice.SimulationError(f"the core's ring does not run in the N = 15 band {band:05b}")
    table = cp.table_at(*grid, fast["lock_v"])
    if fast["band"] != band:
        print(f"fit: the core reaches N = 15 in band {fast['band']:05b}, not in the search's "
              f"{band:05b}, and keeps it", flush=True)
        band = fast["band"]
    flops = np.concatenate([point["flops"] for point in fast["points"]])
    if flops.size == 0:
        raise spice.SimulationError("the fitting runs give no DIV edge for the flip-flop delay")
    flop = float(np.mean(flops))

    figures = band_figures(fast)
    print(f"fit: I_cp at the lock point's {fast['lock_v']:.4f} V, PDAC 0 to 15 (uA): "
          + " ".join(f"{value:.2f}" for value in table), flush=True)
    print(f"fit: DIV {flop * 1e12:.2f} ps after N3 (core), mux REF path {mux * 1e12:.2f} ps "
          f"(mux deck), select gate {gate * 1e12:.2f} ps (select deck)", flush=True)
    figures.update({"fit_div_flop_ps": flop * 1e12, "fit_mux_ps": mux * 1e12,
                    "fit_sel_gate_ps": gate * 1e12, "fit_minutes": (time.time() - started) / 60})
    model = {"band": band, "volts": [p["volt"] for p in fast["points"]],
             "frequencies": [p["frequency"] for p in fast["points"]],
             "lock_v": fast["lock_v"], "kf_per_v": fast["kf_per_v"], "flop": flop, "mux": mux,
             "gate": gate, "pump_table_ua": table, "mux_band": mux_band, "select": select,
             "pump_grid": grid}
    return figures, model


def slow_check(corner_name, search=None, band=None):
    """The core started by FORCE in the N = 8 band, one point at a time, and its lock point."""
    corner = spice.corner(corner_name)
    started = time.time()
    if band is None:
        band = slow_band(corner, search)
        print(f"fit: N = 8 in band {band:05b}, seeded from the search's probes", flush=True)
    else:
        print(f"fit: N = 8 in band {band:05b}, as given", flush=True)
    with ThreadPoolExecutor(1) as pool:
        result = fitted_band(pool, corner, band, 8, submit_points(pool, corner, band, 8))
    figures = band_figures(result)
    figures["fit_n8_minutes"] = (time.time() - started) / 60
    return figures


if __name__ == "__main__":
    # Fit N = 15 from the ring bench's search, or N = 8 alone from a given band (slow BAND)
    name = sys.argv[1] if len(sys.argv) > 1 else "tt_25c"
    if len(sys.argv) > 3 and sys.argv[2] == "slow":
        found = slow_check(name, band=int(sys.argv[3], 2))
    else:
        found, _ = measure(name)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
