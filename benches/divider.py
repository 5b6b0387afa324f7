"""Divider benches"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as waveforms
import spice

FREQUENCY = 4.6875e9
SWEEP_GHZ = [6.25, 7.5, 8.75, 10.0, 11.25]
SWEEP_CODES = [0, 7]
TOLERANCE = 0.05


def progress(text):
    print(text, file=sys.stderr, flush=True)


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
        raise spice.SimulationError(f"divider code must be an integer from 0 to 7, not {code!r}")
    return {"nsel2": code >> 2 & 1, "nsel1": code >> 1 & 1, "nsel0": code & 1}


def counts_right(edges, clock_edges, period, divisor):
    """True when at least two intervals are seen and every one is exactly the divisor."""
    if len(edges) < 3:
        return False
    counts = waveforms.cycle_counts(edges, clock_edges)
    spans = np.diff(edges) / period
    return bool(np.all(counts == divisor) and np.all(np.abs(spans - divisor) < TOLERANCE))


def count_figures(vectors, vdd, period, divisor):
    """Whether MOUT counts right against P2, its counts, and the power over its last period."""
    waveforms.require(vectors, ["time", "v(p2)", "v(mout)", "i(vdut)"], "div_count.sp")
    time = vectors["time"]
    level = vdd / 2
    clock_edges = waveforms.crossings(time, vectors["v(p2)"], level)

    # Read a silent output as a miscount, because the toggle sweep runs past the divider's limit
    try:
        edges = waveforms.crossings(time, vectors["v(mout)"], level)
    except waveforms.MeasureError:
        return False, [], float("nan")
    right = counts_right(edges, clock_edges, period, divisor)
    counts = waveforms.cycle_counts(edges, clock_edges).tolist() if len(edges) >= 2 else []

    # Average the supply over one whole output period
    power = float("nan")
    if len(edges) >= 2:
        power = waveforms.power_mw(time, vectors["i(vdut)"], vdd, edges[-2], edges[-1]) / 1e3
    return right, counts, power


def run_code(folder, corner_name, code, frequency):
    """Run the count deck for one code; return whether it counts right and the supply power."""
    divisor = 8 + code
    name = f"count_{code}_{frequency / 1e9:.3f}ghz"
    text, raw = spice.bench("div_count.sp", folder, name, freq=frequency,
                            cycles=3 * divisor + 4, **code_bits(code))
    vdd = spice.corner(corner_name)["vdd"]
    try:
        waveforms.require(spice.measures(text), ["supply"], name)
        right, counts, power = count_figures(spice.read_raw(raw), vdd, 1 / frequency, divisor)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{name}: {error}") from error
    progress(f"  N = {divisor} at {frequency / 1e9:.3f} GHz: "
             f"{'counts right' if right else 'miscounts'} {counts}")
    return right, power


def counts(folder, corner_name):
    """Whether every code counts right at the top frequency, and the power at N = 15."""
    progress(f"divider at {corner_name}: eight codes at {FREQUENCY / 1e9} GHz in {folder}")
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda code: run_code(folder, corner_name, code, FREQUENCY),
                                range(8)))
    return {"div_count_ok": float(all(right for right, _ in results)),
            "divider_power_mw": results[7][1] * 1e3}


def measure(corner_name):
    folder = spice.prepare(spice.workdir("divider-count", corner_name), corner_name)
    return {name: float(value) for name, value in counts(folder, corner_name).items()}


def full(corner_name):
    """The count at every code, then the toggle sweep of codes 0 and 7."""
    folder = spice.prepare(spice.workdir("divider-full", corner_name), corner_name)
    figures = counts(folder, corner_name)

    # Raise the clock until a code miscounts
    progress(f"divider at {corner_name}: toggle sweep, codes {SWEEP_CODES}")
    fastest = 0.0
    for gigahertz in SWEEP_GHZ:
        with ThreadPoolExecutor(2) as pool:
            passed = list(pool.map(
                lambda code: run_code(folder, corner_name, code, gigahertz * 1e9)[0],
                SWEEP_CODES))
        if not all(passed):
            break
        fastest = gigahertz
    figures["div_fmax_ghz"] = fastest
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    action, corner_name = spice.command_line(sys.argv[1:], measure, full)
    for key, value in action(corner_name).items():
        print(f"{key} = {value:.6g}")
