"""Random-jitter bench"""

import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure as waves  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
from model import noise as budget  # noqa: E402

TARGET_HZ = 4.6875e9
NMAX = 15
STEP = 1e-12

# lock point search
CURVE_VOLTS = (0.25, 0.35, 0.45)
CURVE_SEGMENTS = ((1.0e-9, 0.5e-9), (1.2e-9, 0.5e-9), (1.1e-9, 0.5e-9))
SEARCHES = 4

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
CLKBUF_OFFSETS_S = (-36e-12, -30e-12, -25e-12, -20e-12, -16e-12, -12e-12, -8e-12, -4e-12, 0.0, 5e-12)

# bias points of the cycle for .noise
NOISE_PHASES = 12
ASSIGN_PHASES = (0, 6)
BIAS_NETS = ("iref", "vbn", "vbp", "vbncp", "vbpcp")
NOISE_SWEEP = (1e3, 1e10, 4)
FLICKER_AT_HZ = 1e4
CONTROL_WHITE_AT_HZ = 1e7

# Tracking gain that calibration sets with the pump code, taken as given because the code is the
# logic's choice and not this bench's.
TRACKING_GAIN = 0.20
# Both pump switches conduct for the PFD's reset pulse each REF cycle, at most 40 ps.
PUMP_ON_S = 40e-12
# The reference path is not kicked here. Its edge is taken as this many ring-stage transitions
# (input inverter, four balance stages, split and output), and the mux's REF branch as one more,
# a copy of the FB branch whose transition the kicks do measure.
REFPATH_STAGES = 7
STAGES_PER_CYCLE = 8


def log(message):
    print(f"noise: {message}", flush=True)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(
        resource.RUSAGE_CHILDREN).ru_stime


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


def pump_line(text):
    """The pump with both switches on, tracking mode, mid pump code."""
    levels = {"VDD": "vdd", "VSS": "0", "UP": "high", "UPB": "low", "DN": "high", "DNB": "low",
              "VBPCP": "vbpcp", "VBNCP": "vbncp", "ACQ": "low", "PRESET": "low", "VPRE": "vpre",
              "EN": "high", "CP_EN": "high", "VCTRL": "vctrl", "PDAC3": "high"}
    pins = [levels.get(port.upper(), "low") for port in subckt_ports(text, "cp")]
    return f"Xcp {' '.join(pins)} cp\n"


def filter_capacitance(corner):
    """C1 + C2 of the loop filter from its netlist, scaled by the corner's cscale."""
    text = (spice.ROOT / "circuits" / "lpf.sp").read_text()
    values = re.findall(r"(?im)^C(?!w)\w*\s+\S+\s+\S+\s+\{([\d.eE+-]+f?)\*cscale\}", text)
    if len(values) < 2:
        raise spice.SimulationError("lpf.sp does not give C1 and C2 as {value*cscale}")
    total = 0.0
    for value in values:
        total += float(value.rstrip("f")) * (1e-15 if value.endswith("f") else 1.0)
    return total * corner["params"]["cscale"]


def code_bits(band):
    return {f"bit{k}": (band >> k) & 1 for k in range(5)}


# Lock point

def curve(folder, band):
    params = {**ring.segment_params(CURVE_SEGMENTS, CURVE_VOLTS), **code_bits(band), "step": f"{2 * STEP:g}"}
    (folder / "kicks.spice").write_text("* no kicks\n")
    _, raw = spice.bench("noise_ring.sp", folder, f"curve{band:02d}", **params)
    vectors = spice.read_raw(raw)
    try:
        return ring.segment_frequencies(vectors, CURVE_SEGMENTS)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"band {band:05b}: {error}") from None


def quadratic_lock(target, volts, frequencies):
    """VCTRL where the parabola through three tuning points reaches target, and K_f there.

    A chord between two points of the bent curve misses the target by about 1 %.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != (3,) or frequencies.shape != (3,):
        raise waves.MeasureError("three tuning points are needed")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
        raise waves.MeasureError("the tuning points hold NaN or infinite values")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise waves.MeasureError("the tuning points do not rise with VCTRL")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise waves.MeasureError(f"{target / 1e9:.4g} GHz lies outside the tuning points")
    curve = np.polynomial.Polynomial.fit(volts, frequencies, 2).convert()
    slope = curve.deriv()
    roots = [root.real for root in (curve - target).roots()
             if abs(root.imag) < 1e-12 and volts[0] - 1e-9 <= root.real <= volts[-1] + 1e-9]
    roots = [root for root in roots if slope(root) > 0]
    if len(roots) != 1:
        raise waves.MeasureError("the tuning parabola does not cross the target once")
    return float(roots[0]), float(slope(roots[0]) / target)


def lock_point(folder):
    """Band and VCTRL for 4.6875 GHz with this bench's loads, and K_f there."""
    band = ring.nearest_band(TARGET_HZ / 1e9, ring.TT_PRESET_GHZ)
    tried = {}
    for _ in range(SEARCHES):
        found = curve(folder, band)
        tried[band] = found
        log(f"band {band:05b} at {', '.join(f'{v:.3f}' for v in CURVE_VOLTS)} V: "
            + " / ".join(f"{value / 1e9:.3f}" for value in found) + " GHz")
        if found[0] <= TARGET_HZ <= found[-1]:
            control, gain = quadratic_lock(TARGET_HZ, CURVE_VOLTS, found)
            return band, control, gain

        # step towards the target by the tt table's spacing
        scale = found[1] / (ring.TT_PRESET_GHZ[band] * 1e9)
        guess = ring.nearest_band(TARGET_HZ, scale * np.array(ring.TT_PRESET_GHZ) * 1e9)
        if guess in tried:
            guess = band + (1 if found[0] > TARGET_HZ else -1)
        if not 0 <= guess < ring.BANDS:
            break
        band = guess
    raise spice.SimulationError(f"no band reaches {TARGET_HZ / 1e9:g} GHz inside "
                                f"{CURVE_VOLTS[0]} to {CURVE_VOLTS[-1]} V")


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


def kick_file(folder, times, nodes, clkbuf_times):
    lines = ["* charge kicks\n"]
    for node in RING_NODES:
        chosen = [time_s for time_s, name in zip(times, nodes) if name == node]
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


def run_kicks(folder, band, control, period, supply):
    """The kick run: phase shift per kick, ring ISF by node, CLKOUT edge response."""
    times, nodes = kick_schedule(period)

    # Put CLKOUT kicks at set offsets before a CLKOUT rising edge that falls in the quiet stretch
    # between two ring kicks, predicted from a short run without kicks. The first gaps are used
    # because the ring kicks' own phase shifts add up later on.
    stop = times[-1] + period * (SPACING_CYCLES + 0.5)
    kick_file(folder, times, nodes, [])
    _, raw = spice.bench("noise_ring.sp", folder, "probe", seg1=f"{START_S + 1.5 * period:g}",
                         vc1=f"{control:g}", step=f"{STEP:g}", **code_bits(band))
    probe = spice.read_raw(raw)
    rises = waves.crossings(probe["time"], probe["v(clkout)"], supply / 2, "rise")
    rises = rises[rises > START_S - period]
    if rises.size < 1:
        raise spice.SimulationError("no CLKOUT edge in the probe run")
    clkbuf_times = []
    offsets = iter(CLKBUF_OFFSETS_S)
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

    kick_file(folder, times, nodes, clkbuf_times)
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


def noise_commands(runs, source, spot=None, first=0):
    """ngspice commands for a list of (alters, output, file) noise runs.

    With a spot frequency each run takes two points only, FLICKER_AT_HZ and the spot, because
    every point costs each device's noise and the ring runs are many.
    """
    start, stop, per_decade = NOISE_SWEEP
    sweep = f"lin 2 {FLICKER_AT_HZ:g} {spot:.6e}" if spot else f"dec {per_decade} {start:g} {stop:g}"
    commands = []
    for number, (alters, output, name) in enumerate(runs):
        commands += [f"alter {device} dc = {value:.6f}" for device, value in alters]
        commands.append(f"noise v({output}) {source} {sweep} 1")
        commands.append(f"write {name} noise{2 * (first + number) + 1}.all")
    return commands


def read_noise(path):
    """Frequencies and each device's white and flicker density (A^2/Hz) from a noise raw file."""
    if not Path(path).exists():
        raise spice.SimulationError(f"no noise file {Path(path).name}")
    vectors = spice.read_raw(path)
    waves.require(vectors, ["frequency", "onoise_spectrum"], Path(path).name)
    freq = vectors["frequency"]
    devices = {}
    for name, values in vectors.items():
        flicker = vectors.get(f"{name}_1overf")
        if name.startswith("onoise_n.") and flicker is not None:
            devices[name[len("onoise_"):]] = (values ** 2, flicker ** 2)
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(value[0] for value in devices.values())
    if not devices or np.any(summed > 1.05 * total + 1e-40):
        raise spice.SimulationError(f"{Path(path).name}: device noise does not add up to the total")
    return freq, devices


def group_of(device):
    """Budget group of a device by its instance path."""
    path = device.split(".")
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
        points.append((f"ring{index:02d}", runs))
    for index in range(clk_times.size):
        alters = [(f"vforce_{node}", clk_levels[node][index]) for node in nodes]
        name = f"clkbuf_{index:02d}.raw"
        points.append((f"clkbuf{index:02d}", [(alters, "sense_clkout", name)]))
        files.append(("clkbuf", index, name))

    # Run each bias point on its own, from gmin stepping first and from the kick run's bias
    # levels with Newton where that fails, because at ff_m40c each way fails at some points.
    quiet = (kicks["vectors"]["time"] > anchor) & (kicks["vectors"]["time"] < anchor + period)
    starts = " ".join(f"v({net})={kicks['vectors'][f'v({net})'][quiet].mean():.4f}" for net in BIAS_NETS)
    ways = (".options noopiter\n", f".options itl1=200\n.nodeset {starts}\n")
    log(f"node noise: {len(files)} noise runs at {NOISE_PHASES} ring and {clk_times.size} CLKOUT bias points")
    for label, runs in points:
        for attempt, way in enumerate(ways):
            spot = [run for run in runs if run[1] not in ("vbn", "vbp")]
            swept = [run for run in runs if run[1] in ("vbn", "vbp")]
            commands = noise_commands(spot, "vcontrol", spot=1 / period)
            commands += noise_commands(swept, "vcontrol", first=len(spot))
            (folder / "sweeps.spice").write_text(way + sweep_block(commands))
            try:
                spice.bench("noise_nodes.sp", folder, f"nodes_{label}", vc=f"{control:g}", **code_bits(band))
                break
            except spice.SimulationError as error:
                if attempt + 1 == len(ways):
                    raise
                log(f"  {label}: the operating point failed, rerun from the bias levels")

    # collect white and flicker densities by group, node and phase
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
            group = group_of(device)
            if group not in ("stage", "mux"):
                continue
            white, flicker = device_density(freq, values, f0)
            entry = ring_noise.setdefault((group, owner[device]), np.zeros((NOISE_PHASES, 2)))
            entry[index] += (white, flicker)
    bias = bias_referred(folder)
    return {"phases": phases, "ring": ring_noise, "clkbuf": np.array(clkbuf_noise), "bias": bias,
            "owner": owner}


def bias_referred(folder):
    """Bias noise referred to VCTRL (V^2/Hz by frequency), each device from its larger output."""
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
    return freq, sum(referred.values())


def run_control_noise(folder, control):
    """Short-circuit noise current into VCTRL with both pump switches on."""
    (folder / "pump.spice").write_text(pump_line(cells_text(folder)))
    runs = [([], "sense", "control.raw")]
    (folder / "sweeps.spice").write_text(sweep_block(noise_commands(runs, "vforce")))
    spice.bench("noise_control.sp", folder, "control", vc=f"{control:g}")
    freq, devices = read_noise(folder / "control.raw")
    return freq, devices


# Budget

def ring_sources(kicks, nodes_noise):
    """White FM (rad^2 Hz) and flicker FM (rad^2 Hz^2) coefficients of S_phi by group."""
    coefficients = {}
    phases = nodes_noise["phases"]
    for (group, node), values in nodes_noise["ring"].items():
        if group not in ("stage", "mux"):
            continue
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
        entry[0] += white
        entry[1] += flicker
    return coefficients


def clkbuf_jitter(kicks, nodes_noise):
    """Jitter of a CLKOUT rising edge from the buffer's own noise, s rms."""
    offsets = kicks["clkbuf"]["offsets"]
    h = kicks["clkbuf"]["h"]
    white = nodes_noise["clkbuf"][:, 0]
    # a white source of one-sided density S gives charge variance S/2 per second
    return float(np.sqrt(np.trapezoid(white / 2 * h ** 2, offsets)))


def combine(corner, f0, kf, ring_coefficients, control, bias, clkbuf_sigma, capacitance):
    """Output phase noise by source on a frequency grid, rad^2/Hz at f0."""
    params = corner["params"]
    f_ref = params["fref_hz"]
    low, high = params["rj_lo_hz"], params["rj_hi_hz"]
    freq = np.logspace(np.log10(low), np.log10(high), 161)
    loop = budget.tracking_highpass(freq, TRACKING_GAIN, f_ref)

    # ring: free running, through the tracking loop and the injection reset
    white = sum(value[0] for value in ring_coefficients.values())
    flicker = sum(value[1] for value in ring_coefficients.values())

    def ring_free(f):
        return (white + flicker / f) / (2 * np.pi * f) ** 2

    ring_out = loop * budget.reset_transfer(freq, ring_free, f_ref)

    # control voltage: pump and filter current on C_t, bias referred to VCTRL
    control_freq, control_devices = control
    # The pump's noise reaches VCTRL only while its switches conduct. Gating by a duty d scales
    # a white density by d but a slow (flicker) one by d^2.
    duty = PUMP_ON_S * f_ref
    current = {"cp": [0.0, 0.0], "lpf": [0.0, 0.0]}
    for device, values in control_devices.items():
        key = "lpf" if group_of(device) == "lpf" else "cp"
        white_weight, flicker_weight = (1.0, 1.0) if key == "lpf" else (duty, duty ** 2)
        white_part, flicker_part = device_density(control_freq, values, CONTROL_WHITE_AT_HZ)
        current[key][0] += white_weight * white_part
        current[key][1] += flicker_weight * flicker_part
    bias_freq, bias_volts = bias
    bias_white = float(np.interp(np.log(CONTROL_WHITE_AT_HZ), np.log(bias_freq), bias_volts))
    bias_low = float(np.interp(np.log(FLICKER_AT_HZ), np.log(bias_freq), bias_volts))
    bias_flicker = max(bias_low - bias_white, 0.0) * FLICKER_AT_HZ
    pump_white = current["cp"][0] + current["lpf"][0]
    pump_flicker = current["cp"][1] + current["lpf"][1]

    def pump_free(f):
        volts = (pump_white + pump_flicker / f) / (2 * np.pi * f * capacitance) ** 2
        return (kf * f0) ** 2 * volts / f ** 2

    def bias_free(f):
        return (kf * f0) ** 2 * (bias_white + bias_flicker / f) / f ** 2

    pump_out = loop * budget.reset_transfer(freq, pump_free, f_ref)
    bias_out = loop * budget.reset_transfer(freq, bias_free, f_ref)

    # reference path and mux, held for a REF period; buffer, on every edge
    sigma_c = budget.cycle_jitter(white, f0) if white > 0 else 0.0
    sigma_stage = sigma_c / np.sqrt(STAGES_PER_CYCLE)
    sigma_ref = np.sqrt((REFPATH_STAGES + 1) * sigma_stage ** 2 + budget.REFERENCE_SOURCE_JITTER_S ** 2)
    radians = (2 * np.pi * f0) ** 2
    reference_out = radians * budget.held_jitter(freq, sigma_ref, f_ref)
    clkbuf_out = radians * budget.edge_jitter(freq, clkbuf_sigma, f0)

    sources = {"ring": ring_out, "refpath": reference_out, "pump": pump_out, "bias": bias_out,
               "clkbuf": clkbuf_out}
    # every white FM source gathers in the free-running cycles that a TRIM decision sees
    bias_fm = (2 * np.pi * kf * f0) ** 2 * bias_white
    sigma_all = budget.cycle_jitter(white + bias_fm, f0)
    decision = budget.decision_jitter(sigma_all, sigma_ref, NMAX)
    return freq, sources, {"sigma_c": sigma_c, "sigma_ref": float(sigma_ref),
                           "sigma_all": sigma_all, "decision": decision,
                           "ring_white": white, "ring_flicker": flicker,
                           "pump_white": pump_white, "pump_flicker": pump_flicker,
                           "bias_white": bias_white, "bias_flicker": bias_flicker}


# Entry points

def corner_of(corner_name):
    return corner_name or os.environ.get("SIGNOFF_CORNER", "tt_25c")


def measure(corner_name=None, plot_path=None):
    corner_name = corner_of(corner_name)
    corner = spice.corner(corner_name)
    supply = corner["vdd"]
    started, cpu_started = time.time(), cpu_seconds()
    folder = spice.prepare(spice.workdir("noise", corner_name), corner_name)
    log(f"random-jitter estimate at {corner_name} (ISF kicks and .noise, not a noise transient)")

    band, control, kf = lock_point(folder)
    log(f"lock point band {band:05b}, VCTRL {control:.4f} V, K_f {kf:.2f} /V")
    kicks = run_kicks(folder, band, control, 1 / TARGET_HZ, supply)
    nodes_noise = run_node_noise(folder, band, control, kicks)
    control_noise = run_control_noise(folder, control)

    f0 = 1 / kicks["period"]
    coefficients = ring_sources(kicks, nodes_noise)
    clkbuf_sigma = clkbuf_jitter(kicks, nodes_noise)
    capacitance = filter_capacitance(corner)
    freq, sources, parts = combine(corner, f0, kf, coefficients, control_noise,
                                   nodes_noise["bias"], clkbuf_sigma, capacitance)
    params = corner["params"]
    jitter = budget.rj_ps(freq, sources, f0, params["rj_lo_hz"], params["rj_hi_hz"])
    if plot_path:
        budget.plot(freq, sources, plot_path,
                    f"MDLL output phase noise by source, {corner_name}, N = {NMAX}\n"
                    "estimate from schematic kicks and .noise (noise bench)")

    # Gamma on the usual scale, q_max = C*V_DD, from h and the node capacitance the kicks show
    stage = kicks["folded"]["stage"]
    mux = kicks["folded"]["mux"]
    charge_stage = supply * np.median([kicks["capacitance"][n] for n in RING_NODES if n not in MUX_NODES])
    charge_mux = supply * np.median([kicks["capacitance"][n] for n in MUX_NODES])
    figures = {
        "rj_ps": jitter["total"],
        "noise_ring_ps": jitter["ring"],
        "noise_refpath_ps": jitter["refpath"],
        "noise_vc_ps": float(np.hypot(jitter["pump"], jitter["bias"])),
        "noise_vc_pump_ps": jitter["pump"],
        "noise_vc_bias_ps": jitter["bias"],
        "noise_clkbuf_ps": jitter["clkbuf"],
        "noise_sigma_c_fs": parts["sigma_c"] * 1e15,
        "noise_sigma_ref_fs": parts["sigma_ref"] * 1e15,
        "noise_sigma_c_all_fs": parts["sigma_all"] * 1e15,
        "noise_decision_ps": parts["decision"] * 1e12,
        "noise_clkbuf_edge_fs": clkbuf_sigma * 1e15,
        "isf_rms": charge_stage * float(np.sqrt(budget.cycle_mean(stage["phases"], stage["h"] ** 2))),
        "isf_dc": charge_stage * budget.cycle_mean(stage["phases"], stage["h"]),
        "isf_mux_rms": charge_mux * float(np.sqrt(budget.cycle_mean(mux["phases"], mux["h"] ** 2))),
        "isf_mux_dc": charge_mux * budget.cycle_mean(mux["phases"], mux["h"]),
        "noise_node_c_ff": charge_stage / supply * 1e15,
        "noise_kick_residual_fs": kicks["fit"]["residual_s"] * 1e15,
        "noise_f0_ghz": f0 / 1e9,
        "noise_band": float(band),
        "noise_vctrl": control,
        "noise_kf_per_v": kf,
        "noise_ring_white_rad2hz": parts["ring_white"],
        "noise_ring_flicker_rad2hz2": parts["ring_flicker"],
        "noise_pump_white_a2hz": parts["pump_white"],
        "noise_bias_white_v2hz": parts["bias_white"],
        "noise_l1mhz_dbc": float(budget.spot_dbc(np.interp(1e6, freq, sum(sources.values())))),
    }
    # cycle-mean density into one ring node, by device group
    for group in ("stage", "mux", "bias"):
        found = [values for (name, node), values in nodes_noise["ring"].items() if name == group]
        if found:
            figures[f"noise_{group}_white_a2hz"] = float(np.mean([value[:, 0].mean() for value in found]))
            figures[f"noise_{group}_flicker_a2"] = float(np.mean([value[:, 1].mean() for value in found]))
    for node, values in kicks["response"].items():
        scale = supply * kicks["capacitance"][node]
        figures[f"isf_{node}_rms"] = scale * values["h_rms"]
        figures[f"isf_{node}_dc"] = scale * values["h_dc"]
    figures["noise_cpu_s"] = cpu_seconds() - cpu_started
    figures["measure_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    plotting = bool(arguments) and arguments[0] == "plot"
    if plotting:
        arguments.pop(0)
    corner_name = arguments[0] if arguments else None
    target = spice.ROOT / "doc" / "phase_noise.png" if plotting else None
    result = measure(corner_name, target)
    print("# random jitter and phase noise are estimates from simulated kick responses and "
          ".noise densities, not from a noise transient")
    print("# isf figures are Gamma with q_max = C_node * VDD, C_node from each kick's voltage step")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
