"""Cold start of the model with mdll_ctrl co-simulated"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, noise  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
LOGIC = ROOT / "rtl" / "mdll_ctrl.sv"
WRAPPER = MODEL / "ctrl_wrap.v"
DECK = MODEL / "coldstart.sp"
SOURCES = ("coldring", "coldpump")
DIVIDES = (8, 15)

# Wrapper ports, most significant bit first, as d_cosim lists them
INPUTS = (["clk", "rst_n", "CARRY", "DIV", "EARLY", "SLIP"] + [f"Q{bit}" for bit in range(3, -1, -1)]
          + ["we"] + [f"addr{bit}" for bit in range(3, -1, -1)] + [f"wdata{bit}" for bit in range(7, -1, -1)])
OUTPUTS = {
    "out": (["LOCKED", "LOL", "CAL_FAIL", "BIAS_EN", "FORCE", "PRESET", "ACQ", "CP_EN", "INJ_EN", "SKIP",
             "GCALUP", "GCALDN", "CNT_EN"]
            + [f"NSEL{bit}" for bit in range(2, -1, -1)] + [f"BAND{bit}" for bit in range(4, -1, -1)]
            + [f"PDAC{bit}" for bit in range(3, -1, -1)] + [f"SDLY{bit}" for bit in range(4, -1, -1)]),
    "readout": [f"TRIM{bit}" for bit in range(5, -1, -1)] + [f"rdata{bit}" for bit in range(7, -1, -1)],
}

# Deck nodes of the wrapper's signals
# DIV is tied low because mdll_ctrl never reads it. The register port writes NDIV on the first
# clock after reset release (addr 1) and otherwise reads STATUS's state (addr 8).
INPUT_NODES = {"clk": "dclk", "rst_n": "drstn", "CARRY": "dcarry", "DIV": "dlo", "EARLY": "dearly",
               "SLIP": "dslip", "we": "dwr", "addr3": "drd", "addr2": "dlo", "addr1": "dlo", "addr0": "dwr",
               "wdata2": "ds2", "wdata1": "ds1", "wdata0": "ds0"}
INPUT_NODES |= {f"Q{bit}": f"dq{bit}" for bit in range(4)} | {f"wdata{bit}": "dlo" for bit in range(3, 8)}
OUTPUT_NODES = {"LOCKED": "dlocked", "LOL": "dlol", "CAL_FAIL": "dcalfail", "BIAS_EN": "dbiasen",
                "FORCE": "dforce", "PRESET": "dpreset", "ACQ": "dacq", "CP_EN": "dcpen", "INJ_EN": "dinjen",
                "SKIP": "dskip", "GCALUP": "dgcalup", "GCALDN": "dgcaldn", "CNT_EN": "dcnten"}
for _field, _node, _width in (("NSEL", "dn", 3), ("BAND", "db", 5), ("PDAC", "dp", 4), ("SDLY", "dd", 5),
                              ("TRIM", "dt", 6), ("rdata", "dr", 8)):
    OUTPUT_NODES |= {f"{_field}{bit}": f"{_node}{bit}" for bit in range(_width)}
PORT = re.compile(r"^\s*VL_DATA\(\s*\w*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)\s*$")

# Sequencer states as STATUS reads them
STATES = {0: "RESET", 1: "BIAS", 2: "FORCE", 3: "BAND", 4: "GAIN", 5: "ACQ", 6: "INJECT", 7: "SDLY",
          8: "TRIM", 9: "LOCK", 10: "LOCKED", 11: "LOL", 12: "FAIL", 13: "PLL"}

# Cycle budget of one run
# The specification's limit is 937 REF cycles; the budget runs well past it so that a slow
# start is measured rather than cut off.
BUDGET_CYCLES = 1500
RELEASE_CYCLES = 2.5
FIRST_EDGE = 1e-9
CLOCK_AT = 60e-12
PUMP_WINDOW = 400e-12
MAX_STEP = 100e-12
EDGE = 5e-12

# Detector and calibration values that the blocks bench does not print
# with_settings takes them from the figures where given, else these stand. A REF path delay of
# zero through the mux means the ring bench's delay as a share of the cycle.
DEFAULTS = {"sdly_base": 5.8e-12, "sdly_lsb": 1.2e-12, "slip_window_pos": 19e-12, "slip_window_neg": 19e-12,
            "gcal_ratio": 0.275, "mux_skew": 0.0, "mux_ref": 0.0, "bias_settle": 20e-9, "decision_sigma": 0.0}

# Seed of the decision jitter, one stream a divide ratio
SEED = 7


class ColdStartError(RuntimeError):
    pass


def report(message):
    print(f"# coldstart: {message}", file=sys.stderr, flush=True)


# Detector and calibration settings

def finite(figures, name):
    """A figure that is given and finite, or None."""
    value = figures.get(name)
    if value is None or not np.isfinite(float(value)):
        return None
    return float(value)


def detector_settings(figures, n):
    """The settings at N that the ipd, cp and ring benches give, in seconds and ratios.

    SDLY runs on a straight line from its code-0 to its code-31 clock delay. The sampler
    decides its aperture later than its clock edge, so the model's sampler time is the clock
    delay less that aperture, taken at N or, where the split at N was not found, at the other
    N. The mux's FB path lags its REF path by the ring bench's skew, printed as REF less FB.
    An own-edge decision carries the REF jitter and N cycles of the free-running ring's.
    """
    found = {}
    ends = [f"ipd_n{n}_sdly_lo_ps", f"ipd_n{n}_sdly_hi_ps"]
    given = [name for name in ends if name in figures]
    if given and len(given) < 2:
        raise ColdStartError(f"SDLY's range at N = {n} lacks {', '.join(set(ends) - set(given))}")
    if given:
        low, high = (finite(figures, name) for name in ends)
        if low is None or high is None or not high > low:
            raise ColdStartError(f"SDLY's range at N = {n} runs from {figures[ends[0]]} to {figures[ends[1]]} ps")
        places = [n] + [other for other in DIVIDES if other != n]
        apertures = [finite(figures, f"ipd_n{place}_early_on_sampler_ps") for place in places]
        aperture = next((value for value in apertures if value is not None), None)
        if aperture is None:
            raise ColdStartError("SDLY's range is given without the sampler's aperture (ipd_nN_early_on_sampler_ps)")
        if apertures[0] is None:
            other = places[apertures.index(aperture)]
            found["note"] = (f"the ipd bench found no EARLY split at N = {n}, so the sampler's aperture "
                             f"comes from N = {other} and SDLY's split from the ring bench's REF-path delay")
        found["sdly_base"] = (low - aperture) * 1e-12
        found["sdly_lsb"] = (high - low) / 31 * 1e-12
    for side in ("pos", "neg"):
        name = f"ipd_slip_w_{side}_ps"
        if name in figures:
            width = finite(figures, name)
            if width is None or not 0 < abs(width) < 1e3:
                raise ColdStartError(f"{name} = {figures[name]} is no window")
            found[f"slip_window_{side}"] = abs(width) * 1e-12
    if "cp_gcal_icp_ratio" in figures:
        ratio = finite(figures, "cp_gcal_icp_ratio")
        if ratio is None or not 0 < ratio < 1:
            raise ColdStartError(f"cp_gcal_icp_ratio = {figures['cp_gcal_icp_ratio']} lies outside 0 to 1")
        found["gcal_ratio"] = ratio
    skew = finite(figures, f"ring_n{n}_mux_skew_rise_ps")
    if skew is not None:
        found["mux_skew"] = -skew * 1e-12
    jitter = [finite(figures, f"noise_n{n}_sigma_{kind}_fs") for kind in ("c", "ref")]
    if any(value is not None for value in jitter):
        if any(value is None or value < 0 for value in jitter):
            raise ColdStartError(f"the decision jitter at N = {n} needs noise_n{n}_sigma_c_fs and _sigma_ref_fs")
        found["decision_sigma"] = noise.decision_jitter(jitter[0] * 1e-15, jitter[1] * 1e-15, n)
    reference = finite(figures, f"ring_n{n}_mux_ref_rise_ps")
    if reference is not None:
        if not reference > 0:
            raise ColdStartError(f"ring_n{n}_mux_ref_rise_ps = {reference} is not positive")
        found["mux_ref"] = reference * 1e-12
    return found


def with_settings(model, figures):
    """A copy of the model carrying the detector settings at each N."""
    return model | {"coldstart": {n: detector_settings(figures, n) for n in DIVIDES}}


def setting(model, name, n):
    value = (model.get("coldstart") or {}).get(n, {}).get(name)
    return DEFAULTS[name] if value is None else float(value)


# Band table

def band_table(model, n=None):
    """Frequencies (Hz) at fit.POINTS for all 32 bands, and how they were found.

    Bands that the figures give are read from their own parabolas. The others come from the
    period at each control voltage as a parabola in the band code through the given bands,
    since the switched capacitance, and so the period, rises almost linearly with the code.
    A band that locks at N takes the curve about its lock point that carries the lock run's K_f.
    """
    bands = model.get("bands") or {}
    if len(bands) < 3:
        raise ColdStartError(f"{len(bands)} bands in the tuning table, at least 3 are needed")
    given = {band: [float(np.polyval(entry["curve"], volt)) for volt in fit.POINTS]
             for band, entry in sorted(bands.items())}
    for band, row in given.items():
        if not all(np.isfinite(row)) or min(row) <= 0:
            raise ColdStartError(f"band {band:02d} has no positive frequency at every tuning point")
    local = {band: [float(np.polyval(entry["local"][n]["curve"], volt)) for volt in fit.POINTS]
             for band, entry in bands.items() if n in (entry.get("local") or {})}
    if len(given) == fit.BANDS:
        return given | local, "every band from its own tuning points"
    codes = np.array(list(given), dtype=float)
    periods = 1 / np.array(list(given.values()))
    degree = min(2, len(codes) - 1)
    law = [np.polyfit(codes, periods[:, column], degree) for column in range(len(fit.POINTS))]
    table = {}
    for band in range(fit.BANDS):
        if band in given:
            table[band] = local.get(band, given[band])
            continue
        row = [1 / float(np.polyval(law[column], band)) for column in range(len(fit.POINTS))]
        if min(row) <= 0:
            raise ColdStartError(f"the period law gives band {band:02d} no positive frequency")
        table[band] = row
    note = (f"bands {', '.join(f'{band:02d}' for band in given)} from their tuning points, the rest from "
            "a period parabola in the band code through them")
    if local:
        note += f", and bands {', '.join(f'{band:02d}' for band in local)} with the lock run's K_f at N = {n}"
    return table, note


# Pump

def pump_point(model, n):
    """The control voltage of the lock band nearest the preset at N, or the preset."""
    found = fit.lock_bands(model, n)
    if not found:
        return fit.POINTS[1]
    return min(found.values(), key=lambda volt: abs(volt - fit.POINTS[1]))


def pump_values(model, n):
    """Per-code I_cp up, and the down, I_acq and net charge terms, at N's lock point."""
    voltage = pump_point(model, n)
    table = fit.pump_at(model["pump"], voltage)
    up = np.asarray(table["up"], dtype=float)
    if up.shape != (fit.CODES,) or np.any(up <= 0):
        raise ColdStartError("the pump table has no positive current at every code")
    charges = [fit.pump_charge(model["pump"], code) for code in range(fit.CODES)]
    line = np.polyfit(up, charges, 1)
    values = {f"i{code:02d}": up[code] for code in range(fit.CODES)}
    values |= {"down": float(np.mean(np.asarray(table["down"]) / up)),
               "acquire": float(np.mean(np.asarray(table["acquire"]) / up)),
               "charge1": float(line[0]), "charge0": float(line[1])}
    return values, voltage


# Deck

def trim_range(model):
    span = model.get("trim_range")
    if span is None:
        raise ColdStartError("the model has no TRIM range, so it cannot be trimmed")
    low, high = span
    if not low < 0 < high:
        raise ColdStartError(f"the TRIM range {low * 1e12:.2f} to {high * 1e12:.2f} ps does not span zero")
    return low, high


def write_deck(model, n, instance, budget=BUDGET_CYCLES):
    """The cold-start deck at N, with the logic's d_cosim instance, its parameters and control."""
    if n not in range(8, 16):
        raise ColdStartError(f"N = {n} lies outside 8 to 15")
    table, _ = band_table(model, n)
    pump, _ = pump_values(model, n)
    low, high = trim_range(model)
    tref = 1 / model["fref"]
    release = FIRST_EDGE + RELEASE_CYCLES * tref
    if budget < 1:
        raise ColdStartError(f"a budget of {budget} REF cycles is too short")
    stop = release + budget * tref
    nsel = n - 8
    vdd = model["vdd"]

    ring = {f"{kind}{band:02d}": table[band][column] for band in table
            for column, kind in enumerate(("lo", "pr", "hi"))}
    ring |= {"vlo": fit.POINTS[0], "vpr": fit.POINTS[1], "vhi": fit.POINTS[2], "fref": model["fref"],
             "vnominal": vdd, "mux": model["mux"], "muxskew": setting(model, "mux_skew", n) * 1e12,
             "muxref": setting(model, "mux_ref", n) * 1e12,
             "divflop": model["div_flop"] * 1e12, "refd": model["refd_delay"] * 1e12,
             "trimlo": low * 1e12, "trimhi": high * 1e12, "sdlybase": setting(model, "sdly_base", n) * 1e12,
             "sdlylsb": setting(model, "sdly_lsb", n) * 1e12,
             "windowpos": setting(model, "slip_window_pos", n) * 1e12,
             "windowneg": setting(model, "slip_window_neg", n) * 1e12, "biastau": setting(model, "bias_settle", n)}
    filter_values = {"c1": model["c1"], "c2": model["c2"], "r1": model["r1"], "ron": model.get("ron") or 2e3}
    pump |= filter_values | {"calibrate": setting(model, "gcal_ratio", n), "fref": model["fref"],
                             "width": PUMP_WINDOW, "limit": 0.95e12 * tref, "vpre": fit.POINTS[1],
                             "vnominal": vdd}

    params = {"vdd": vdd, "tref": tref, "t0": FIRST_EDGE, "clk_at": CLOCK_AT, "edge": EDGE,
              "width": PUMP_WINDOW, "release": release, "write": 1 if n != 15 else 0,
              "s2": (nsel >> 2) & 1, "s1": (nsel >> 1) & 1, "s0": nsel & 1}
    lines = [instance, jitter_source(setting(model, "decision_sigma", n), n, tref, budget)]
    lines += [f".param {key}={value:.10g}" for key, value in params.items()]
    lines += model_card("ringmodel", "coldring", ring)
    lines += model_card("pumpmodel", "coldpump", pump)
    saved = " ".join(f"v({name})" for name in SAVED)
    half = vdd / 2
    lines += [".control", "pre_osdi " + " ".join(f"{name}.osdi" for name in SOURCES),
              f"save {saved}", f"stop when v(locked) > {half:.4g}", f"stop when v(calfail) > {half:.4g}",
              f"tran {MAX_STEP:.4g} {stop:.10g} 0 {MAX_STEP:.4g} uic",
              "set filetype=binary", "write coldstart.raw", "echo coldstart deck ended", "quit", ".endc"]
    text = DECK.read_text()
    body, found = re.subn(r"(?im)^\.end\s*$", "\n".join(lines) + "\n.end", text, count=1)
    if not found:
        raise ColdStartError(f"{DECK.name} has no .end line")
    return body, release, stop


def jitter_source(sigma, n, tref, cycles):
    """A PWL source of one seeded draw (ps) a REF cycle, changing half a cycle after each edge."""
    draws = np.random.default_rng(SEED + n).normal(0.0, sigma * 1e12, cycles + 8) if sigma > 0 else None
    if draws is None:
        return "VJIT jit 0 0"
    points = []
    for cycle, value in enumerate(draws):
        at = FIRST_EDGE + cycle * tref + tref / 2
        points.append(f"{at:.6e} 0 {at + EDGE:.6e} {value:.4f}" if cycle == 0 else
                      f"{at:.6e} {draws[cycle - 1]:.4f} {at + EDGE:.6e} {value:.4f}")
    return "VJIT jit 0 PWL(0 0\n" + "\n".join(f"+ {point}" for point in points) + ")"


SAVED = ["locked", "calfail", "r3", "r2", "r1", "r0", "vctrl", "err", "run", "b4", "b3", "b2", "b1", "b0",
         "p3", "p2", "p1", "p0", "d4", "d3", "d2", "d1", "d0", "t5", "t4", "t3", "t2", "t1", "t0"]


def model_card(name, module, values):
    items = [f"{key}={value:.10g}" for key, value in values.items()]
    lines = [f".model {name} {module}"]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    return lines


# Wrapper ports

def ports(text):
    """(name, width) of each port in a vlnggen port list, in its order."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.strip().startswith("/*"):
            continue
        match = PORT.match(line)
        if not match:
            raise ColdStartError(f"port list line {number} is not a VL_DATA entry: {line.strip()}")
        msb, lsb = int(match[2]), int(match[3])
        if lsb != 0 or msb < lsb:
            raise ColdStartError(f"port {match[1]} runs from {msb} to {lsb}, not down to 0")
        if msb >= 32:
            raise ColdStartError(f"port {match[1]} is {msb + 1} bits wide, and the shim reads at most 32")
        found.append((match[1], msb + 1))
    if not found:
        raise ColdStartError("the port list is empty")
    return found


def cosim_line(inputs_text, outputs_text):
    """The d_cosim instance, its nodes in the built library's port order."""
    inputs = ports(inputs_text)
    if inputs != [("in", len(INPUTS))]:
        raise ColdStartError(f"the wrapper's inputs are {inputs}, not one vector of {len(INPUTS)} bits")
    outputs = ports(outputs_text)
    expected = {name: len(signals) for name, signals in OUTPUTS.items()}
    if dict(outputs) != expected or len(outputs) != len(expected):
        raise ColdStartError(f"the wrapper's outputs are {outputs}, not {expected}")
    sides = [[INPUT_NODES[name] for name in INPUTS],
             [OUTPUT_NODES[name] for port, _ in outputs for name in OUTPUTS[port]]]
    return "Actrl [" + " ".join(sides[0]) + "]\n+ [" + " ".join(sides[1]) + "] control"


# Build

def compile_models(folder):
    """Compile the Verilog-A modules into the run folder."""
    folder = Path(folder)
    for name in SOURCES:
        done = subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(folder / f"{name}.osdi")],
                              capture_output=True, text=True)
        if done.returncode != 0 or not (folder / f"{name}.osdi").exists():
            raise ColdStartError(f"openvaf failed on {name}.va: {done.stdout}{done.stderr}")


def build(folder):
    """Compile the Verilog-A and the co-simulated logic into the run folder."""
    folder = Path(folder)
    compile_models(folder)

    # vlnggen names the library after the .v source, so the wrapper goes first
    shutil.copy(WRAPPER, folder / WRAPPER.name)
    shutil.copy(LOGIC, folder / LOGIC.name)
    library = folder / "ctrl_wrap.so"
    if library.exists():
        library.unlink()
    done = subprocess.run(["ngspice", "vlnggen", WRAPPER.name, LOGIC.name], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not library.exists():
        raise ColdStartError(f"the wrapper did not build, see {folder / 'vlnggen.log'}")


def simulate(model, n, folder, budget=BUDGET_CYCLES):
    """Run one cold start at N; its vectors, the reset release, the budget's end and the CPU time."""
    folder = Path(folder).resolve()
    built = folder / "ctrl_wrap_obj_dir"
    try:
        instance = cosim_line((built / "inputs.h").read_text(), (built / "outputs.h").read_text())
    except OSError as error:
        raise ColdStartError(f"the wrapper's port lists cannot be read: {error}") from None
    deck, release, stop = write_deck(model, n, instance, budget)
    name = f"coldstart_n{n}"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    raw = folder / "coldstart.raw"
    if raw.exists():
        raw.unlink()
    # One thread a run, from the project's own start-up file
    environment = os.environ | {"SPICE_USERINIT_DIR": str(spice._init_dir(folder, name)), "OMP_NUM_THREADS": "1"}
    started = time.monotonic()
    stdout, stderr, code, cpu = spice._execute(["ngspice", "-b", path.name], folder, environment, 60)
    spice._account(folder, name, cpu, time.monotonic() - started)
    text = stdout + stderr
    (folder / f"{name}.log").write_text(text)
    if code is None:
        raise ColdStartError(f"{path} ran out of time")
    found = spice.ERROR.search(text)
    if found:
        raise ColdStartError(f"{path}: {text[found.start():].split(chr(10), 1)[0].strip()}")
    if code != 0 or "coldstart deck ended" not in text or not raw.exists():
        raise ColdStartError(f"{path}: the transient did not reach its end (exit {code})")
    vectors = spice.read_raw(raw)
    raw.rename(folder / f"{name}.raw")
    return vectors, release, stop, cpu


# State log

def vector(vectors, name):
    key = f"v({name})"
    if key not in vectors:
        raise ColdStartError(f"the run saved no {key}")
    return np.asarray(vectors[key], dtype=float)


def bits(vectors, names, vdd):
    """Whole codes from bit vectors, most significant first."""
    code = np.zeros(len(vectors["time"]), dtype=int)
    for name in names:
        code = 2 * code + (vector(vectors, name) > vdd / 2)
    return code


def cycle_samples(vectors, names, vdd, first, tref, count):
    """A code at the middle of each REF cycle from first on, read from the step it holds."""
    times = np.asarray(vectors["time"], dtype=float)
    codes = bits(vectors, names, vdd)
    middles = first + (np.arange(count) + 0.5) * tref
    places = np.searchsorted(times, middles, side="right") - 1
    if np.any(places < 0):
        raise ColdStartError("a cycle lies before the run's first point")
    return codes[places]


def state_runs(states):
    """(state name, REF cycles) for each stretch of one state, in order."""
    runs = []
    for code in states:
        name = STATES.get(int(code), f"state {int(code)}")
        if runs and runs[-1][0] == name:
            runs[-1][1] += 1
        else:
            runs.append([name, 1])
    return [(name, cycles) for name, cycles in runs]


def outcome(vectors, release, stop, model):
    """The cold start read from one run: its end, time from release, cycles by state and codes."""
    vdd, tref = model["vdd"], 1 / model["fref"]
    if "time" not in vectors:
        raise ColdStartError("the run saved no time")
    times = np.asarray(vectors["time"], dtype=float)
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise ColdStartError("the run holds no rising time axis")
    end = float(times[-1])

    # Read the state half a cycle after each logic clock from the first one after release
    first = FIRST_EDGE + CLOCK_AT + np.ceil((release - FIRST_EDGE - CLOCK_AT) / tref) * tref
    count = int(np.floor((end - first) / tref))
    if count < 1:
        raise ColdStartError("the run ended before the first cycle after reset release")
    states = cycle_samples(vectors, ["r3", "r2", "r1", "r0"], vdd, first, tref, count)
    locked = vector(vectors, "locked") > vdd / 2
    failed = vector(vectors, "calfail") > vdd / 2
    if np.any(locked):
        ending, when = "LOCKED", float(times[np.argmax(locked)])
    elif np.any(failed):
        ending, when = "CAL_FAIL", float(times[np.argmax(failed)])
    else:
        last = STATES.get(int(states[-1]), f"state {int(states[-1])}")
        reached = "its cycle budget" if end >= stop * (1 - 1e-6) else f"{end * 1e6:.3f} us"
        raise ColdStartError(f"no LOCKED or CAL_FAIL by {reached}, stopped in {last}")
    codes = {}
    for field, names in (("band", ["b4", "b3", "b2", "b1", "b0"]), ("pdac", ["p3", "p2", "p1", "p0"]),
                         ("sdly", ["d4", "d3", "d2", "d1", "d0"]), ("trim", ["t5", "t4", "t3", "t2", "t1", "t0"])):
        codes[field] = int(bits(vectors, names, vdd)[-1])
    return {"ending": ending, "time": when - release, "cycles": (when - release) / tref,
            "runs": state_runs(states), "codes": codes, "vctrl": float(vector(vectors, "vctrl")[-1])}


# Measurement

def measure(corner_name, model, folder, log=report, budget=BUDGET_CYCLES):
    """Cold start from a latched ring to LOCKED at N = 8 and 15; coldstart_us is the worse."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for n in DIVIDES:
        _, note = band_table(model, n)
        log(f"{corner_name}: N = {n}: {note}")
        given = (model.get("coldstart") or {}).get(n, {})
        if given.get("note"):
            log(f"{corner_name}: N = {n}: {given['note']}")
        missing = [name for name in DEFAULTS if given.get(name) is None]
        if missing:
            log(f"{corner_name}: N = {n}: not in the figures, so taken as " + ", ".join(
                f"{name} = {DEFAULTS[name]:.4g}" for name in missing))
    log(f"{corner_name}: building the wrapper of mdll_ctrl with vlnggen")
    build(folder)

    results = {}
    for n in DIVIDES:
        log(f"{corner_name}: cold start at N = {n}")
        vectors, release, stop, cpu = simulate(model, n, folder, budget)
        found = outcome(vectors, release, stop, model)
        for name, cycles in found["runs"]:
            log(f"  N = {n}: {name} {cycles} REF cycles")
        log(f"  N = {n}: {found['ending']} after {found['cycles']:.1f} REF cycles, {found['time'] * 1e6:.3f} us, "
            f"band {found['codes']['band']}, PDAC {found['codes']['pdac']}, SDLY {found['codes']['sdly']}, "
            f"TRIM {found['codes']['trim']}, VCTRL {found['vctrl']:.4f} V, {cpu:.0f} s of CPU")
        results[n] = found
    return figures_of(results)


def figures_of(results):
    """Figures of the runs by N, with coldstart_us the slowest.

    A run that ends in CAL_FAIL is a result, so it gives its cycles and coldstart_nN_locked = 0,
    and coldstart_us is then left out, which fails the cold-start row.
    """
    if not results:
        raise ColdStartError("no cold start was run")
    figures = {}
    for n, found in sorted(results.items()):
        figures[f"coldstart_n{n}_locked"] = float(found["ending"] == "LOCKED")
        if found["ending"] != "LOCKED":
            figures[f"coldstart_n{n}_cycles"] = found["cycles"]
            continue
        figures[f"coldstart_n{n}_us"] = found["time"] * 1e6
        figures[f"coldstart_n{n}_cycles"] = found["cycles"]
        for field, value in found["codes"].items():
            figures[f"coldstart_n{n}_{field}"] = float(value)
    if all(found["ending"] == "LOCKED" for found in results.values()):
        figures["coldstart_us"] = max(found["time"] for found in results.values()) * 1e6
    return figures


def main(arguments):
    options = [argument for argument in arguments if argument.startswith("--")]
    arguments = [argument for argument in arguments if not argument.startswith("--")]
    skew = None
    for option in options:
        found = re.fullmatch(r"--mux-skew=([-+]?\d+(?:\.\d*)?)", option)
        if not found:
            print(f"unknown option {option}", file=sys.stderr)
            return 2
        skew = float(found[1]) * 1e-12
    if len(arguments) < 2:
        print("usage: coldstart.py [--mux-skew=PS] CORNER BENCH_LOG [BENCH_LOG ...]", file=sys.stderr)
        return 2
    corner_name, paths = arguments[0], arguments[1:]

    # Merge the logs, the first one's figures standing where names repeat
    figures = {}
    for path in reversed(paths):
        figures |= fit.read_figures(Path(path).read_text())
    model = with_settings(fit.parameters(figures, spice.corner(corner_name)), figures)
    folder = ROOT / "build" / "coldstart" / corner_name

    # Set the FB path's lag at both N in place of the ring bench's
    if skew is not None:
        for n in DIVIDES:
            model["coldstart"][n]["mux_skew"] = skew
        folder = folder.with_name(f"{corner_name}_skew{skew * 1e12:+.1f}")
        report(f"{corner_name}: mux FB path {skew * 1e12:+.1f} ps after the REF path at both N")

    results = measure(corner_name, model, folder)
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
