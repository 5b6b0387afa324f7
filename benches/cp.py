"""Charge pump figures"""

import sys
import time

import numpy as np

import measure as waveforms
import pump_offset
import spice

CENTRE = 0.325
WINDOW_ENDS = (0.20, 0.45)
# A quartic through these five points follows I_cp(VCTRL) within 0.2 % over the window
# (ff_m40c), where a parabola through the ends and centre missed by 2 % near 0.25 V.
TABLE_VOLTS = (0.20, 0.25, 0.325, 0.40, 0.45)
CODES = 16
SHUNT_OHM = 1e10
MATCH_PROBES = ["up", "down", "acq_up", "acq_down"]
GCAL_PROBES = ["gcal_up", "gcal_down", "both", "off"]
GCAL_CODES = (1, 8, 15)
PULSE_CODE = 8
PULSE_MEASURES = ["vctrl_preset", "up_width", "dn_width", "q_up", "q_down", "q_both", "q_quiet",
                  "pump_current"]


def log(message):
    print(f"cp: {message}", file=sys.stderr, flush=True)


def mismatch_pct(up, down):
    """Worst 100*|Iup - Idn| / mean over the points given."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.size == 0 or up.shape != down.shape:
        raise spice.SimulationError("up and down currents do not pair up")
    mean = (np.abs(up) + np.abs(down)) / 2
    if np.any(mean <= 0):
        raise spice.SimulationError("a pump current is zero")
    return float(np.max(100 * np.abs(np.abs(up) - np.abs(down)) / mean))


def probe_grid(vectors, probes, vdd, deck, codes=range(CODES)):
    """Probe currents in uA as (code, control point) grids, the shunt's share taken off.

    Positive is current delivered into the pump's VCTRL pin from the probe. Each of the codes
    must appear at every control voltage of the table, read back from the PDAC lines themselves,
    and the rows of codes not swept stay NaN.
    """
    needed = ["v(control)"] + [f"v(pdac{bit})" for bit in range(4)] + [f"i(vsense_{name})" for name in probes]
    waveforms.require(vectors, needed, deck)
    size = np.shape(vectors["v(control)"])
    for name in needed:
        values = np.asarray(vectors[name], dtype=float)
        if values.shape != size or not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"{deck} gave a short or non-finite {name}")
    control = np.asarray(vectors["v(control)"], dtype=float)
    code = sum((np.asarray(vectors[f"v(pdac{bit})"]) > vdd / 2).astype(int) << bit for bit in range(4))
    points = sorted(set(np.round(control, 4)))
    for level in TABLE_VOLTS:
        if not any(abs(point - level) < 1e-4 for point in points):
            raise spice.SimulationError(f"{deck} has no point at {level} V")
    grids = {name: np.full((CODES, len(points)), np.nan) for name in probes}
    for index, (value, setting) in enumerate(zip(control, code)):
        column = int(np.argmin([abs(point - value) for point in points]))
        for name in probes:
            current = vectors[f"i(vsense_{name})"][index] - value / SHUNT_OHM
            grids[name][setting, column] = current * 1e6
    for name, grid in grids.items():
        if np.any(np.isnan(grid[list(codes)])):
            raise spice.SimulationError(f"{deck} missed a code or control point for {name}")
    return np.array(points), grids


def at_level(points, grid, level):
    """The grid's column at a swept control voltage."""
    column = int(np.argmin(np.abs(points - level)))
    if abs(points[column] - level) > 1e-4:
        raise spice.SimulationError(f"the sweep has no point at {level} V")
    return grid[:, column]


def at_centre(points, grid):
    return at_level(points, grid, CENTRE)


def table_at(points, grids, voltage):
    """I_cp in uA at each code, up and down averaged, interpolated to a control voltage.

    The lock point of a band lies anywhere in the window, and I_cp follows it through the bias's
    V-to-I, so the table is read there rather than at the centre.
    """
    points = np.asarray(points, dtype=float)
    voltage = waveforms._number("voltage", voltage)
    if not points[0] - 1e-4 <= voltage <= points[-1] + 1e-4:
        raise spice.SimulationError(f"{voltage:.4f} V lies outside the swept {points[0]:.3f} to {points[-1]:.3f} V")
    mean = (-grids["up"] + grids["down"]) / 2
    return [float(np.interp(voltage, points, row)) for row in mean]


def step_figures(table):
    """Worst and least ratio of adjacent codes, and the whole range."""
    table = np.asarray(table, dtype=float)
    if table.size != CODES or np.any(~np.isfinite(table)) or np.any(table <= 0):
        raise spice.SimulationError("the pump table needs 16 positive currents")
    ratios = table[1:] / table[:-1]
    return {"icp_step_max": float(ratios.max()), "icp_step_min": float(ratios.min()),
            "icp_range": float(table[-1] / table[0])}


def match_figures(points, grids):
    """I_cp at every code, steps, I_acq ratio and mismatch at codes 0, 8 and 15."""
    up, down = grids["up"], grids["down"]
    table = (at_centre(points, -up) + at_centre(points, down)) / 2
    figures = {f"icp_code{code:02d}_ua": float(value) for code, value in enumerate(table)}
    figures.update(step_figures(table))
    figures.update(level_figures(points, grids, table))
    acquisition = (at_centre(points, -grids["acq_up"]) + at_centre(points, grids["acq_down"])) / 2
    ratio = acquisition / table
    figures["iacq_icp_ratio"] = float(ratio.min())
    figures["iacq_icp_ratio_max"] = float(ratio.max())
    figures["iacq_ua"] = float(acquisition[PULSE_CODE])
    figures["icp_up_ua"] = float(at_centre(points, -up)[PULSE_CODE])
    figures["icp_dn_ua"] = float(at_centre(points, down)[PULSE_CODE])
    for label, code in (("low", 0), ("mid", PULSE_CODE), ("high", CODES - 1)):
        figures[f"mismatch_{label}_pct"] = mismatch_pct(-up[code], down[code])
    figures["mismatch_pct"] = max(figures[f"mismatch_{label}_pct"] for label in ("low", "mid", "high"))
    figures["iacq_mismatch_pct"] = max(mismatch_pct(-grids["acq_up"][code], grids["acq_down"][code])
                                       for code in (0, PULSE_CODE, CODES - 1))
    return figures, table


def level_figures(points, grids, table):
    """I_cp at every code at the table's other control voltages, and its ratio to the centre's.

    The least and largest ratio over the codes are given at the window ends.
    """
    figures = {}
    for level in TABLE_VOLTS:
        if abs(level - CENTRE) < 1e-9:
            continue
        currents = (at_level(points, -grids["up"], level) + at_level(points, grids["down"], level)) / 2
        if np.any(currents <= 0):
            raise spice.SimulationError(f"a pump current at {level} V is not positive")
        label = f"v{round(level * 1000):03d}"
        figures |= {f"icp_code{code:02d}_{label}_ua": float(value) for code, value in enumerate(currents)}
        if level in WINDOW_ENDS:
            ratio = currents / np.asarray(table, dtype=float)
            figures[f"icp_{label}_ratio_min"] = float(ratio.min())
            figures[f"icp_{label}_ratio_max"] = float(ratio.max())
    return figures


def gcal_figures(points, grids, table, codes=GCAL_CODES):
    """Calibration currents at the mid code, their worst ratio to I_cp, both-on and idle leaks."""
    if PULSE_CODE not in codes:
        raise spice.SimulationError(f"the calibration sweep lacks code {PULSE_CODE}")
    rows = list(codes)
    table = np.asarray(table, dtype=float)
    gcal_up = at_centre(points, -grids["gcal_up"])
    gcal_down = at_centre(points, grids["gcal_down"])
    if np.any(gcal_up[rows] <= 0) or np.any(gcal_down[rows] <= 0):
        raise spice.SimulationError("a calibration current flows the wrong way or not at all")
    return {"gcal_up_ua": float(gcal_up[PULSE_CODE]), "gcal_dn_ua": float(gcal_down[PULSE_CODE]),
            "gcal_icp_ratio": float((np.minimum(gcal_up, gcal_down)[rows] / table[rows]).min()),
            "gcal_mismatch_pct": mismatch_pct(gcal_up[rows], gcal_down[rows]),
            "inet_both_ua": float(np.max(np.abs(grids["both"][rows]))),
            "ioff_na": float(np.max(np.abs(grids["off"][rows]))) * 1e3}


def pulse_figures(values, vpre, vdd):
    """Charges in fC, widths in ps, the preset error in mV and the power in uW."""
    waveforms.require(values, PULSE_MEASURES, "cp_pulse")
    return {
        "q_up_fc": values["q_up"] * 1e15,
        "q_dn_fc": values["q_down"] * 1e15,
        "q_both_fc": values["q_both"] * 1e15,
        "q_quiet_fc": values["q_quiet"] * 1e15,
        "up_width_ps": values["up_width"] * 1e12,
        "dn_width_ps": values["dn_width"] * 1e12,
        "preset_err_mv": abs(values["vctrl_preset"] - vpre) * 1e3,
        "cp_power_uw": -values["pump_current"] * vdd * 1e6,
    }


def run_static(deck, corner_name, probes, codes=range(CODES)):
    started = time.time()
    folder = spice.prepare(spice.workdir(deck.removesuffix(".sp").replace("_", "-"), corner_name), corner_name)
    _, raw = spice.bench(deck, folder)
    log(f"{deck} done in {time.time() - started:.0f} s")
    return probe_grid(spice.read_raw(raw), probes, spice.corner(corner_name)["vdd"], deck, codes)


def pump_table(corner_name):
    """I_cp in uA at each code, up and down averaged at 0.325 V, from one DC run."""
    return table_from(*match_grid(corner_name))


def match_grid(corner_name):
    """The matching deck's probe points and current grids."""
    return run_static("cp_match.sp", corner_name, MATCH_PROBES)


def table_from(points, grids):
    """I_cp in uA at each code from the matching deck's grids."""
    return [float(value) for value in (at_centre(points, -grids["up"]) + at_centre(points, grids["down"])) / 2]


def measure(corner_name):
    """The DC table of every code and the net charge a REF cycle at lock, as the model reads them."""
    started = time.time()
    points, grids = match_grid(corner_name)
    try:
        figures, table = match_figures(points, grids)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"cp at {corner_name}: {error}") from error

    # Run the PFD and pump at lock with the bias block
    try:
        figures |= pump_offset.measure(corner_name, table)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"cp at {corner_name}: {error}") from error
    log(f"{corner_name}: done in {time.time() - started:.0f} s")
    return {name: float(value) for name, value in figures.items()}


def full(corner_name):
    """The DC table, the calibration currents, the pulse transient and the net charge at lock."""
    started = time.time()
    log(f"{corner_name}: static sweeps, then the pulse transient at code {PULSE_CODE}")

    # Run the decks one after the other on one core
    points, grids = run_static("cp_match.sp", corner_name, MATCH_PROBES)
    gcal_points, gcal_grids = run_static("cp_gcal.sp", corner_name, GCAL_PROBES, GCAL_CODES)
    pulse_folder = spice.prepare(spice.workdir("cp-pulse", corner_name), corner_name)
    bits = {f"pdac{bit}": PULSE_CODE >> bit & 1 for bit in range(4)}
    text, _ = spice.bench("cp_pulse.sp", pulse_folder, **bits)
    log(f"pulse transient done in {time.time() - started:.0f} s")

    try:
        figures, table = match_figures(points, grids)
        figures.update(gcal_figures(gcal_points, gcal_grids, table))
        figures.update(pulse_figures(spice.measures(text), CENTRE, spice.corner(corner_name)["vdd"]))
        figures.update(pump_offset.measure(corner_name, table))
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"cp at {corner_name}: {error}") from error
    log(f"{corner_name}: done in {time.time() - started:.0f} s")
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    action, corner_name = spice.command_line(sys.argv[1:], measure, full)
    for name, value in action(corner_name).items():
        print(f"{name} = {value:.6g}")
