"""Model parameters from block figures"""

import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "circuits" / "lpf.sp"
BANDS = 32
CODES = 16
RESET_CODE = 4
DAC_STEP = 1.2
WINDOW = (0.20, 0.45)
POINTS = (0.200, 0.325, 0.450)
PUMP_LEVEL = re.compile(r"cp_icp_code\d{2}_v(\d{3})_ua")
PUMP_CHARGE = re.compile(r"cp_q_cycle_code(\d{2})_fc")

REQUIRED = ["ring_mux_delay_ps", "ring_lock_ghz", "cp_icp_up_ua", "cp_icp_dn_ua",
            "cp_iacq_ua", "pfd_reset_ps", "selgen_div_tff_ps", "selgen_sel_gate_ps",
            "refpath_refd_minus_refp_mid_ps", "refpath_clkbuf_delay_rise_ps"]
TRIM = ["refpath_dcdl_lsb_mean_ps", "refpath_dcdl_range_lo_ps", "refpath_dcdl_range_hi_ps"]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FitError(ValueError):
    pass


# Figures

def read_figures(text):
    """The 'name = value' lines of a bench log; comment and progress lines are skipped."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = LINE.match(line)
        if not found or line.lstrip().startswith("#"):
            continue
        name, value = found[1], found[2]
        try:
            figures[name] = float(value)
        except ValueError:
            raise FitError(f"line {number}: {name} = {value} is not a number") from None
    if not figures:
        raise FitError("no figures found")
    return figures


def _figure(figures, name):
    if name not in figures:
        raise FitError(f"figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise FitError(f"figure {name} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"figure {name} is not finite")
    return value


def _positive(figures, name):
    value = _figure(figures, name)
    if value <= 0:
        raise FitError(f"figure {name} must be positive, not {value:g}")
    return value


# Tuning curve

def quadratic(voltages, frequencies):
    """Coefficients (highest power first) of the parabola through three tuning points."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.shape != (3,) or frequencies.shape != (3,):
        raise FitError("a tuning curve needs exactly three points")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise FitError("a tuning point is not finite")
    if np.any(np.diff(voltages) <= 0):
        raise FitError("tuning voltages must rise")
    if np.any(frequencies <= 0):
        raise FitError("tuning frequencies must be positive")
    return np.polyfit(voltages, frequencies, 2)


def band_volts(figures, band):
    """Control voltages of a band's three tuning points: POINTS unless the figures give their own."""
    names = [f"ring_band{band:02d}_{point}_v" for point in ("lo", "preset", "hi")]
    given = [name for name in names if name in figures]
    if not given:
        return list(POINTS)
    if len(given) < len(names):
        raise FitError(f"band {band:02d} lacks " + ", ".join(name for name in names if name not in given))
    return [_figure(figures, name) for name in names]


def lock_voltage(coefficients, target, window=WINDOW):
    """The control voltage inside the window where the parabola meets the target, or None."""
    roots = np.roots(np.asarray(coefficients, dtype=float) - np.array([0.0, 0.0, target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and window[0] <= root.real <= window[1]
              and np.polyval(np.polyder(coefficients), root.real) > 0]
    return min(inside) if inside else None


def gain(coefficients, voltage):
    """K_f = (1/f) df/dV at a control voltage."""
    return float(np.polyval(np.polyder(coefficients), voltage) / np.polyval(coefficients, voltage))


def local_curve(coefficients, voltage, kf, step=0.025):
    """A parabola through the band's frequency at voltage with slope K_f there, its curvature kept.

    Returns the points (Hz) and voltages at voltage - step, voltage and voltage + step, and the
    coefficients, for the model oscillator's three tuning points.
    """
    coefficients = np.asarray(coefficients, dtype=float)
    frequency = float(np.polyval(coefficients, voltage))
    if not frequency > 0 or not math.isfinite(kf) or kf <= 0:
        raise FitError(f"no local tuning at {voltage:.4f} V with K_f {kf!r} /V")
    bend = float(np.polyval(np.polyder(coefficients, 2), voltage)) / 2
    volts = [voltage - step, voltage, voltage + step]
    points = [frequency * (1 + kf * (v - voltage)) + bend * (v - voltage) ** 2 for v in volts]
    return {"points": points, "volts": volts, "curve": quadratic(volts, points)}


def kf_ratios(figures, bands):
    """Measured K_f at each lock run over the band parabola's K_f at the same voltage, by N.

    The ring bench times the lock band 25 mV either side of its lock point at N = 8 and 15. A
    parabola through 0.200, 0.325 and 0.450 V misses that slope by up to about 13 %, so the ratio
    is kept to correct every band of the same N.
    """
    ratios = {}
    for n in (8, 15):
        names = [f"ring_n{n}_band", f"ring_n{n}_kf_per_v", f"ring_n{n}_kf_vctrl"]
        given = [name for name in names if name in figures]
        if not given:
            continue
        if len(given) < len(names):
            raise FitError(f"lock run at N = {n} incomplete, missing "
                           + ", ".join(name for name in names if name not in figures))
        band = int(_figure(figures, names[0]))
        if band not in bands:
            raise FitError(f"the lock run at N = {n} is in band {band:02d}, which has no tuning points")
        measured = _positive(figures, names[1])
        parabola = gain(bands[band]["curve"], _figure(figures, names[2]))
        if not parabola > 0:
            raise FitError(f"band {band:02d}'s parabola falls at the lock run's VCTRL")
        ratios[n] = {"band": band, "ratio": measured / parabola, "measured": measured, "parabola": parabola}
    return ratios


# Loop filter

def _value(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not found:
        raise FitError(f"cannot read the value {text!r}")
    return float(found[1]) * SUFFIX[(found[2] or "").lower()] if found[2] else float(found[1])


def filter_values(corner_params, path=FILTER):
    """C1, C2 and R1 of the loop filter's netlist at a corner's rscale and cscale."""
    text = Path(path).read_text()
    values = {}
    for name, scale in (("C1", "cscale"), ("C2", "cscale"), ("R1", "rscale")):
        found = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+\{{\s*(\S+?)\s*\*\s*{scale}\s*\}}", text)
        if not found:
            raise FitError(f"{Path(path).name} has no {name} scaled by {scale}")
        values[name.lower()] = _value(found[1]) * float(corner_params[scale])
    return values


# Pump DAC

def pump_table(figures):
    """I_cp up, down and I_acq (A) for every PDAC code at 0.325 V, their shape in VCTRL, and a note.

    The shape holds each code's current at the other control voltages over its current at the
    centre, so that pump_at can read the table at a lock point's VCTRL.
    """
    up = _positive(figures, "cp_icp_up_ua") * 1e-6
    down = _positive(figures, "cp_icp_dn_ua") * 1e-6
    acquire = _positive(figures, "cp_iacq_ua") * 1e-6
    names = [f"cp_icp_code{code:02d}_ua" for code in range(CODES)]
    given = [name for name in names if name in figures]
    if given and len(given) < CODES:
        missing = sorted(set(names) - set(given))
        raise FitError(f"pump DAC figures incomplete, missing {', '.join(missing)}")
    shape = None
    if given:
        currents = np.array([_positive(figures, name) for name in names]) * 1e-6
        if np.any(np.diff(currents) <= 0):
            raise FitError("pump DAC currents do not rise with the code")
        shape = pump_shape(figures, currents)
        # The single up, down and I_acq figures come from one code, so keep their ratios to
        # the mean of up and down, and take the currents from the code table.
        scale = currents / ((up + down) / 2)
        note = "pump: I_cp per PDAC code from the pump bench's code figures, read at each lock point's VCTRL"
    else:
        scale = DAC_STEP ** (np.arange(CODES) - RESET_CODE)
        note = (f"pump: no PDAC figures, so I_cp = {up * 1e6:.2f} uA (up) and {down * 1e6:.2f} uA "
                f"(down) is taken as code {RESET_CODE} and scaled by {DAC_STEP} a code, "
                "the same at every VCTRL")
    charges = pump_charges(figures)
    if charges:
        note += (", with a net charge a REF cycle at lock of "
                 + ", ".join(f"{value * 1e15:.4f} fC (PDAC {code})" for code, value in charges.items()))
    else:
        note += ", with no net charge a REF cycle at lock (no pump offset figure)"
    # Up and down keep the measured ratio, and I_acq follows the code.
    return {"up": up * scale, "down": down * scale, "acquire": acquire * scale, "shape": shape,
            "charges": charges, "note": note}


def pump_shape(figures, currents):
    """Voltages and each code's current over its current at 0.325 V, from cp_icp_codeNN_vMMM_ua.

    Every voltage given must hold all codes, and both window ends must be among them.
    """
    found = sorted({int(match[1]) for name in figures if (match := PUMP_LEVEL.fullmatch(name))})
    volts = [millivolts / 1000 for millivolts in found]
    if not any(abs(volt - WINDOW[0]) < 1e-9 for volt in volts) or not any(abs(volt - WINDOW[1]) < 1e-9 for volt in volts):
        raise FitError("pump DAC figures lack the window ends (cp_icp_codeNN_v200_ua and _v450_ua)")
    columns = []
    for millivolts in found:
        wanted = [f"cp_icp_code{code:02d}_v{millivolts:03d}_ua" for code in range(CODES)]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise FitError(f"pump DAC figures at {millivolts} mV incomplete, missing {', '.join(missing)}")
        columns.append(np.array([_positive(figures, name) for name in wanted]) * 1e-6 / currents)
    if not any(abs(volt - POINTS[1]) < 1e-9 for volt in volts):
        volts.append(POINTS[1])
        columns.append(np.ones(CODES))
    order = np.argsort(volts)
    return {"volts": np.array(volts)[order], "ratio": np.column_stack(columns)[:, order]}


def pump_charges(figures):
    """The pump bench's net charge a REF cycle at lock (C), by PDAC code, from cp_q_cycle_codeNN_fc."""
    charges = {}
    for name in figures:
        found = PUMP_CHARGE.fullmatch(name)
        if found:
            code = int(found[1])
            if not 0 <= code < CODES:
                raise FitError(f"{name} names a code outside 0 to {CODES - 1}")
            charges[code] = _figure(figures, name) * 1e-15
    return dict(sorted(charges.items()))


def pump_charge(pump, code):
    """Net charge a REF cycle (C) at a code, on a straight line in I_cp through the measured codes.

    The switches leave a fixed charge and the PFD's unequal UP and DN widths one in proportion to
    I_cp, so two codes fix the line. One measured code gives its charge at every code, and none
    gives zero.
    """
    charges = pump.get("charges") or {}
    if not charges:
        return 0.0
    if code in charges:
        return float(charges[code])
    if len(charges) == 1:
        return float(next(iter(charges.values())))
    currents = (np.asarray(pump["up"]) + np.asarray(pump["down"])) / 2
    codes = list(charges)
    line = np.polyfit(currents[codes], [charges[measured] for measured in codes], 1)
    return float(np.polyval(line, currents[code]))


def pump_at(pump, voltage):
    """The pump table at a control voltage, through each code's points in VCTRL.

    The curve through the points is a polynomial of one degree less than their count, at most 4.

    Up, down and I_acq share a code's shape, since one mirror chain sets all three. Outside the
    window the table is not known, so a voltage there is refused.
    """
    try:
        voltage = float(voltage)
    except (TypeError, ValueError):
        raise FitError(f"the control voltage {voltage!r} is not a number") from None
    if not WINDOW[0] - 1e-9 <= voltage <= WINDOW[1] + 1e-9:
        raise FitError(f"{voltage:.4f} V lies outside the pump table's {WINDOW[0]} to {WINDOW[1]} V")
    shape = pump.get("shape")
    if shape is None:
        factor = np.ones(len(pump["up"]))
    else:
        degree = min(len(shape["volts"]) - 1, 4)
        factor = np.array([np.polyval(np.polyfit(shape["volts"], row, degree), voltage) for row in shape["ratio"]])
        if np.any(factor <= 0):
            raise FitError(f"the pump table reaches zero current at {voltage:.4f} V")
    return {name: np.asarray(pump[name]) * factor for name in ("up", "down", "acquire")}


# Reference path trim

def trim_steps(figures):
    """TRIM step and range (s) from the delay line sweep, or None for both without the sweep.

    A model that is never trimmed, such as the step comparison's, needs no sweep.
    """
    given = [name for name in TRIM if name in figures]
    if not given:
        return {"lsb": None, "range": None}
    if len(given) < len(TRIM):
        raise FitError(f"TRIM figures incomplete, missing {', '.join(sorted(set(TRIM) - set(given)))}")
    lsb = _positive(figures, TRIM[0]) * 1e-12
    return {"lsb": lsb, "range": (_figure(figures, TRIM[1]) * 1e-12, _figure(figures, TRIM[2]) * 1e-12)}


# Everything

def complete(figures):
    """Refuse block figures that lack what a calibrated model needs, naming each missing input.

    parameters() alone takes a partial set (the loop bench's step comparison has one band and
    one pump code); the model's own rows need the whole pump DAC, its net charge at lock, the
    trim line and dividers that count right.
    """
    missing = [f"cp_icp_code{code:02d}_ua" for code in range(CODES) if f"cp_icp_code{code:02d}_ua" not in figures]
    if not any(PUMP_CHARGE.fullmatch(name) for name in figures):
        missing.append("cp_q_cycle_codeNN_fc")
    missing += [name for name in TRIM if name not in figures]
    missing += [name for name in ("divider_div_count_ok", "selgen_sel_div_count_ok") if name not in figures]
    if missing:
        raise FitError(f"the model lacks {', '.join(missing)}")
    for name in ("divider_div_count_ok", "selgen_sel_div_count_ok"):
        if _figure(figures, name) != 1:
            raise FitError(f"{name} = {figures[name]:g}: the transistor divider miscounts, so the model's "
                           "divider would not stand for it")


def tuning_table(figures):
    """Three tuning points and the parabola through them for every band the ring figures give."""
    bands = {}
    for band in range(BANDS):
        names = [f"ring_band{band:02d}_{point}_ghz" for point in ("lo", "preset", "hi")]
        present = [name in figures for name in names]
        if not any(present):
            continue
        if not all(present):
            raise FitError(f"band {band:02d} lacks " + ", ".join(n for n, p in zip(names, present) if not p))
        frequencies = [_positive(figures, name) * 1e9 for name in names]
        volts = band_volts(figures, band)
        bands[band] = {"points": frequencies, "volts": volts, "curve": quadratic(volts, frequencies)}
    if not bands:
        raise FitError("no band of the ring's tuning table is given")
    return bands


def parameters(figures, corner):
    """Model parameters from the block figures of one corner."""
    values = {name: _figure(figures, name) for name in REQUIRED}
    for name in ("ring_mux_delay_ps", "ring_lock_ghz", "pfd_reset_ps", "selgen_div_tff_ps",
                 "refpath_clkbuf_delay_rise_ps"):
        _positive(figures, name)

    bands = tuning_table(figures)

    # Filter at the corner's passive spread
    params = corner["params"]
    passive = filter_values(params)
    pump = pump_table(figures)

    # The mux delay is kept as a share of the cycle, so it scales with the ring's period.
    mux = values["ring_mux_delay_ps"] * 1e-12 * values["ring_lock_ghz"] * 1e9
    if not 0 < mux < 0.25:
        raise FitError(f"the mux delay is {mux:.3f} of a cycle, outside 0 to 0.25")
    trim = trim_steps(figures)

    # Note a transistor divider that miscounts, which the model's divider does not copy
    notes = [pump["note"]]
    for name in ("divider_div_count_ok", "selgen_sel_div_count_ok"):
        if name in figures and _figure(figures, name) != 1:
            notes.append(f"{name} = {figures[name]:g}: the transistor divider miscounts here, the model's does not")
    model = {
        "bands": bands,
        "ks": _figure(figures, "ring_ks_per_v") if "ring_ks_per_v" in figures else None,
        "kf_bench": figures.get("ring_kf_per_v"),
        "lock_band": int(figures["ring_lock_band"]) if "ring_lock_band" in figures else None,
        "mux": mux,
        "mux_slope": _figure(figures, "core_mux_slope") if "core_mux_slope" in figures else 0.0,
        "div_flop": values["selgen_div_tff_ps"] * 1e-12,
        "sel_gate": values["selgen_sel_gate_ps"] * 1e-12,
        "refd_delay": values["refpath_refd_minus_refp_mid_ps"] * 1e-12,
        "clkbuf_delay": values["refpath_clkbuf_delay_rise_ps"] * 1e-12,
        "trim_lsb": trim["lsb"],
        "trim_range": trim["range"],
        "pfd_reset": values["pfd_reset_ps"] * 1e-12,
        "pump": pump,
        "c1": passive["c1"], "c2": passive["c2"], "r1": passive["r1"],
        "vdd": float(corner["vdd"]),
        "fref": float(params["fref_hz"]),
        "notes": notes,
    }

    # Correct K_f at every lock point by the lock runs' ratios
    ratios = kf_ratios(figures, bands)
    model["kf_ratio"] = {n: found["ratio"] for n, found in ratios.items()}
    for n, found in ratios.items():
        notes.append(f"K_f at N = {n}: the lock run in band {found['band']:02d} gives {found['measured']:.3f} /V "
                     f"against its parabola's {found['parabola']:.3f} /V, so every band's K_f at its "
                     f"lock point is scaled by {found['ratio']:.3f}")
        for band, voltage in lock_bands(model, n).items():
            entry = bands[band]
            kf = found["ratio"] * gain(entry["curve"], voltage)
            entry.setdefault("local", {})[n] = local_curve(entry["curve"], voltage, kf)
    for n in (8, 15):
        if n not in ratios:
            notes.append(f"K_f at N = {n}: no lock run, so each band's parabola gives it")
    return model


def lock_bands(model, n, window=WINDOW):
    """Bands whose tuning curve reaches N f_ref inside the window, with the lock voltage."""
    target = n * model["fref"]
    found = {}
    for band, entry in sorted(model["bands"].items()):
        voltage = lock_voltage(entry["curve"], target, window)
        if voltage is not None:
            found[band] = voltage
    return found
