"""Divider benches"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spice

FREQUENCY = 4.6875e9
SWEEP_GHZ = [6.25, 7.5, 8.75, 10.0, 11.25]
SWEEP_CODES = [0, 7]
TOLERANCE = 0.05


def progress(text):
    print(text, file=sys.stderr, flush=True)


def crossings(time, wave, level, rising=True):
    """Times at which a waveform crosses a level, by linear interpolation."""
    above = wave > level
    found = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def cycle_counts(edges, clock_edges):
    """Clock rising edges between each pair of output rising edges."""
    return [int(np.sum((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(edges, edges[1:])]


def counts_right(edges, clock_edges, period, divisor):
    """True when at least two intervals are seen and every one is exactly the divisor."""
    counts = cycle_counts(edges, clock_edges)
    spans = np.diff(edges) / period
    return (len(counts) >= 2 and all(count == divisor for count in counts)
            and bool(np.all(np.abs(spans - divisor) < TOLERANCE)))


def code_bits(code):
    return {"nsel2": code >> 2 & 1, "nsel1": code >> 1 & 1, "nsel0": code & 1}


def run_code(folder, corner_name, code, frequency):
    """Run the count deck for one code; return whether it counts right and the supply power."""
    divisor = 8 + code
    period = 1 / frequency
    name = f"count_{code}_{frequency / 1e9:.3f}ghz"
    text, raw = spice.bench("div_count.sp", folder, name, freq=frequency,
                            cycles=3 * divisor + 4, **code_bits(code))
    if "supply" not in spice.measures(text):
        raise spice.SimulationError(f"{name}: supply measure missing")
    vectors = spice.read_raw(raw)
    level = spice.corner(corner_name)["vdd"] / 2
    time = vectors["time"]
    edges = crossings(time, vectors["v(mout)"], level)
    clock_edges = crossings(time, vectors["v(p2)"], level)
    right = counts_right(edges, clock_edges, period, divisor)
    # average the supply over one whole output period
    power = float("nan")
    if len(edges) >= 2:
        window = (time >= edges[-2]) & (time <= edges[-1])
        current = np.trapezoid(vectors["i(vdut)"][window], time[window]) / (edges[-1] - edges[-2])
        power = -current * 2 * level
    progress(f"  N = {divisor} at {frequency / 1e9:.3f} GHz: "
             f"{'counts right' if right else 'WRONG'} {cycle_counts(edges, clock_edges)}")
    return right, power


def measure(corner_name):
    folder = spice.prepare(spice.ROOT / "build" / "dev" / "div" / f"divider_{corner_name}", corner_name)
    # count every code at the top frequency
    progress(f"divider at {corner_name}: eight codes at {FREQUENCY / 1e9} GHz")
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda code: run_code(folder, corner_name, code, FREQUENCY), range(8)))
    figures = {"div_count_ok": float(all(right for right, _ in results)),
               "divider_power_mw": results[7][1] * 1e3}

    # raise the clock until a code miscounts
    progress(f"divider at {corner_name}: toggle sweep, codes {SWEEP_CODES}")
    fastest = 0.0
    for gigahertz in SWEEP_GHZ:
        with ThreadPoolExecutor(2) as pool:
            passed = list(pool.map(lambda code: run_code(folder, corner_name, code, gigahertz * 1e9)[0],
                                   SWEEP_CODES))
        if not all(passed):
            break
        fastest = gigahertz
    figures["div_fmax_ghz"] = fastest
    return figures


if __name__ == "__main__":
    for key, value in measure(sys.argv[1] if len(sys.argv) > 1 else "tt_25c").items():
        print(f"{key} = {value:.6g}")
