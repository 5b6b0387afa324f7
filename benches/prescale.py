"""Prescaler bench"""

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402

TREF = 3.2e-9
LEAD = 0.8e-9
GAP = 1.6e-9
MODULUS = 16
BITS = ("v(q0)", "v(q1)", "v(q2)", "v(q3)")
OUTPUTS = BITS + ("v(carry)",)

# Ring settings as (band, VCTRL, step, gates): band 00000 at the top of the window is the ring's
# fastest, band 10000 at the preset a mid one.
SETTINGS = {"fast": (0, 0.45, 2e-12, 1), "mid": (16, 0.325, 3.5e-12, 1)}

# The kit-driven clock runs at this multiple of the fastest ring frequency of the same run.
MARGIN = 1.25
MARGIN_GATES = 2
MARGIN_STEP = 2e-12

RETRY_STEP = 0.6
LOW, HIGH = 0.25, 0.75
READ_BEFORE = 0.15e-9


def progress(text):
    print(text, flush=True)


# Readout

def logic_word(time_s, bits, at, vdd):
    """Binary word of the bit waveforms (LSB first) at one moment, refusing a level mid-rail."""
    time_s = np.asarray(time_s, dtype=float)
    if not time_s.size or not time_s[0] <= at <= time_s[-1]:
        raise waves.MeasureError(f"no record at {at:g} s")
    if not bits:
        raise waves.MeasureError("no bits to read")
    word = 0
    for position, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time_s.shape:
            raise waves.MeasureError(f"bit {position} has {bit.size} samples for {time_s.size}")
        level = float(np.interp(at, time_s, bit)) / vdd
        if not np.isfinite(level) or LOW < level < HIGH:
            raise waves.MeasureError(f"bit {position} sits at {level:.2f} of the supply "
                                     f"at {at:g} s")
        word |= int(level >= HIGH) << position
    return word


def edges_between(edges, start, stop):
    """Number of edges after start and up to stop."""
    edges = np.asarray(edges, dtype=float)
    if not stop > start:
        raise waves.MeasureError(f"empty window {start:g} to {stop:g} s")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def check_word(word):
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < MODULUS:
        raise waves.MeasureError(f"Q must be an integer from 0 to {MODULUS - 1}, not {word!r}")
    return int(word)


def prescaler_count(carry_rises, start, stop, first, last):
    """Count between two readings as the logic takes it: MODULUS a CARRY rise, plus Q's change."""
    first, last = check_word(first), check_word(last)
    return MODULUS * edges_between(carry_rises, start, stop) + last - first


def ring_count(clock_edges, start, stop):
    """Ring cycles in a gate from the ring's own edges: frequency times gate, and whole edges."""
    edges = np.asarray(clock_edges, dtype=float)
    inside = edges[(edges > start) & (edges <= stop)]
    if inside.size < 3:
        raise waves.MeasureError(f"{inside.size} ring edges between {start:g} and {stop:g} s")
    frequency = waves.frequency(inside)
    return float(frequency * (stop - start)), int(inside.size), float(frequency)


def count_error(count, expected):
    return int(count) - int(np.floor(expected + 0.5))


def worst(values):
    """The value of largest magnitude, with its sign."""
    if values is None:
        raise waves.MeasureError("no values")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise waves.MeasureError("values must be a non-empty list of finite numbers")
    return float(values[int(np.argmax(np.abs(values)))])


# Gates

def gate_edges(time_s, enable, vdd, gates, after=0.0):
    """EN rise and fall of each gate after a start-up time, one pair a gate."""
    rises = waves.crossings(time_s, enable, vdd / 2, "rise")
    falls = waves.crossings(time_s, enable, vdd / 2, "fall")
    rises, falls = rises[rises > after], falls[falls > after]
    if rises.size != gates or falls.size != gates:
        raise waves.MeasureError(f"EN opens {rises.size} and closes {falls.size} times, "
                                 f"{gates} gates are expected")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise waves.MeasureError("EN edges do not alternate")
    return rises, falls


def output_edges(time_s, signal, vdd):
    found = []
    for edge in ("rise", "fall"):
        try:
            found.append(waves.crossings(time_s, signal, vdd / 2, edge))
        except waves.MeasureError as error:
            if "has no" not in str(error):
                raise
    return np.sort(np.concatenate(found)) if found else np.empty(0)


def gate_figures(vectors, clock, vdd, gates, gap, lead=LEAD):
    """Count, ring count, error and held edges of each gate of one run.

    Q is read just before EN rises and again just before the next gate would begin, and the
    count is the difference, as the logic takes it with the clear tied low.
    """
    waves.require(vectors, ["time", clock, "v(cnt_en)", *OUTPUTS], "prescale deck")
    time_s = vectors["time"]
    # Skip the first half of the lead, where a deck started from 0 V lifts EN for a moment.
    rises, falls = gate_edges(time_s, vectors["v(cnt_en)"], vdd, gates, lead / 2)
    clock_edges = waves.crossings(time_s, vectors[clock], vdd / 2, "rise")
    try:
        carry_rises = waves.crossings(time_s, vectors["v(carry)"], vdd / 2, "rise")
    except waves.MeasureError:
        carry_rises = np.empty(0)
    bits = [vectors[name] for name in BITS]
    changes = [output_edges(time_s, vectors[name], vdd) for name in OUTPUTS]

    results = []
    for index, (start, stop) in enumerate(zip(rises, falls)):
        before, after = start - READ_BEFORE, stop + gap - READ_BEFORE
        if not stop < after <= time_s[-1]:
            raise waves.MeasureError(f"gate {index} closes at {stop:g} s and is read at {after:g} s, "
                                     f"the record ends at {time_s[-1]:g} s")
        first = logic_word(time_s, bits, before, vdd)
        last = logic_word(time_s, bits, after, vdd)
        count = prescaler_count(carry_rises, before, after, first, last)
        expected, edges, frequency = ring_count(clock_edges, start, stop)
        held = sum(edges_between(found, stop + gap / 2, after) for found in changes)
        results.append({"count": float(count), "expected": expected, "edges": float(edges),
                        "error": float(count_error(count, expected)), "ghz": frequency / 1e9,
                        "first": float(first), "last": float(last), "held_edges": float(held)})
    return results


# Runs

def code_bits(band):
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < 32:
        raise spice.SimulationError(f"band must be an integer from 0 to 31, not {band!r}")
    return {f"bit{k}": (band >> k) & 1 for k in range(5)}


def run_deck(template, folder, name, step, **params):
    """Raw record of one run, rerun once at a finer step if the first run fails."""
    try:
        _, raw = spice.bench(template, folder, name, step=f"{step:g}", **params)
    except spice.SimulationError as error:
        where = spice.collapsed(error)
        if where is None:
            raise
        step *= RETRY_STEP
        progress(f"  {name}: the time step collapsed{where}, running again at {step * 1e12:.2f} ps")
        _, raw = spice.bench(template, folder, name, step=f"{step:g}", **params)
    return spice.read_raw(raw)


def judged(name, vectors, clock, vdd, gates):
    try:
        results = gate_figures(vectors, clock, vdd, gates, GAP)
    except waves.MeasureError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    for index, found in enumerate(results):
        progress(f"  {name} gate {index + 1}: Q {found['first']:.0f} to {found['last']:.0f}, count "
                 f"{found['count']:.0f}, ring {found['expected']:.2f} ({found['edges']:.0f} edges, "
                 f"{found['ghz']:.3f} GHz), error {found['error']:+.0f}, "
                 f"{found['held_edges']:.0f} output edges while held")
    return results


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure(corner_name=None):
    corner_name = corner_name or spice.corner()["name"]
    vdd = spice.corner(corner_name)["vdd"]
    started = cpu_seconds()
    folder = spice.prepare(spice.workdir("prescale", corner_name), corner_name)
    progress(f"prescale at {corner_name}: gates of one REF period, read before and after")

    # Count the ring at each setting
    figures, every = {}, []
    for setting, (band, control, step, gates) in SETTINGS.items():
        progress(f"  {setting}: band {band:05b}, VCTRL {control} V")
        vectors = run_deck("prescale.sp", folder, setting, step, vc=control, gates=gates,
                           tref=TREF, lead=LEAD, gap=GAP, **code_bits(band))
        results = judged(setting, vectors, "v(p2)", vdd, gates)
        figures[f"{setting}_ghz"] = float(np.mean([found["ghz"] for found in results]))
        for index, found in enumerate(results, 1):
            for key in ("count", "expected", "error"):
                figures[f"{setting}_{key}_{index}"] = found[key]
        every += results

        # Take the prescaler's supply over the first gate at the fastest setting
        if setting == "fast":
            rise, fall = gate_edges(vectors["time"], vectors["v(cnt_en)"], vdd, gates, LEAD / 2)
            figures["power_uw"] = 1e3 * waves.power_mw(vectors["time"], -vectors["i(vcount)"],
                                                       vdd, rise[0], fall[0])

    # Count a kit-driven clock above the fastest ring frequency
    margin_hz = MARGIN * figures["fast_ghz"] * 1e9
    progress(f"  margin: kit clock at {margin_hz / 1e9:.3f} GHz")
    vectors = run_deck("prescale_margin.sp", folder, "margin", MARGIN_STEP, freq=f"{margin_hz:.6g}",
                       gates=MARGIN_GATES, tref=TREF, lead=LEAD, gap=GAP)
    margin = judged("margin", vectors, "v(ck)", vdd, MARGIN_GATES)
    figures["margin_ghz"] = margin_hz / 1e9
    figures["margin_error"] = worst([found["error"] for found in margin])
    every += margin

    figures["count_error_worst"] = worst([found["error"] for found in every])
    figures["held_edges"] = sum(found["held_edges"] for found in every)
    figures["cpu_s"] = cpu_seconds() - started
    return figures


if __name__ == "__main__":
    for key, value in measure(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{key} = {value:.6g}")
