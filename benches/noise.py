"""Random-jitter bench"""

import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import behavioural  # noqa: E402
import measure as waves  # noqa: E402
import spice  # noqa: E402
from model import fit  # noqa: E402
from model import noise as budget  # noqa: E402

RATIOS = (8, 15)
STEP = 1e-12

# Kicks of 0.5 fC, 2 ps wide. A node holds about 3 fC over its swing, so a few fC would move it
# out of the linear range. Four kicks a node, folded by stage type, give 24 points of the delay
# stage's ISF and 8 of the mux's within the CPU time of one run.
KICK_C = 0.5e-15
KICK_WIDTH = 2e-12
KICKS_PER_NODE = 4
RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
MUX_NODES = ("p0", "n0")
START_S = 1.0e-9
SETTLE_CYCLES = 0.8
# Eight times the spacing is 1/4 cycle past a whole number, so each node's four kicks spread
# evenly over the cycle.
SPACING_CYCLES = 1.53125
CLKBUF_MARGIN_S = 10e-12
# buffer kick offsets before a CLKOUT rise at 4.6875 GHz, stretched with the period
CLKBUF_OFFSETS_S = (-36e-12, -30e-12, -25e-12, -20e-12, -16e-12, -12e-12, -8e-12, -4e-12, 0.0, 5e-12)
CLKBUF_AT_HZ = 4.6875e9

# bias points of the cycle for .noise
NOISE_PHASES = 12
ASSIGN_PHASES = (0, 6)
BIAS_NETS = ("iref", "vbn", "vbp", "vbncp", "vbpcp")
NOISE_SWEEP = (1e3, 1e10, 4)
FLICKER_AT_HZ = 1e4
CONTROL_WHITE_AT_HZ = 1e7

# The model's lock point must match the one the transistor runs used, or they run again.
VCTRL_TOLERANCE = 2e-3

# Injected edge and REFD edge. The deck clocks REF at 1 GHz, as the delay line sweep does, so
# one kicked edge costs a nanosecond. Kicks of 0.1 fC, because the reference path's nodes hold
# about 1 fF.
EDGE_PERIOD = 1e-9
EDGE_START = 2e-9
EDGE_KICK_C = 0.1e-15
# kick times about each node's own mid-supply crossing, in units of its 20 to 80 % time
EDGE_OFFSETS = (-2.5, -1.5, -0.5, 0.5, 1.5, 3.0)
# one in UNKICKED_EVERY cycles carries no kick and gives the undisturbed delays
UNKICKED_EVERY = 6
EDGE_SPOT_HZ = 1e9
EDGE_STEP = 1e-12
# The reference path's own noise does not depend on N, so it is kicked at N = 15 only, and the
# mux, whose band and bias follow N, at both.
MUX_OUTPUTS = ("outp", "outn")
REFIN = "refin"
SHARED_NODES = ("refbar",)
INJECTED_NODES = ("balance1", "balancea", "balanceb", "balancec", "passed", "split", "refp", "refn",
                  "outp", "outn")
REFD_NODES = ("phasepassed", "phase", "ckb", "ckd", "slave", "q", "linea", "lineb", "linec", "refd")
# Every other switching net of the reference path is held at its level too, stack nodes apart.
HELD_NODES = ("master", "masterb") + tuple(f"reset{k}" for k in range(1, 10)) + ("resetb",)
REFPATH_PORTS = ("refbar", "balance1", "balancea", "balanceb", "balancec", "passed", "split",
                 "phasepassed", "phase", "ckb", "ckd", "master", "masterb", "slave", "q", "linea",
                 "lineb", "linec") + HELD_NODES[2:]
SOURCES = ("ring", "mux", "refpath", "pump", "filter", "bias", "bias_rg", "clkbuf")


def log(message):
    print(f"noise: {message}", flush=True)


# Netlist helpers

def subckt_ports(text, name):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise spice.SimulationError(f"no subcircuit {name} in the cells")
    return found[1].replace("\n+", " ").split()


def cells_text(folder):
    text = (Path(folder) / "cells.spice").read_text()
    included = re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)
    return text + "".join(Path(path).read_text() for path in included)


def pump_line(text, code):
    """The pump with both switches on, in tracking mode, at a PDAC code."""
    levels = {"VDD": "vdd", "VSS": "0", "UP": "high", "UPB": "low", "DN": "high", "DNB": "low",
              "VBPCP": "vbpcp", "VBNCP": "vbncp", "ACQ": "low", "PRESET": "low", "VPRE": "vpre",
              "EN": "high", "CP_EN": "high", "VCTRL": "vctrl"}
    ports = subckt_ports(text, "cp")
    bits = [int(found[1]) for found in (re.fullmatch(r"PDAC(\d+)", port, re.I) for port in ports) if found]
    if not bits:
        raise spice.SimulationError("the pump has no PDAC pins")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** (max(bits) + 1):
        raise spice.SimulationError(f"PDAC code {code!r} does not fit the pump's {max(bits) + 1} bits")
    pins = []
    for port in ports:
        found = re.fullmatch(r"PDAC(\d+)", port, re.I)
        if found:
            pins.append("high" if (code >> int(found[1])) & 1 else "low")
        else:
            pins.append(levels.get(port.upper(), "low"))
    return f"Xcp {' '.join(pins)} cp\n"


def probe_cell(text, name, ports):
    """A copy of a cell, named NAME_probe, with internal nets brought out as extra ports."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise spice.SimulationError(f"no subcircuit {name} in the cells")
    lines = found[0].split("\n")
    count = 1
    while count < len(lines) and lines[count].startswith("+"):
        count += 1
    listed = " ".join(line.lstrip("+") for line in lines[:count]).split()[2:]
    body = lines[count:-1]
    nets = {word.lower() for line in body if line.strip() and line.lstrip()[0] not in "*.+"
            for word in line.split()[1:]}
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise spice.SimulationError(f"{name} has no net {', '.join(missing)}")
    return "\n".join([f".subckt {name}_probe {' '.join(listed + list(ports))}"] + body
                     + [f".ends {name}_probe", ""])


def code_bits(band):
    return {f"bit{k}": (band >> k) & 1 for k in range(5)}


# Lock points

def operating_points(figures, corner):
    """Band, VCTRL and K_f at each N from the ring bench's tuning table, as band search keeps them.

    The model takes the same table and the same choice, and its calibration adds PDAC and g.
    """
    try:
        table = fit.tuning_table(figures)
    except fit.FitError as error:
        raise waves.MeasureError(str(error)) from None
    model = {"bands": table, "fref": float(corner["params"]["fref_hz"]),
             "lock_band": int(figures["ring_lock_band"]) if "ring_lock_band" in figures else None}
    points = {}
    for n in RATIOS:
        band = behavioural.lock_band(model, n)
        voltage = fit.lock_bands(model, n)[band]
        points[n] = {"band": band, "vctrl": voltage, "kf": fit.gain(table[band]["curve"], voltage)}
    return points


# Kick run

def kick_schedule(period):
    """Kick times and nodes: ring nodes in turn, CLKOUT kicks placed later from the edges."""
    count = KICKS_PER_NODE * len(RING_NODES)
    times = START_S + period * SPACING_CYCLES * np.arange(count)
    nodes = [RING_NODES[index % len(RING_NODES)] for index in range(count)]
    return times, nodes


def kick_source(name, node, times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}",
                   f"{start + KICK_WIDTH:.6e} 0"]
    return f"Ikick_{name} 0 {node} pwl({' '.join(points)})\n"


def kick_file(folder, times, nodes, clkbuf_times, save_all=False):
    # Keep every node of the kick run, so the noise runs can start from its levels
    lines = ["* charge kicks\n", ".save all\n" if save_all else ""]
    for node in RING_NODES:
        chosen = [time_s for time_s, name in zip(times, nodes) if name == node]
        if chosen:
            lines.append(kick_source(node, node, chosen, KICK_C))
    if len(clkbuf_times):
        lines.append(kick_source("clkout", "clkout", clkbuf_times, KICK_C))
    (folder / "kicks.spice").write_text("".join(lines))


def differential_edges(vectors):
    """Zero crossings of the four differential pairs, both directions, and their classes."""
    edges, classes = [], []
    for stage in range(4):
        differential = vectors[f"v(p{stage})"] - vectors[f"v(n{stage})"]
        for edge in ("rise", "fall"):
            found = waves.crossings(vectors["time"], differential, 0.0, edge)
            edges.append(found)
            classes += [f"{stage}{edge}"] * found.size
    return np.concatenate(edges), np.array(classes)


def node_offsets(vectors, supply, start, period):
    """Phase of each node's rising mid-supply crossing after P0's differential rise, in cycles."""
    time_s = vectors["time"]
    anchor = waves.crossings(time_s, vectors["v(p0)"] - vectors["v(n0)"], 0.0, "rise")
    anchor = anchor[anchor > start][0]
    offsets = {}
    for node in RING_NODES + ("clkout",):
        rises = waves.crossings(time_s, vectors[f"v({node})"], supply / 2, "rise")
        rises = rises[rises >= anchor]
        if rises.size == 0:
            raise spice.SimulationError(f"no {node} rising edge after {anchor:.4g} s")
        offsets[node] = float((rises[0] - anchor) / period % 1.0)
    return anchor, offsets


def probe_ring(folder, band, control, target, supply):
    """Period, CLKOUT rises and mean VBP and VBN of the ring at the lock point, without kicks."""
    kick_file(folder, [], [], [])
    probe_stop = START_S + 5.5 / target
    _, raw = spice.bench("noise_ring.sp", folder, "probe", seg1=f"{probe_stop:g}",
                         vc1=f"{control:g}", step=f"{STEP:g}", **code_bits(band))
    probe = spice.read_raw(raw)
    waves.require(probe, ["time", "v(clkout)", "v(vbp)", "v(vbn)"], "probe run")
    rises = waves.crossings(probe["time"], probe["v(clkout)"], supply / 2, "rise")
    rises = rises[rises > START_S - 1 / target]
    if rises.size < 4:
        raise spice.SimulationError(f"{rises.size} CLKOUT edges in the probe run, at least 4 are needed")
    period = float(np.median(np.diff(rises)))
    log(f"probe: band {band:02d} at {control:.4f} V runs at {1e-9 / period:.4f} GHz "
        f"(model {target / 1e9:.4f} GHz)")
    last = (probe["time"] >= rises[-2]) & (probe["time"] <= rises[-1])
    bias = {net: float(probe[f"v({net})"][last].mean()) for net in ("vbp", "vbn")}
    return {"period": period, "rises": rises, "bias": bias}


def run_kicks(folder, band, control, probe, supply):
    """The kick run: phase shift per kick, ring ISF by node, CLKOUT edge response."""
    period, rises = probe["period"], probe["rises"]
    times, nodes = kick_schedule(period)

    # Put CLKOUT kicks at set offsets before a CLKOUT rising edge that falls in the quiet stretch
    # between two ring kicks. The first gaps are used because the ring kicks' own phase shifts
    # add up later on.
    stop = times[-1] + period * (SPACING_CYCLES + 0.5)
    clkbuf_times = []
    stretch = period * CLKBUF_AT_HZ
    offsets = iter(np.array(CLKBUF_OFFSETS_S) * stretch)
    offset = next(offsets)
    for ring_kick, next_kick in zip(times[:-1], times[1:]):
        earliest = ring_kick + (SETTLE_CYCLES + 0.1) * period - min(offset, 0.0)
        edge = rises[0] + np.ceil((earliest - rises[0]) / period) * period
        if edge + max(offset, 0.0) + CLKBUF_MARGIN_S > next_kick:
            continue
        clkbuf_times.append(edge + offset)
        offset = next(offsets, None)
        if offset is None:
            break
    if len(clkbuf_times) < len(CLKBUF_OFFSETS_S):
        raise spice.SimulationError("too few quiet CLKOUT edges for the buffer kicks")
    clkbuf_times = np.array(clkbuf_times)

    kick_file(folder, times, nodes, clkbuf_times, save_all=True)
    log(f"kick run: {times.size} ring kicks and {clkbuf_times.size} CLKOUT kicks over {stop * 1e9:.1f} ns")
    _, raw = spice.bench("noise_ring.sp", folder, "kicks", seg1=f"{stop:g}", vc1=f"{control:g}",
                         step=f"{STEP:g}", **code_bits(band))
    vectors = spice.read_raw(raw)
    waves.require(vectors, ["time", "v(clkout)"] + [f"v({node})" for node in RING_NODES]
                  + [f"v({net})" for net in BIAS_NETS], "kick run")

    # fit the shifts from the differential edges
    edges, classes = differential_edges(vectors)
    kept = edges > START_S - 2 * period
    fit = budget.kick_shifts(edges[kept], classes[kept], times, period, SETTLE_CYCLES * period)
    measured = fit["period"]
    anchor, offsets = node_offsets(vectors, supply, START_S - 2 * period, measured)
    log(f"kick run: {1e-9 / measured:.4f} GHz, fit residual {fit['residual_s'] * 1e15:.1f} fs")

    # node capacitance from the step each kick leaves against the cycle before
    capacitance = {}
    time_s = vectors["time"]
    for node in RING_NODES:
        values = vectors[f"v({node})"]
        steps = []
        for kick in times[[index for index, name in enumerate(nodes) if name == node]]:
            ends = np.array([kick, kick + KICK_WIDTH, kick - measured, kick + KICK_WIDTH - measured])
            level = np.interp(ends, time_s, values)
            steps.append((level[1] - level[0]) - (level[3] - level[2]))
        steps = np.array(steps)
        if np.any(steps <= 0):
            raise spice.SimulationError(f"a kick on {node} did not raise the node")
        capacitance[node] = float(np.median(KICK_C / steps))

    # fold the kicks by node type, at phases relative to each node's own rising edge
    absolute = (times - anchor) / measured % 1.0
    response = {}
    for node in RING_NODES:
        chosen = [index for index, name in enumerate(nodes) if name == node]
        response[node] = budget.isf(absolute[chosen], fit["shifts"][chosen], KICK_C, measured)
    folded = {}
    for group, members in (("mux", MUX_NODES), ("stage", tuple(n for n in RING_NODES if n not in MUX_NODES))):
        phases = np.concatenate([(response[n]["phases"] - offsets[n]) % 1.0 for n in members])
        values = np.concatenate([response[n]["h"] for n in members])
        order = np.argsort(phases)
        phases, values = phases[order], values[order]
        keep = np.concatenate([[True], np.diff(phases) > 1e-6])
        folded[group] = {"phases": phases[keep], "h": values[keep]}

    # CLKOUT rising-edge response to its own kicks
    clk_rises = waves.crossings(vectors["time"], vectors["v(clkout)"], supply / 2, "rise")
    n0_rises = waves.crossings(vectors["time"], vectors["v(n0)"], supply / 2, "rise")
    delays = []
    for edge in clk_rises:
        before = n0_rises[n0_rises < edge]
        delays.append(edge - before[-1] if before.size else np.nan)
    delays = np.array(delays)
    disturbed = np.zeros(clk_rises.size, bool)
    for kick in np.concatenate([times, clkbuf_times]):
        disturbed |= (clk_rises > kick) & (clk_rises < kick + 1.2 * measured)
    quiet = delays[~disturbed & np.isfinite(delays) & (clk_rises > START_S)]
    if quiet.size < 5:
        raise spice.SimulationError("too few quiet CLKOUT edges for the buffer's reference delay")
    baseline = np.median(quiet)
    clk_shift, clk_offsets = [], []
    for kick in clkbuf_times:
        following = np.flatnonzero(clk_rises > kick)
        if following.size == 0:
            raise spice.SimulationError(f"no CLKOUT edge after the kick at {kick:.4g} s")
        clk_shift.append(baseline - delays[following[0]])
        clk_offsets.append(kick - clk_rises[following[0]])
    order = np.argsort(clk_offsets)
    clk_offsets = np.array(clk_offsets)[order]
    clk_h = np.array(clk_shift)[order] / KICK_C
    return {"fit": fit, "period": measured, "anchor": anchor, "offsets": offsets,
            "response": response, "folded": folded, "vectors": vectors, "capacitance": capacitance,
            "clkbuf": {"offsets": clk_offsets, "h": clk_h, "times": clkbuf_times,
                       "baseline": float(baseline)}}


# Noise runs

def sweep_block(commands):
    return ".control\n" + "\n".join(commands) + "\nquit\n.endc\n"


def noise_commands(runs, source, spot=None):
    """ngspice commands for a list of (alters, output, file) noise runs.

    With a spot frequency each run takes two points only, FLICKER_AT_HZ and the spot, because
    every point costs each device's noise and the runs are many. Each run's plots are destroyed
    once written, because a run of a hundred kept plots grew ngspice to 20 GB; the next run's
    plots then start again at noise1.
    """
    start, stop, per_decade = NOISE_SWEEP
    sweep = f"lin 2 {FLICKER_AT_HZ:g} {spot:.6e}" if spot else f"dec {per_decade} {start:g} {stop:g}"
    commands = []
    for alters, output, name in runs:
        commands += [f"alter {device} dc = {value:.6f}" for device, value in alters]
        commands += [f"noise v({output}) {source} {sweep} 1", f"write {name} noise1.all", "destroy all"]
    return commands


def read_noise(path):
    """Frequencies and each device's and resistor's total and flicker density (A^2/Hz) from a raw file."""
    if not Path(path).exists():
        raise spice.SimulationError(f"no noise file {Path(path).name}")
    vectors = spice.read_raw(path)
    waves.require(vectors, ["frequency", "onoise_spectrum"], Path(path).name)
    freq = vectors["frequency"]
    devices = {}
    for name, values in vectors.items():
        flicker = vectors.get(f"{name}_1overf")
        if name.startswith(("onoise_n.", "onoise_r.")) and flicker is not None:
            devices[name[len("onoise_"):]] = (values ** 2, flicker ** 2)
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(value[0] for value in devices.values())
    if not devices or np.any(summed > 1.05 * total + 1e-40):
        raise spice.SimulationError(f"{Path(path).name}: device noise does not add up to the total")
    return freq, devices


def group_of(device):
    """Budget group of a device by its instance path."""
    path = device.split(".")
    if "xrefpath" in path:
        return "refpath"
    if "xmux" in path:
        return "mux"
    if "xclkbuf" in path:
        return "clkbuf"
    if "xring" in path:
        return "mux" if "xstage0" in path else "stage"
    if "xbias" in path:
        return "bias"
    if "xcp" in path:
        return "cp"
    if "xlpf" in path:
        return "lpf"
    return "other"


def device_density(freq, values, white_at):
    """White density at white_at and flicker density at 1 Hz of one device, A^2/Hz."""
    total, flicker = values
    white = np.interp(np.log(white_at), np.log(freq), total - flicker)
    corner = np.interp(np.log(FLICKER_AT_HZ), np.log(freq), flicker) * FLICKER_AT_HZ
    return max(float(white), 0.0), float(corner)


def densities(freq, devices, white_at):
    """White density at white_at and flicker density at 1 Hz of each group, A^2/Hz."""
    groups = {}
    for device, values in devices.items():
        white, flicker = device_density(freq, values, white_at)
        entry = groups.setdefault(group_of(device), [0.0, 0.0])
        entry[0] += white
        entry[1] += flicker
    return groups


def feeding_node(fed):
    """The node into which each device puts most of its noise, from runs of single nodes."""
    if not fed:
        raise spice.SimulationError("no single-node noise runs")
    devices = set().union(*(set(values) for values in fed.values()))
    owner = {}
    for device in devices:
        best = max(fed, key=lambda node: fed[node].get(device, 0.0))
        owner[device] = best
    return owner


def node_levels(vectors, anchor, period, phases, nodes):
    """Each node's voltage at phases (cycles) of the cycle that starts at anchor."""
    time_s = vectors["time"]
    return {node: np.interp(anchor + phases * period, time_s, vectors[f"v({node})"]) for node in nodes}



def nodeset_lines(vectors, at, skip):
    """.nodeset of every saved bias, ring and buffer net at a time of the kick run."""
    lines = []
    for name, values in vectors.items():
        found = re.fullmatch(r"v\(((?:xbias|xring|xclkbuf)\.[\w.]+|iref|vbn|vbp|vbncp|vbpcp)\)", name)
        if found and found[1] not in skip:
            lines.append(f".nodeset v({found[1]})={float(np.interp(at, vectors['time'], values)):.5f}")
    return lines


def noise_points(folder, deck, points, starts, label, source, spot_hz, together=False, **params):
    """Run each bias point of a noise deck on its own, trying each way of finding its operating point.

    points holds (label, runs, time), and each of starts gives the lines that start the
    operating point at a time.
    """
    if together:
        # All points in one run first, each point on its own where that fails
        commands = noise_commands([run for _, runs, _ in points for run in runs], source, spot=spot_hz)
        (folder / "sweeps.spice").write_text("\n".join(starts[0](None)) + "\n" + sweep_block(commands))
        try:
            spice.bench(deck, folder, f"{label}_all", **params)
            return
        except spice.SimulationError:
            log(f"  {label}: an operating point failed, rerun one point at a time")
    for name, runs, at in points:
        spot = [run for run in runs if run[1] not in ("vbn", "vbp")]
        swept = [run for run in runs if run[1] in ("vbn", "vbp")]
        commands = noise_commands(spot, source, spot=spot_hz)
        commands += noise_commands(swept, source)
        for attempt, start in enumerate(starts):
            (folder / "sweeps.spice").write_text("\n".join(start(at)) + "\n" + sweep_block(commands))
            try:
                spice.bench(deck, folder, f"{label}_{name}", **params)
                break
            except spice.SimulationError:
                if attempt + 1 == len(starts):
                    raise
                log(f"  {name}: the operating point failed, rerun from other start levels")


def run_node_noise(folder, band, control, kicks):
    """Short-circuit noise into every ring node and CLKOUT at bias points of the cycle."""
    period, anchor = kicks["period"], kicks["anchor"]
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    nodes = RING_NODES + ("clkout",)
    levels = node_levels(kicks["vectors"], anchor, period, phases, nodes)

    # The CLKOUT bias points sit at the kick offsets around its rising edge.
    edge = anchor + kicks["offsets"]["clkout"] * period
    clk_times = edge + kicks["clkbuf"]["offsets"]
    if clk_times.max() > START_S or clk_times.min() < anchor - period:
        raise spice.SimulationError("the CLKOUT bias points fall outside the quiet cycle")
    clk_levels = node_levels(kicks["vectors"], 0.0, 1.0, clk_times, nodes)

    # One run a bias point takes the sum of the ring node currents. Runs at two opposite bias
    # points take each node alone, to find the node that each device feeds.
    points, files = [], []
    for index in range(NOISE_PHASES):
        alters = [(f"vforce_{node}", levels[node][index]) for node in nodes]
        runs = [(alters, "sense_ring", f"ring_{index:02d}.raw")]
        files.append(("ring", index, f"ring_{index:02d}.raw"))
        if index in ASSIGN_PHASES:
            for node in RING_NODES:
                name = f"assign_{index:02d}_{node}.raw"
                runs.append(([], f"sense_{node}", name))
                files.append(("assign", node, name))
        if index == 0:
            runs += [([], "vbn", "bias_vbn.raw"), ([], "vbp", "bias_vbp.raw")]
        points.append((f"ring{index:02d}", runs, anchor + phases[index] * period))
    for index in range(clk_times.size):
        alters = [(f"vforce_{node}", clk_levels[node][index]) for node in nodes]
        name = f"clkbuf_{index:02d}.raw"
        points.append((f"clkbuf{index:02d}", [(alters, "sense_clkout", name)], clk_times[index]))
        files.append(("clkbuf", index, name))

    # Start each bias point from every net's level in the kick run at that time, then by gmin
    # stepping, then from the bias nets' mean levels, because at ff_m40c in band 16 one bias
    # point failed both of the latter two.
    vectors = kicks["vectors"]
    quiet = (vectors["time"] > anchor) & (vectors["time"] < anchor + period)
    means = " ".join(f"v({net})={vectors[f'v({net})'][quiet].mean():.4f}" for net in BIAS_NETS)
    starts = (lambda at: [".options itl1=200"] + nodeset_lines(vectors, at, nodes),
              lambda at: [".options noopiter"],
              lambda at: [".options itl1=200", f".nodeset {means}"])
    log(f"node noise: {len(files)} noise runs at {NOISE_PHASES} ring and {clk_times.size} CLKOUT bias points")
    noise_points(folder, "noise_nodes.sp", points, starts, "nodes", "vcontrol", 1 / period,
                 vc=f"{control:g}", **code_bits(band))

    # collect white and flicker densities by device and phase
    f0 = 1 / period
    sums, fed, clkbuf_noise = {}, {}, []
    for kind, key, name in files:
        freq, devices = read_noise(folder / name)
        if kind == "ring":
            sums[key] = (freq, devices)
        elif kind == "assign":
            seen = fed.setdefault(key, {})
            for device, values in devices.items():
                seen[device] = max(seen.get(device, 0.0), float(values[0].max()))
        else:
            clkbuf_noise.append(densities(freq, devices, f0).get("clkbuf", [0.0, 0.0]))
    owner = feeding_node(fed)
    ring_noise = {}
    for index, (freq, devices) in sums.items():
        for device, values in devices.items():
            if group_of(device) not in ("stage", "mux"):
                continue
            entry = ring_noise.setdefault(device, np.zeros((NOISE_PHASES, 2)))
            entry[index] = device_density(freq, values, f0)
    return {"phases": phases, "ring": ring_noise, "clkbuf": np.array(clkbuf_noise),
            "bias": bias_referred(folder), "owner": owner}


def bias_referred(folder):
    """Bias noise referred to VCTRL (V^2/Hz by frequency) of each device, from its larger output."""
    referred = None
    for output in ("vbn", "vbp"):
        path = folder / f"bias_{output}.raw"
        vectors = spice.read_raw(path)
        waves.require(vectors, ["frequency", "onoise_spectrum", "inoise_spectrum"], path.name)
        gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
        freq, devices = read_noise(path)
        per_device = {device: values[0] / gain for device, values in devices.items()
                      if group_of(device) == "bias"}
        if not per_device:
            raise spice.SimulationError(f"{path.name} holds no bias device")
        if referred is None:
            referred = per_device
        else:
            referred = {device: np.maximum(referred[device], value) for device, value in per_device.items()}
    return freq, referred


def run_control_noise(folder, control, code):
    """Short-circuit noise current into VCTRL with both pump switches on, at a PDAC code."""
    (folder / "pump.spice").write_text(pump_line(cells_text(folder), code))
    runs = [([], "sense", "control.raw")]
    (folder / "sweeps.spice").write_text(sweep_block(noise_commands(runs, "vforce")))
    spice.bench("noise_control.sp", folder, "control", vc=f"{control:g}")
    return read_noise(folder / "control.raw")


# Injected and REFD edges

def edge_cells(folder):
    """The reference path's probe copy, written beside the cells."""
    text = probe_cell(cells_text(folder), "refpath", REFPATH_PORTS)
    (folder / "probe.spice").write_text(text)


def edge_nets():
    """Every net that the edge deck's noise runs hold, with the reference input first."""
    return (REFIN,) + REFPATH_PORTS + ("refp", "refn", "refd", "outp", "outn")


def crossings_or_none(time_s, values, level, edge):
    """Crossings of a level, an empty array where there are none."""
    try:
        return waves.crossings(time_s, values, level, edge)
    except waves.MeasureError:
        return np.array([])


def edge_crossings(vectors, supply, starts, stops):
    """Each net's mid-supply crossing and 20 to 80 % time in every REF cycle's window."""
    found = {}
    for net in edge_nets()[1:]:
        values = vectors[f"v({net})"]
        crossing, width = [], []
        for start, stop in zip(starts, stops):
            inside = (vectors["time"] >= start) & (vectors["time"] <= stop)
            times, levels = vectors["time"][inside], values[inside]
            moved = [crossings_or_none(times, levels, supply / 2, edge) for edge in ("rise", "fall")]
            moved = np.sort(np.concatenate(moved))
            if moved.size == 0:
                crossing.append(np.nan)
                width.append(np.nan)
                continue
            at = moved[0]
            low = [crossings_or_none(times, levels, supply * share, edge)
                   for share in (0.2, 0.8) for edge in ("rise", "fall")]
            near = [row[np.argmin(np.abs(row - at))] if row.size else np.nan for row in low]
            span = [abs(a - b) for a, b in ((near[0], near[2]), (near[1], near[3])) if np.isfinite(a - b)]
            crossing.append(at)
            width.append(min(span) if span else np.nan)
        found[net] = (np.array(crossing), np.array(width))
    return found


def edge_delays(vectors, supply, refin_rises):
    """Delay of the injected edge (mux output, differential) and of REFD after each REF rise."""
    time_s = vectors["time"]
    injected = crossings_or_none(time_s, vectors["v(outp)"] - vectors["v(outn)"], 0.0, "fall")
    refd = crossings_or_none(time_s, vectors["v(refd)"], supply / 2, "rise")
    delays = {}
    for name, edges in (("injected", injected), ("refd", refd)):
        following = waves.following(refin_rises, edges, EDGE_PERIOD / 2)
        if not np.all(np.isfinite(following)):
            raise spice.SimulationError(f"the {name} edge is missing after a REF rise")
        delays[name] = following - refin_rises
    return delays


def edge_schedule(crossing, width, full=True):
    """Kick times, the kicked nets, and the cycle of each kick.

    Each kicked cycle takes one net of the injected path and one of the REFD path, which do not
    reach each other's output, and the shared input inverter's net takes cycles of its own.
    Without full, only the mux outputs are kicked.
    """
    if full:
        pairs = [(net,) for net in SHARED_NODES] + list(zip(INJECTED_NODES, REFD_NODES))
    else:
        pairs = [(net,) for net in MUX_OUTPUTS]
    plan = []
    cycle = 1
    for group in pairs:
        for offset in EDGE_OFFSETS:
            if cycle % UNKICKED_EVERY == 0:
                cycle += 1
            plan.append((cycle, [(net, crossing[net] + offset * width[net]) for net in group]))
            cycle += 1
    return plan, cycle + 1


def edge_file(folder, kicks=(), held=None):
    """Kick sources for a transient, or holding sources and the summed sense for noise runs."""
    lines = ["* edge kicks or held nets\n"]
    by_net = {}
    for net, at in kicks:
        by_net.setdefault(net, []).append(at)
    for net, times in by_net.items():
        lines.append(kick_source(net, net, sorted(times), EDGE_KICK_C))
    if held is not None:
        nets = edge_nets()
        for net in nets:
            lines.append(f"Vforce_{net} {net} 0 {held.get(net, 0.0):.6f}\n")
            lines.append(f"Hsense_{net} sense_{net} 0 Vforce_{net} 1\n")
        previous = "0"
        for index, net in enumerate(nets[1:], 2):
            node = "sense_edge" if index == len(nets) else f"sum_{net}"
            lines.append(f"Hsum_{net} {node} {previous} Vforce_{net} 1\n")
            previous = node
    (folder / "edge.spice").write_text("".join(lines))


def run_edge(folder, band, levels, supply, full=True):
    """Jitter of the injected edge and of REFD from the reference path's and the mux's devices.

    levels holds the ring's VBP and VBN at the lock point. Without full, only the mux outputs
    are kicked (the mux's share at another N).
    """
    bias = {net: f"{levels[net]:.5f}" for net in ("vbp", "vbn")}
    edge_cells(folder)

    # Time every net's edge in a run without kicks
    edge_file(folder)
    _, raw = spice.bench("noise_edge.sp", folder, "edge_probe", cycles="3", step=f"{EDGE_STEP:g}",
                         **bias, **code_bits(band))
    probe = spice.read_raw(raw)
    waves.require(probe, ["time"] + [f"v({net})" for net in edge_nets()], "edge probe run")
    rises = waves.crossings(probe["time"], probe[f"v({REFIN})"], supply / 2, "rise")
    rises = rises[rises > EDGE_START]
    if rises.size < 2:
        raise spice.SimulationError("the edge probe run has fewer than two REF rises")
    crossings = edge_crossings(probe, supply, rises, rises + EDGE_PERIOD / 2)
    crossing, width = {}, {}
    for net in SHARED_NODES + INJECTED_NODES + REFD_NODES:
        at, span = crossings[net]
        if not (np.isfinite(at[-1]) and np.isfinite(span[-1]) and span[-1] > 0):
            raise spice.SimulationError(f"{net} does not switch after a REF rise")
        crossing[net], width[net] = at[-1] - rises[-1], span[-1]

    # Kick one net of each path a cycle
    plan, cycles = edge_schedule(crossing, width, full)
    first = rises[0]
    kicks_at = [(net, first + cycle * EDGE_PERIOD + at) for cycle, group in plan for net, at in group]
    edge_file(folder, kicks_at)
    log(f"edge run: {len(kicks_at)} kicks over {cycles} REF cycles")
    try:
        _, raw = spice.bench("noise_edge.sp", folder, "edge_kicks", cycles=str(cycles), step=f"{EDGE_STEP:g}",
                             **bias, **code_bits(band))
    except spice.SimulationError as error:
        if "too small" not in str(error):
            raise
        log(f"edge run: time step too small at {EDGE_STEP * 1e12:g} ps, rerun at {EDGE_STEP * 0.5e12:g} ps")
        _, raw = spice.bench("noise_edge.sp", folder, "edge_kicks", cycles=str(cycles), step=f"{EDGE_STEP / 2:g}",
                             **bias, **code_bits(band))
    record = spice.read_raw(raw)
    waves.require(record, ["time", "v(outp)", "v(outn)", "v(refd)", f"v({REFIN})"], "edge kick run")
    refin = waves.crossings(record["time"], record[f"v({REFIN})"], supply / 2, "rise")
    refin = refin[refin > EDGE_START]
    delays = edge_delays(record, supply, refin)
    kicked = {cycle for cycle, _ in plan}
    plain = [cycle for cycle in range(1, min(cycles, refin.size)) if cycle not in kicked]
    if len(plain) < 3:
        raise spice.SimulationError(f"{len(plain)} unkicked REF cycles in the edge run")
    baseline = {name: float(np.median(values[plain])) for name, values in delays.items()}
    scatter = max(float(np.ptp(values[plain])) for values in delays.values())

    # edge shift per unit charge of each net at its kick offsets
    response = {}
    for cycle, group in plan:
        if cycle >= refin.size:
            raise spice.SimulationError("the edge run ended before its last kick")
        for net, at in group:
            output = "refd" if net in REFD_NODES else "injected"
            shift = (delays[output][cycle] - baseline[output]) / EDGE_KICK_C
            entry = response.setdefault(net, {"times": [], "h": [], "output": output})
            entry["times"].append(at)
            entry["h"].append(shift)
            if net in SHARED_NODES:
                other = (delays["refd"][cycle] - baseline["refd"]) / EDGE_KICK_C
                response.setdefault(f"{net}:refd", {"times": [], "h": [], "output": "refd"})
                response[f"{net}:refd"]["times"].append(at)
                response[f"{net}:refd"]["h"].append(other)
    log(f"edge run: undisturbed edges scatter by {scatter * 1e15:.1f} fs")

    # Hold every net at its level at each kick time, and take the summed noise current there;
    # one time also takes each net alone, to find the net that each device feeds.
    times = np.unique(np.concatenate([np.array(entry["times"]) for entry in response.values()]))
    cycle_start = rises[-1]
    levels = {net: np.interp(cycle_start + times, probe["time"], probe[f"v({net})"]) for net in edge_nets()}
    points, files = [], []
    middle = times.size // 2
    for index, at in enumerate(times):
        held = {net: levels[net][index] for net in edge_nets()}
        alters = [(f"vforce_{net}", value) for net, value in held.items()]
        runs = [(alters, "sense_edge", f"edge_{index:02d}.raw")]
        files.append(("sum", index, f"edge_{index:02d}.raw"))
        if index == middle:
            for net in edge_nets()[1:]:
                runs.append(([], f"sense_{net}", f"edge_assign_{net}.raw"))
                files.append(("assign", net, f"edge_assign_{net}.raw"))
        points.append((f"edge{index:02d}", runs, at))
    edge_file(folder, held={net: levels[net][0] for net in edge_nets()})
    starts = (lambda at: [".options itl1=200"], lambda at: [".options noopiter"])
    log(f"edge noise: {len(files)} noise runs at {times.size} bias points")
    noise_points(folder, "noise_edge_nodes.sp", points, starts, "edge", "vbp", EDGE_SPOT_HZ, together=True,
                 **bias, **code_bits(band))

    sums, fed = {}, {}
    for kind, key, name in files:
        freq, devices = read_noise(folder / name)
        if kind == "sum":
            sums[key] = {device: device_density(freq, values, EDGE_SPOT_HZ) for device, values in devices.items()
                         if group_of(device) in ("refpath", "mux")}
        else:
            fed[key] = {device: float(values[0].max()) for device, values in devices.items()}
    owner = feeding_node(fed)
    return {"times": times, "response": response, "sums": sums, "owner": owner, "baseline": baseline,
            "scatter_s": scatter}


def edge_budget(edge):
    """White variance and flicker (s^2, at 1 Hz) of the injected edge and of REFD, by group."""
    times = edge["times"]
    terms = {}
    for device in edge["sums"][0]:
        net = edge["owner"].get(device)
        if net is None:
            raise spice.SimulationError(f"{device} feeds no held net")
        white = np.array([edge["sums"][index][device][0] for index in range(times.size)])
        flicker = np.array([edge["sums"][index][device][1] for index in range(times.size)])
        for key in (net, f"{net}:refd"):
            entry = edge["response"].get(key)
            if entry is None:
                continue
            order = np.argsort(entry["times"])
            kick_times = np.array(entry["times"])[order]
            h = np.array(entry["h"])[order]
            # The response falls to nothing one kick spacing beyond the outer kicks.
            spacing = np.diff(kick_times).mean()
            grid = np.concatenate([[kick_times[0] - spacing], kick_times, [kick_times[-1] + spacing]])
            values = np.concatenate([[0.0], h, [0.0]])
            inside = (times >= grid[0]) & (times <= grid[-1])
            if inside.sum() < 2:
                continue
            weights = np.interp(times[inside], grid, values)
            variance, flicker_part = budget.edge_terms(times[inside], weights, white[inside], flicker[inside])
            slot = terms.setdefault((group_of(device), entry["output"]), [0.0, 0.0])
            slot[0] += variance
            slot[1] += flicker_part
    return terms


# Budget

def ring_sources(kicks, nodes_noise):
    """White FM (rad^2 Hz) and flicker FM (rad^2 Hz^2) coefficients of S_phi by group.

    Each device is projected on the ISF of the node it feeds before the devices are summed.
    """
    coefficients = {}
    phases = nodes_noise["phases"]
    for device, values in nodes_noise["ring"].items():
        group = group_of(device)
        node = nodes_noise["owner"].get(device)
        if node is None:
            raise spice.SimulationError(f"{device} feeds no ring node")
        folded = kicks["folded"]["mux" if node in MUX_NODES else "stage"]
        # The folded ISF is relative to each node's own rising edge.
        shifted = (phases - kicks["offsets"][node]) % 1.0
        single = budget.ltv_phase_noise(np.array([1.0, 2.0]), folded["phases"], folded["h"],
                                        shifted, values[:, 0], values[:, 1])
        # S(f) = (W + F/f)/(2 pi f)^2, solved from f = 1 and 2 Hz
        scaled = single * (2 * np.pi * np.array([1.0, 2.0])) ** 2
        flicker = 2 * (scaled[0] - scaled[1])
        white = scaled[0] - flicker
        entry = coefficients.setdefault(group, [0.0, 0.0])
        entry[0] += max(white, 0.0)
        entry[1] += max(flicker, 0.0)
    return coefficients


def clkbuf_jitter(kicks, nodes_noise):
    """Jitter of a CLKOUT rising edge from the buffer's own noise, s rms."""
    offsets = kicks["clkbuf"]["offsets"]
    h = kicks["clkbuf"]["h"]
    white = nodes_noise["clkbuf"][:, 0]
    # a white source of one-sided density S gives charge variance S/2 per second
    return float(np.sqrt(np.trapezoid(white / 2 * h ** 2, offsets)))


def control_terms(control, capacitance, duty):
    """White and flicker noise on VCTRL (V^2/Hz, flicker at 1 Hz) of the pump and the filter.

    The pump's noise reaches VCTRL only while its switches conduct. Gating by a duty d scales a
    white density by d but a slow (flicker) one by d^2. The filter's devices and R1 sit in series
    with C1, so their short-circuit current rises with frequency and is taken as the voltage it
    leaves on VCTRL at CONTROL_WHITE_AT_HZ.
    """
    freq, devices = control
    omega = 2 * np.pi * CONTROL_WHITE_AT_HZ * capacitance
    terms = {"pump": [0.0, 0.0], "filter": [0.0, 0.0]}
    for device, values in devices.items():
        group = group_of(device)
        if group not in ("cp", "lpf"):
            continue
        white, flicker = device_density(freq, values, CONTROL_WHITE_AT_HZ)
        if group == "lpf":
            terms["filter"][0] += white / omega ** 2
        else:
            terms["pump"][0] += duty * white
            terms["pump"][1] += duty ** 2 * flicker
    return terms


def bias_terms(bias):
    """White and flicker noise on VCTRL (V^2/Hz, flicker at 1 Hz) of the bias devices and of R_G."""
    freq, devices = bias
    terms = {}
    for device, volts in devices.items():
        key = "bias_rg" if device.startswith("r.") else "bias"
        white = float(np.interp(np.log(CONTROL_WHITE_AT_HZ), np.log(freq), volts))
        low = float(np.interp(np.log(FLICKER_AT_HZ), np.log(freq), volts))
        entry = terms.setdefault(key, [0.0, 0.0])
        entry[0] += white
        entry[1] += max(low - white, 0.0) * FLICKER_AT_HZ
    terms.setdefault("bias_rg", [0.0, 0.0])
    if "bias" not in terms:
        raise spice.SimulationError("no bias device in the bias noise runs")
    return terms


def combine(corner, point, f0, ring_coefficients, control, bias, edge_terms_found, clkbuf_sigma):
    """Output phase noise by source on a frequency grid, rad^2/Hz at f0, at one calibrated point."""
    params = corner["params"]
    f_ref = params["fref_hz"]
    low, high = params["rj_lo_hz"], params["rj_hi_hz"]
    freq = np.logspace(np.log10(low), np.log10(high), 161)
    gain = point["g"]
    loop = budget.tracking_highpass(freq, gain, f_ref)
    kf = point["kf"]
    capacitance = point["c1"] + point["c2"]

    # ring and mux in the free-running cycles, through the tracking loop and the injection reset
    sources = {}
    for group, name in (("stage", "ring"), ("mux", "mux")):
        white, flicker = ring_coefficients.get(group, (0.0, 0.0))

        def free(f, white=white, flicker=flicker):
            return (white + flicker / f) / (2 * np.pi * f) ** 2

        sources[name] = loop * budget.reset_transfer(freq, free, f_ref)

    # VCTRL: pump current on C_t, filter and bias as voltages
    pump = control_terms(control, capacitance, point["pfd_reset"] * f_ref)
    volts = {"filter": pump["filter"], **bias_terms(bias)}
    current = pump["pump"]

    def pump_free(f):
        return (kf * f0) ** 2 * (current[0] + current[1] / f) / (2 * np.pi * f * capacitance) ** 2 / f ** 2

    sources["pump"] = loop * budget.reset_transfer(freq, pump_free, f_ref)
    for name, (white, flicker) in volts.items():

        def volt_free(f, white=white, flicker=flicker):
            return (kf * f0) ** 2 * (white + flicker / f) / f ** 2

        sources[name] = loop * budget.reset_transfer(freq, volt_free, f_ref)

    # Reference path and mux at injection: the injected edge holds for a REF period, and both
    # edges reach the phase detector, which the tracking loop follows.
    radians = (2 * np.pi * f0) ** 2
    for group, name in (("refpath", "refpath"), ("mux", "mux")):
        injected = edge_terms_found.get((group, "injected"), (0.0, 0.0))
        refd = edge_terms_found.get((group, "refd"), (0.0, 0.0))
        sources[name] = sources.get(name, 0.0) + budget.reference_edges(freq, injected, refd, gain, f_ref, f0)

    sources["clkbuf"] = radians * budget.edge_jitter(freq, clkbuf_sigma, f0)
    ring_white = sum(value[0] for value in ring_coefficients.values())
    sigma_c = budget.cycle_jitter(ring_white, f0)
    injected = [edge_terms_found.get((group, "injected"), (0.0, 0.0))[0] for group in ("refpath", "mux")]
    sigma_ref = float(np.sqrt(sum(injected)))
    bias_fm = (2 * np.pi * kf * f0) ** 2 * sum(value[0] for value in volts.values())
    sigma_all = budget.cycle_jitter(ring_white + bias_fm, f0)
    return freq, sources, {"sigma_c": sigma_c, "sigma_ref": sigma_ref, "sigma_all": sigma_all,
                           "ring_white": ring_white,
                           "ring_flicker": sum(value[1] for value in ring_coefficients.values()),
                           "pump_white": current[0], "pump_flicker": current[1],
                           "bias_white": volts["bias"][0], "bias_rg_white": volts["bias_rg"][0],
                           "filter_white": volts["filter"][0]}


# Entry points

def corner_of(corner_name):
    return corner_name or os.environ.get("SIGNOFF_CORNER", "tt_25c")


def commit():
    """The checked-out commit, or "unknown" outside a git work tree."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown"


def write_spectra(path, freq, sources, corner_name, n, point):
    """Output phase noise by source (rad^2/Hz), one row a frequency, for the datasheet's plot."""
    names = list(sources)
    with open(path, "w", newline="") as handle:
        handle.write(f"# benches/run.py blocks {corner_name} at {commit()}, N = {n}, band {point['band']:02d}, "
                     f"PDAC {point['code']}, estimate from .noise and ISF kicks\n")
        writer = csv.writer(handle)
        writer.writerow(["freq_hz"] + names)
        for index, value in enumerate(freq):
            writer.writerow([f"{value:.6e}"] + [f"{float(sources[name][index]):.6e}" for name in names])


def read_spectra(path):
    """The header line, frequencies and sources of a phase_noise.csv."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise waves.MeasureError(f"{path} is not a phase-noise table")
    rows = list(csv.reader(lines[1:]))
    names = rows[0][1:]
    if rows[0][0] != "freq_hz" or not names:
        raise waves.MeasureError(f"{path} has no frequency and source columns")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError:
        raise waves.MeasureError(f"{path} holds a value that is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(names) + 1:
        raise waves.MeasureError(f"{path} has rows of unequal length")
    return lines[0][2:], values[:, 0], {name: values[:, index + 1] for index, name in enumerate(names)}


def plot(corner_name, target):
    """Draw the phase noise by source of the last blocks run at a corner, at N = 15."""
    path = spice.rundir(corner_name) / f"noise-n{max(RATIOS)}" / "phase_noise.csv"
    if not path.exists():
        raise SystemExit(f"no {path}: run benches/run.py blocks {corner_name} first")
    header, freq, sources = read_spectra(path)
    print(f"noise: phase noise from {path}", flush=True)
    run = header.split(", estimate")[0]
    budget.plot(freq, sources, target,
                f"Phase noise by source: estimate from .noise and ISF kicks, not a noise transient\n{run}")


def transistor_run(corner_name, n, point):
    """Kick runs and noise runs of the ring and the edges at one N's lock point."""
    full = n == max(RATIOS)
    corner = spice.corner(corner_name)
    supply = corner["vdd"]
    folder = spice.prepare(spice.workdir(f"noise-n{n}", corner_name), corner_name)
    log(f"N = {n}: band {point['band']:02d}, VCTRL {point['vctrl']:.4f} V, K_f {point['kf']:.2f} /V")
    target = n * corner["params"]["fref_hz"]
    probe = probe_ring(folder, point["band"], point["vctrl"], target, supply)

    # Run the edge deck in its own folder beside the ring's kick and noise runs
    edge_folder = spice.prepare(spice.workdir(f"noise-n{n}-edge", corner_name), corner_name)
    with ThreadPoolExecutor(max_workers=1) as side:
        edge_job = side.submit(run_edge, edge_folder, point["band"], probe["bias"], supply, full)
        kicks = run_kicks(folder, point["band"], point["vctrl"], probe, supply)
        nodes_noise = run_node_noise(folder, point["band"], point["vctrl"], kicks)
        edge = edge_job.result()
    kicks.pop("vectors")
    return {"folder": folder, "point": dict(point), "kicks": kicks, "nodes": nodes_noise, "edge": edge,
            "full": full}


def transistor_runs(corner_name, figures):
    """The transistor runs at both N, two at a time, from the ring bench's tuning table."""
    corner_name = corner_of(corner_name)
    points = operating_points(figures, spice.corner(corner_name))
    log(f"random-jitter estimate at {corner_name} (ISF kicks and .noise, not a noise transient)")
    with ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
        jobs = {n: pool.submit(transistor_run, corner_name, n, points[n]) for n in RATIOS}
        return {n: job.result() for n, job in jobs.items()}


def same_point(ran, calibrated):
    return ran["band"] == calibrated["band"] and abs(ran["vctrl"] - calibrated["vctrl"]) <= VCTRL_TOLERANCE


def measure(corner_name, runs, points):
    """rj_ps and each source's share at N = 8 and 15, at the model's calibrated points."""
    corner_name = corner_of(corner_name)
    corner = spice.corner(corner_name)
    params = corner["params"]
    started = time.time()
    figures, totals = {}, {}
    for n in RATIOS:
        if n not in points:
            raise spice.SimulationError(f"the model gave no calibrated point at N = {n}")
        point = points[n]
        run = runs[n]
        if not same_point(run["point"], point):
            log(f"N = {n}: the model keeps band {point['band']:02d} at {point['vctrl']:.4f} V, "
                f"not band {run['point']['band']:02d} at {run['point']['vctrl']:.4f} V, so the runs start again")
            run = transistor_run(corner_name, n, point)
        folder = run["folder"]
        control = run_control_noise(folder, point["vctrl"], point["code"])
        f0 = 1 / run["kicks"]["period"]
        coefficients = ring_sources(run["kicks"], run["nodes"])
        clkbuf_sigma = clkbuf_jitter(run["kicks"], run["nodes"])
        edge_found = edge_budget(run["edge"])
        if not run["full"]:
            reference = edge_budget(runs[max(RATIOS)]["edge"])
            edge_found.update({key: value for key, value in reference.items() if key[0] == "refpath"})
        freq, sources, parts = combine(corner, point, f0, coefficients, control, run["nodes"]["bias"],
                                       edge_found, clkbuf_sigma)
        jitter = budget.rj_ps(freq, sources, f0, params["rj_lo_hz"], params["rj_hi_hz"])
        totals[n] = jitter["total"]
        log(f"N = {n}: {jitter['total']:.3f} ps rms, band {point['band']:02d}, PDAC {point['code']}, "
            f"g {point['g']:.3f}: " + ", ".join(f"{name} {value:.3f}" for name, value in jitter.items()
                                                 if name != "total"))
        tag = f"n{n}"
        figures[f"{tag}_rj_ps"] = jitter["total"]
        for name, value in jitter.items():
            if name != "total":
                figures[f"{tag}_{name}_ps"] = value
        figures.update({
            f"{tag}_band": float(point["band"]), f"{tag}_vctrl": point["vctrl"], f"{tag}_kf_per_v": point["kf"],
            f"{tag}_pdac": float(point["code"]), f"{tag}_g": point["g"], f"{tag}_f0_ghz": f0 / 1e9,
            f"{tag}_sigma_c_fs": parts["sigma_c"] * 1e15, f"{tag}_sigma_ref_fs": parts["sigma_ref"] * 1e15,
            f"{tag}_clkbuf_edge_fs": clkbuf_sigma * 1e15,
            f"{tag}_kick_residual_fs": run["kicks"]["fit"]["residual_s"] * 1e15,
            f"{tag}_edge_scatter_fs": run["edge"]["scatter_s"] * 1e15,
            f"{tag}_ring_white_rad2hz": parts["ring_white"], f"{tag}_ring_flicker_rad2hz2": parts["ring_flicker"],
            f"{tag}_pump_white_a2hz": parts["pump_white"], f"{tag}_bias_white_v2hz": parts["bias_white"],
            f"{tag}_bias_rg_white_v2hz": parts["bias_rg_white"], f"{tag}_filter_white_v2hz": parts["filter_white"],
            f"{tag}_l1mhz_dbc": float(budget.spot_dbc(np.interp(1e6, freq, sum(sources.values())))),
        })
        write_spectra(folder / "phase_noise.csv", freq, sources, corner_name, n, point)
        if n == max(RATIOS):
            # Every white FM source gathers in the free-running cycles that a TRIM decision sees.
            figures["decision_ps"] = budget.decision_jitter(parts["sigma_all"], parts["sigma_ref"], n) * 1e12
    worst = max(totals, key=totals.get)
    figures["rj_ps"] = totals[worst]
    figures["rj_worst_n"] = float(worst)

    # the worst N's sources under the names the review reads
    for name in SOURCES:
        figures[f"{name}_ps"] = figures[f"n{worst}_{name}_ps"]
    control = [figures[f"n{worst}_{name}_ps"] for name in ("pump", "filter", "bias", "bias_rg")]
    figures["vc_ps"] = float(np.sqrt(np.sum(np.square(control))))
    figures["budget_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    plotting = bool(arguments) and arguments[0] == "plot"
    if plotting:
        arguments.pop(0)
    corner_name = corner_of(arguments[0] if arguments else None)
    if plotting:
        plot(corner_name, spice.ROOT / "doc" / "phase_noise.png")
        sys.exit(0)

    # The budget needs the same run's calibration, so the whole blocks bench runs.
    os.environ["SIGNOFF_CORNER"] = corner_name
    import run as benches

    sys.exit(benches.main(["run.py", "blocks", corner_name]))
