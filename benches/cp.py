"""Charge pump figures"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as waveforms
import spice

CENTRE = 0.325
PULSE_MEASURES = ["vctrl_preset", "up_width", "dn_width", "q_up", "q_down", "q_both", "q_quiet",
                  "pump_current"]


def log(message):
    print(f"cp: {message}", file=sys.stderr, flush=True)


def at_centre(control, current):
    return float(np.interp(CENTRE, control, current))


def mismatch_pct(up, down):
    """Worst 100*|Iup - Idn| / mean over the points given."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.size == 0 or up.shape != down.shape:
        raise spice.SimulationError("up and down currents do not pair up")
    mean = (np.abs(up) + np.abs(down)) / 2
    if np.any(mean <= 0):
        raise spice.SimulationError("a pump current is zero")
    return float(np.max(100 * np.abs(np.abs(up) - np.abs(down)) / mean))


def static_figures(vectors):
    """Currents from the DC sweep, in uA, both signs taken as delivered to VCTRL."""
    needed = ["v(v-sweep)", "i(vsense_up)", "i(vsense_down)", "i(vsense_acq_up)",
              "i(vsense_acq_down)", "i(vsense_both)", "i(vsense_off)"]
    waveforms.require(vectors, needed, "cp_match")
    control = vectors["v(v-sweep)"]
    for name in needed:
        values = np.asarray(vectors[name], dtype=float)
        if values.shape != np.shape(control) or not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"cp_match gave a short or non-finite {name}")
    if control.min() > 0.2001 or control.max() < 0.4499:
        raise spice.SimulationError("cp_match did not sweep the whole control window")

    # Take the currents out of VCTRL's probes
    up = -vectors["i(vsense_up)"] * 1e6
    down = vectors["i(vsense_down)"] * 1e6
    acq_up = -vectors["i(vsense_acq_up)"] * 1e6
    acq_down = vectors["i(vsense_acq_down)"] * 1e6
    both = -vectors["i(vsense_both)"] * 1e6
    off = -vectors["i(vsense_off)"] * 1e6

    return {
        "icp_up_ua": at_centre(control, up),
        "icp_dn_ua": at_centre(control, down),
        "mismatch_pct": mismatch_pct(up, down),
        "iacq_ua": (at_centre(control, acq_up) + at_centre(control, acq_down)) / 2,
        "iacq_mismatch_pct": mismatch_pct(acq_up, acq_down),
        "inet_both_ua": float(np.max(np.abs(both))),
        "ioff_na": float(np.max(np.abs(off))) * 1e3,
    }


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


def run_static(folder):
    started = time.time()
    text, raw = spice.bench("cp_match.sp", folder)
    log(f"static sweep done in {time.time() - started:.0f} s")
    return spice.read_raw(raw)


def run_pulse(folder):
    started = time.time()
    text, raw = spice.bench("cp_pulse.sp", folder)
    log(f"pulse transient done in {time.time() - started:.0f} s")
    return spice.measures(text)


def measure(corner_name):
    started = time.time()

    # Prepare one folder a deck, so the two runs share nothing
    static_folder = spice.prepare(spice.workdir("cp-match", corner_name), corner_name)
    pulse_folder = spice.prepare(spice.workdir("cp-pulse", corner_name), corner_name)
    log(f"{corner_name}: running cp_match in {static_folder} and cp_pulse in {pulse_folder}")

    # Run the sweep and the transient side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        static_job = pool.submit(run_static, static_folder)
        pulse_job = pool.submit(run_pulse, pulse_folder)
        vectors, values = static_job.result(), pulse_job.result()

    try:
        figures = static_figures(vectors)
        figures.update(pulse_figures(values, CENTRE, spice.corner(corner_name)["vdd"]))
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"cp at {corner_name}: {error}") from error
    figures["q_expected_fc"] = figures["icp_up_ua"] * figures["up_width_ps"] * 1e-3
    log(f"{corner_name}: done in {time.time() - started:.0f} s")
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    corner_name = sys.argv[1] if len(sys.argv) > 1 else "tt_25c"
    for name, value in measure(corner_name).items():
        print(f"{name} = {value:.6g}")
