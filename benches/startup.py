"""Start-up bench"""

import re
import resource
import sys
import time

import numpy as np

import measure as waveforms
import spice

STAGES = ["0", "1", "2", "3"]
NEEDED = ["time", "v(force)", "v(sel)", "v(vbn)"] + [f"v({side}{stage})" for stage in STAGES
                                                   for side in "pn"]
SETTLED = 0.02
LATCHED_SWING = 0.2
RUNNING_SWING = 0.5
MIN_RING_HZ = 1e9
BIAS_NODES = ["v(vbn)", "v(vbp)", "v(vbncp)", "v(vbpcp)", "v(iref)"]

# FORCE held and the record after the release, in REF cycles
# The bench holds FORCE for two REF cycles, because stage 0 follows REF from the first edge on,
# and judges the ring over the last of 2.5 cycles after the release. The full run holds FORCE
# for N + 2 cycles at N = 15, as the sequencer does.
SHORT = {"hold_cycles": 2, "after_cycles": 2.5}
FULL = {"hold_cycles": 17, "after_cycles": 3}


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
    the ring still held its latch in the REF cycle before FORCE is a figure of its own.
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
    before = stage_swings(time, vectors, asserted - period, asserted)
    latched = max(before) < LATCHED_SWING * vdd

    # Time the first ring edge after FORCE, of either sign
    edges = ring_edges(time, vectors)
    both = np.sort(np.concatenate([edges, ring_edges(time, vectors, edge="fall")]))
    following = both[both > asserted]
    if following.size == 0:
        raise waveforms.MeasureError("the ring makes no edge after FORCE")
    first_edge = following[0] - asserted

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
            "bias_drift_pct": drift * 100,
            "first_edge_after_force_ps": first_edge * 1e12,
            "cycles_after_release": float(free.size),
            "ring_ghz_after_release": frequency / 1e9,
            "min_stage_swing_pct": min(after) / vdd * 100,
            "sel_closed": float(sel_closed)}


def bias_start(folder):
    """An .ic line that starts the bias where its operating point at the ramp's first current is."""
    text, raw = spice.bench("startup_bias.sp", folder)
    vectors = spice.read_raw(raw)
    nodes = {name: values[-1] for name, values in vectors.items()
             if name.startswith("v(xbias.") or name in BIAS_NODES}
    missing = [name for name in BIAS_NODES if name not in nodes]
    if missing:
        raise spice.SimulationError(f"startup_bias.sp gave no {', '.join(missing)}")
    return ".ic " + " ".join(f"{name}={value:.6g}" for name, value in sorted(nodes.items()))


def deck(folder, timing):
    """The start-up deck with the bias started at its operating point and the given timing."""
    text = (spice.ROOT / "benches" / "startup.sp").read_text()
    lines = [bias_start(folder)] + [f".param {name}={value}" for name, value in timing.items()]
    return re.sub(r"(?m)^\.tran ", lambda found: "\n".join(lines) + "\n.tran ", text, count=1)


def measure(corner_name=None, timing=SHORT):
    folder = spice.prepare(spice.workdir("startup", corner_name), corner_name)
    entry = spice.corner(corner_name)
    log(f"startup at {entry['name']}: latched ring, bias ramp, FORCE for {timing['hold_cycles']} "
        f"REF cycles, in {folder}")
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    text, raw = spice.run(deck(folder, timing), folder, "startup")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    log(f"startup: run took {time.time() - started:.0f} s")
    try:
        figures = startup_figures(spice.read_raw(raw), entry["vdd"], entry["params"]["fref_hz"])
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"startup at {entry['name']}: {error}") from error
    figures["force_cycles"] = float(timing["hold_cycles"])
    figures["cpu_s"] = seconds
    return figures


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "full"]
    chosen = FULL if "full" in sys.argv[1:] else SHORT
    for name, value in measure(arguments[0] if arguments else None, chosen).items():
        print(f"{name} = {value:.6g}")
