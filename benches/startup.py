"""Start-up bench"""

import re
import sys
import time
from pathlib import Path

import numpy as np

import measure as waveforms
import spice

STAGES = ["0", "1", "2", "3"]
NEEDED = ["time", "v(force)", "v(sel)", "v(vbn)"] + [f"v({side}{stage})" for stage in STAGES
                                                   for side in "pn"]
SETTLED = 0.02
# A latched stage's outputs stay within a quarter of the supply of each other. REF edges kick the
# latched stage 0 through the mux's REF branch by up to about 90 mV (tt_25c), which is no edge.
LATCHED_LEVEL = 0.25
RUNNING_SWING = 0.5
MIN_RING_HZ = 1e9
BIAS_NODES = ["v(vbn)", "v(vbp)", "v(vbncp)", "v(vbpcp)", "v(iref)"]

# FORCE held and the record after the release, in REF cycles
# The bench holds FORCE for two REF cycles, because stage 0 follows REF from the first edge on,
# and judges the ring over the last of 2.5 cycles after the release. The full run holds FORCE
# for N + 2 cycles at N = 15, as the sequencer does.
SHORT = {"hold_cycles": 2, "after_cycles": 2.5}
FULL = {"hold_cycles": 17, "after_cycles": 3}

# Power-up runs: the slowest and the fastest band at both ends of the control window, REF
# static, INJ_EN and FORCE low, and stage 0 kicked as the loop bench kicks it.
POWER_UP_BANDS = ["11111", "00000"]
WINDOW_ENDS = [0.20, 0.45]
POWER_UP_POINTS = [(band, control) for band in POWER_UP_BANDS for control in WINDOW_ENDS]
POWER_UP_STOP = 5e-9
POWER_UP_JUDGED = 2e-9
# Both supplies ramp from 0 V, and SEL and SELB are judged once the supply is up.
POWER_UP_RAMP = 1e-9
POWER_UP_SETTLE = POWER_UP_RAMP
SEL_CLOSED = 0.2


def log(message):
    print(message, file=sys.stderr, flush=True)


def differential(vectors, stage):
    return vectors[f"v(p{stage})"] - vectors[f"v(n{stage})"]


def stage_swings(time, vectors, t0, t1):
    """Peak-to-peak of each stage's differential output between t0 and t1."""
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 2:
        raise waveforms.MeasureError(f"no samples between {t0:g} and {t1:g} s")
    return [float(np.ptp(differential(vectors, stage)[inside])) for stage in STAGES]


def ring_edges(time, vectors, stage="0", edge="rise"):
    """Zero crossings of a stage's differential output, none where it never crosses."""
    try:
        return waveforms.crossings(time, differential(vectors, stage), 0.0, edge)
    except waveforms.MeasureError:
        return np.array([])


def startup_figures(vectors, vdd, fref):
    """Latch before FORCE, first ring edge after it, and the free ring after the release.

    The start counts when, over the last REF cycle of the record, every stage's differential
    output swings at least half the supply, stage 0 runs above 1 GHz and SEL is closed. Whether
    the ring still held its latch in the REF cycle before FORCE is a figure of its own, and so is
    the largest split of a stage's outputs in that cycle.
    """
    waveforms.require(vectors, NEEDED, "startup.sp")
    time = waveforms._time("time", vectors["time"])
    period = 1 / fref
    level = vdd / 2

    # Find FORCE and its release, the last pulse of the record
    released = waveforms.crossings(time, vectors["v(force)"], level, "fall")[-1]
    rises = waveforms.crossings(time, vectors["v(force)"], level, "rise")
    rises = rises[rises < released]
    if rises.size == 0:
        raise waveforms.MeasureError("FORCE falls without having risen")
    asserted = rises[-1]
    if time[-1] < released + 2 * period:
        raise waveforms.MeasureError("the record ends less than two REF cycles after the release")

    # Check the bias has settled when FORCE rises
    bias = vectors["v(vbn)"]
    final = float(np.interp(released, time, bias))
    drift = abs(float(np.interp(asserted, time, bias)) - final) / abs(final)

    # Check the ring is latched before FORCE
    before = (time >= asserted - period) & (time <= asserted)
    if np.count_nonzero(before) < 2:
        raise waveforms.MeasureError("no samples in the REF cycle before FORCE")
    apart = max(float(np.max(np.abs(differential(vectors, stage)[before]))) for stage in STAGES)
    latched = apart < LATCHED_LEVEL * vdd

    # Time the first ring edge after FORCE, where stage 0's outputs part by a quarter supply
    parted = np.flatnonzero((time > asserted) & (np.abs(differential(vectors, "0")) > LATCHED_LEVEL * vdd))
    if parted.size == 0:
        raise waveforms.MeasureError("the ring makes no edge after FORCE")
    first_edge = time[parted[0]] - asserted
    edges = ring_edges(time, vectors)

    # Count ring cycles after the release and check every stage runs
    free = edges[edges > released]
    window = (time[-1] - period, time[-1])
    last = edges[(edges >= window[0]) & (edges <= window[1])]
    after = stage_swings(time, vectors, *window)
    frequency = (last.size - 1) / (last[-1] - last[0]) if last.size >= 2 else 0.0
    sel_closed = float(np.max(vectors["v(sel)"][time >= window[0]])) < 0.1 * vdd
    running = (min(after) >= RUNNING_SWING * vdd and frequency >= MIN_RING_HZ and sel_closed)
    return {"startup_ok": float(running),
            "latched_before_force": float(latched),
            "latched_split_mv": apart * 1e3,
            "bias_drift_pct": drift * 100,
            "first_edge_after_force_ps": first_edge * 1e12,
            "cycles_after_release": float(free.size),
            "ring_ghz_after_release": frequency / 1e9,
            "min_stage_swing_pct": min(after) / vdd * 100,
            "sel_closed": float(sel_closed)}


def powerup_figures(vectors, vdd):
    """SEL and SELB from power-up with INJ_EN and FORCE low, and the ring at the end of the record.

    Once the supply is up (from POWER_UP_SETTLE on), SEL must stay below a fifth of the supply
    and SELB above four fifths. SEL's peak during the ramp, and when it comes, are figures of their
    own, since below about 0.4 V the gates cannot follow a 1 ns ramp. The ring runs when, in each half of the last POWER_UP_JUDGED, every
    stage's differential output swings at least half the supply, and stage 0 runs above 1 GHz.
    """
    waveforms.require(vectors, NEEDED + ["v(selb)", "v(injen)"], "startup.sp")
    time = waveforms._time("time", vectors["time"])
    if time[-1] < POWER_UP_JUDGED + POWER_UP_SETTLE:
        raise waveforms.MeasureError("the power-up record is too short to judge")
    for name in ("v(force)", "v(injen)"):
        if float(np.max(vectors[name][time >= POWER_UP_SETTLE])) > 0.5 * vdd:
            raise waveforms.MeasureError(f"{name} rises in the power-up run")
    up = time >= POWER_UP_SETTLE
    sel_peak = float(np.max(vectors["v(sel)"][up]))
    selb_low = float(np.min(vectors["v(selb)"][up]))
    closed = sel_peak < SEL_CLOSED * vdd and selb_low > (1 - SEL_CLOSED) * vdd
    ramp = int(np.argmax(np.where(up, -np.inf, vectors["v(sel)"])))

    window = (time[-1] - POWER_UP_JUDGED, time[-1])
    edges = ring_edges(time, vectors)
    last = edges[(edges >= window[0]) & (edges <= window[1])]
    frequency = (last.size - 1) / (last[-1] - last[0]) if last.size >= 2 else 0.0
    middle = 0.5 * (window[0] + window[1])
    swing = min(stage_swings(time, vectors, window[0], middle) + stage_swings(time, vectors, middle, window[1]))
    running = swing >= RUNNING_SWING * vdd and frequency >= MIN_RING_HZ
    return {"ok": float(closed and running),
            "sel_closed": float(closed),
            "sel_peak_mv": sel_peak * 1e3,
            "sel_ramp_peak_mv": float(vectors["v(sel)"][ramp]) * 1e3,
            "sel_ramp_peak_ps": float(time[ramp]) * 1e12,
            "selb_low_mv": selb_low * 1e3,
            "ring_ghz": frequency / 1e9,
            "min_stage_swing_pct": swing / vdd * 100}


def bias_start(folder, control, label):
    """An .ic line that starts the bias where its operating point at the ramp's first current is."""
    text, raw = spice.bench("startup_bias.sp", folder, f"{label}_bias", control=control)
    vectors = spice.read_raw(raw)
    nodes = {name: values[-1] for name, values in vectors.items()
             if name.startswith("v(xbias.") or name in BIAS_NODES}
    missing = [name for name in BIAS_NODES if name not in nodes]
    if missing:
        raise spice.SimulationError(f"startup_bias.sp gave no {', '.join(missing)}")
    return ".ic " + " ".join(f"{name}={value:.6g}" for name, value in sorted(nodes.items()))


def deck(lines, params):
    """The start-up deck with extra lines and parameters ahead of its analysis."""
    text = (spice.ROOT / "benches" / "startup.sp").read_text()
    lines = list(lines) + [f".param {name}={value}" for name, value in params.items()]
    return re.sub(r"(?m)^\.tran ", lambda found: "\n".join(lines) + "\n.tran ", text, count=1)


# Latched runs: the slowest band at the bottom of the window and the fastest at the top, where
# the starved stages are weakest and strongest.
LATCHED_POINTS = [("11111", 0.20), ("00000", 0.45)]


def point_name(band, control):
    return f"{band}_{round(control * 1000):d}mv"


def band_params(band):
    return {f"bit{4 - index}": bit for index, bit in enumerate(band)}


def powerup_run(folder, entry, band, control):
    """Power-up in one band at one VCTRL with REF static and INJ_EN and FORCE low."""
    params = {"latch": 0, "supply_start": 0, "supply_ramp": f"{POWER_UP_RAMP:g}", "ref_delay": 1,
              "force_at": 1, "iref_start": "10u",
              "control": control, "stop_time": f"{POWER_UP_STOP:g}", **band_params(band)}
    kick = ".ic v(p0)=0 v(n0)={vdd}"
    label = f"powerup_{point_name(band, control)}"
    started = time.time()
    text, raw = spice.run(deck([kick], params), folder, label)
    try:
        figures = powerup_figures(spice.read_raw(raw), entry["vdd"])
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{label} at {entry['name']}: {error}") from error
    log(f"  {label}: SEL peak {figures['sel_ramp_peak_mv']:.1f} mV at {figures['sel_ramp_peak_ps']:.0f} ps "
        f"in the ramp, {figures['sel_peak_mv']:.1f} mV after it, SELB low {figures['selb_low_mv']:.0f} mV, "
        f"ring {figures['ring_ghz']:.3f} GHz, smallest swing {figures['min_stage_swing_pct']:.0f} %, "
        f"{time.time() - started:.0f} s")
    return {f"{label}_{name}": value for name, value in figures.items()}


def force_run(folder, entry, timing, band, control):
    """From the latched ring through FORCE, with the bias ramping and REF running."""
    label = f"latched_{point_name(band, control)}"
    params = {**timing, "control": control, **band_params(band)}
    started = time.time()
    text, raw = spice.run(deck([bias_start(folder, control, label)], params), folder, label)
    try:
        figures = startup_figures(spice.read_raw(raw), entry["vdd"], entry["params"]["fref_hz"])
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{label} at {entry['name']}: {error}") from error
    log(f"  {label}: held before FORCE {figures['latched_before_force']:.0f}, first edge "
        f"{figures['first_edge_after_force_ps']:.1f} ps after FORCE, ring "
        f"{figures['ring_ghz_after_release']:.3f} GHz after the release, SEL closed "
        f"{figures['sel_closed']:.0f}, {time.time() - started:.0f} s")
    return {f"{label}_{name}": value for name, value in figures.items()}


def summary(figures):
    """Every power-up point and every latched point must pass."""
    powerup = [figures[f"powerup_{point_name(*point)}_ok"] for point in POWER_UP_POINTS]
    started = [figures[f"latched_{point_name(*point)}_startup_ok"] for point in LATCHED_POINTS]
    held = [figures[f"latched_{point_name(*point)}_latched_before_force"] for point in LATCHED_POINTS]
    return {"powerup_ok": float(all(powerup)), "startup_ok": float(all(started)),
            "latched_before_force": float(all(held))}


def folder_cpu(runs, folder):
    """CPU seconds of the ngspice runs in one folder.

    The checks bench runs its benches as threads of one process, so the process's child time
    would hold every bench's runs.
    """
    return float(sum(cpu for place, _, cpu, _ in runs if Path(place) == Path(folder)))


def measure(corner_name=None, timing=SHORT):
    folder = spice.prepare(spice.workdir("startup", corner_name), corner_name)
    entry = spice.corner(corner_name)
    points = ", ".join(f"{band} at {control:.2f} V" for band, control in POWER_UP_POINTS)
    log(f"startup at {entry['name']}: power-up in {points}, then the latched ring with the bias "
        f"ramping and FORCE for {timing['hold_cycles']} REF cycles, in {folder}")

    # Power up at each band and window end
    figures = {}
    for band, control in POWER_UP_POINTS:
        figures.update(powerup_run(folder, entry, band, control))

    # Release the latched ring at both window ends
    for band, control in LATCHED_POINTS:
        figures.update(force_run(folder, entry, timing, band, control))

    figures.update(summary(figures))
    figures["force_cycles"] = float(timing["hold_cycles"])
    figures["cpu_s"] = folder_cpu(spice.RUNS, folder)
    log(f"  startup at {entry['name']}: power-up {figures['powerup_ok']:.0f}, FORCE from the latch "
        f"{figures['startup_ok']:.0f}, {figures['cpu_s']:.0f} CPU s")
    return figures


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "full"]
    chosen = FULL if "full" in sys.argv[1:] else SHORT
    for name, value in measure(arguments[0] if arguments else None, chosen).items():
        print(f"{name} = {value:.6g}")
