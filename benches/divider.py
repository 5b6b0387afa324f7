"""Divider benches"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as waveforms
import spice

FREQUENCY = 4.6875e9
SWEEP_CODES = [0, 7]
TOLERANCE = 0.05

# Speed sweep in steps of the ring's own fmax, on until a code miscounts
SPEED_STEPS = (1.0, 1.125, 1.25, 1.375, 1.5)
SPEED_NEEDED = 1.25

# Slowest band at the tt N = 8 lock point, where P2 and N2 cross well below mid-supply
BAND_FREQUENCY = 2.5e9
BAND_CONTROL = 0.315
BAND_DIVISOR = 8
# selgen's arm flip-flop needs MOUT high for one whole ring period
WIDTH_TOLERANCE = 0.1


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


def crossing_levels(time, p, n):
    """P's voltage at each crossing of P and N, interpolated between samples."""
    time, p, n = (np.asarray(values, dtype=float) for values in (time, p, n))
    difference = p - n
    index = np.nonzero(np.signbit(difference[1:]) != np.signbit(difference[:-1]))[0]
    if index.size == 0:
        raise waveforms.MeasureError("P and N never cross")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return p[index] + fraction * (p[index + 1] - p[index])


def band_figures(vectors, vdd, period, divisor=BAND_DIVISOR):
    """Count, MOUT's high time in ring periods and the P2/N2 crossing, from the second MOUT rise on."""
    waveforms.require(vectors, ["time", "v(p2)", "v(n2)", "v(mout)", "i(vdut)"], "div_band.sp")
    time = vectors["time"]
    right, counts, _ = count_figures(vectors, vdd, period, divisor)
    try:
        rises = waveforms.crossings(time, vectors["v(mout)"], vdd / 2, "rise")
        falls = waveforms.crossings(time, vectors["v(mout)"], vdd / 2, "fall")
        widths = waveforms.pulse_widths(rises, falls)
    except waveforms.MeasureError:
        widths = np.array([0.0])
    settled = time > (rises[1] if right else time[time.size // 2])
    levels = crossing_levels(time[settled], vectors["v(p2)"][settled], vectors["v(n2)"][settled])
    high = float(np.median(widths)) / period
    return {"div_band_count_ok": float(right), "div_band_mout_periods": high,
            "div_band_crossing_v": float(np.median(levels)),
            "div_band_ok": float(right and abs(high - 1) <= WIDTH_TOLERANCE)}, counts


def run_code(folder, corner_name, code, frequency, deck="div_count.sp"):
    """Run a count deck for one code; return whether it counts right and the supply power."""
    divisor = 8 + code
    name = f"{deck.split('.')[0].replace('div_', '')}_{code}_{frequency / 1e9:.3f}ghz"
    text, raw = spice.bench(deck, folder, name, freq=frequency,
                            cycles=3 * divisor + 4, **code_bits(code))
    vdd = spice.corner(corner_name)["vdd"]
    try:
        if deck == "div_count.sp":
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


def ring_fmax(corner_name):
    """fmax (Hz) of the corner's last ring bench run, and the file it comes from."""
    import ring

    table, source = ring.saved_table(corner_name)
    low, _, high = (np.array(column) for column in zip(*table))
    try:
        return waveforms.band_table(low, high)["fmax"], source
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{source}: {error}") from error


def speed_figures(ring_hz, passed):
    """Highest sweep frequency that every code passed, against the ring's fmax.

    passed holds one (frequency, every code counts right) pair a step, in sweep order; the sweep
    stops at the first step that fails.
    """
    if not ring_hz > 0:
        raise spice.SimulationError(f"ring fmax of {ring_hz!r} Hz")
    if not passed:
        raise spice.SimulationError("the speed sweep ran no step")
    fastest = 0.0
    for frequency, right in passed:
        if not right:
            break
        fastest = frequency
    return {"div_fmax_ghz": fastest / 1e9, "div_ring_fmax_ghz": ring_hz / 1e9,
            "div_speed_ratio": fastest / ring_hz,
            "div_speed_ok": float(fastest >= SPEED_NEEDED * ring_hz * (1 - 1e-9))}


def full(corner_name):
    """The count at every code, then codes 0 and 7 on ring-shaped edges from the ring's fmax up."""
    ring_hz, source = ring_fmax(corner_name)
    progress(f"divider at {corner_name}: ring fmax {ring_hz / 1e9:.3f} GHz from {source}")
    folder = spice.prepare(spice.workdir("divider-full", corner_name), corner_name)
    figures = counts(folder, corner_name)

    # Raise the clock until a code miscounts
    progress(f"divider at {corner_name}: speed sweep on ring-shaped edges, codes {SWEEP_CODES}")
    passed = []
    for step in SPEED_STEPS:
        frequency = step * ring_hz
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(
                lambda code: run_code(folder, corner_name, code, frequency, "div_speed.sp")[0],
                SWEEP_CODES))
        passed.append((frequency, all(results)))
        if not all(results):
            break
    figures |= speed_figures(ring_hz, passed)
    return {name: float(value) for name, value in figures.items()}


def band(corner_name):
    """N = 8 in the slowest band at its tt lock voltage, on two ring-stage copies."""
    folder = spice.prepare(spice.workdir("divider-band", corner_name), corner_name)
    progress(f"divider at {corner_name}: N = {BAND_DIVISOR} in band 11111 at {BAND_FREQUENCY / 1e9} GHz, "
             f"VCTRL = {BAND_CONTROL} V, in {folder}")
    _, raw = spice.bench("div_band.sp", folder, "band", freq=BAND_FREQUENCY, control=BAND_CONTROL,
                         cycles=3 * BAND_DIVISOR + 4, **code_bits(BAND_DIVISOR - 8))
    vdd = spice.corner(corner_name)["vdd"]
    try:
        figures, counts = band_figures(spice.read_raw(raw), vdd, 1 / BAND_FREQUENCY)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"div_band.sp: {error}") from error
    progress(f"  counts {counts}, MOUT high {figures['div_band_mout_periods']:.3f} ring periods, "
             f"P2 and N2 cross at {figures['div_band_crossing_v'] * 1e3:.0f} mV")
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if "band" in arguments:
        names = [argument for argument in arguments if argument != "band"]
        action, corner_name = band, (names[0] if names else "tt_25c")
    else:
        action, corner_name = spice.command_line(arguments, measure, full)
    for key, value in action(corner_name).items():
        print(f"{key} = {value:.6g}")
