"""Phase-frequency detector bench"""

import sys
import time

import numpy as np

import measure as waveforms
import spice

ERRORS_PS = [-20, -5, -1, 0, 1, 5, 20, 1000]
NAMES = ["m20", "m5", "m1", "0", "p1", "p5", "p20", "p1000"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def reset_width(time_points, signal, level, begin, end):
    """Width of the first pulse that rises inside a window, zero when none rises there."""
    rises = waveforms.crossings(time_points, signal, level, "rise")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size == 0:
        return 0.0
    falls = waveforms.crossings(time_points, signal, level, "fall")
    width = waveforms.pulse_widths(rises[:1], falls[falls <= end])[0]
    return float(width)


def figures_from(vectors, vdd, tref, start):
    """Net pulse widths and checks from the vectors of one phase sweep."""
    waveforms.require(vectors, ["time", "v(up)", "v(dn)"], "pfd_phase.sp")
    stamp = vectors["time"]
    figures = {}
    nets = []
    for k, (error, name) in enumerate(zip(ERRORS_PS, NAMES)):
        begin = start + k * tref - tref / 4
        end = begin + 0.9 * tref
        net = (waveforms.high_time(stamp, vectors["v(up)"], vdd, begin, end)
               - waveforms.high_time(stamp, vectors["v(dn)"], vdd, begin, end))
        nets.append(net * 1e12)
        figures[f"net_{name}_ps"] = net * 1e12
    zero = NAMES.index("0")
    begin = start + zero * tref - tref / 4
    for name in ("up", "dn"):
        width = reset_width(stamp, vectors[f"v({name})"], vdd / 2, begin, begin + tref / 2)
        figures[f"reset_{name}_ps"] = width * 1e12
    figures["reset_ps"] = max(figures["reset_up_ps"], figures["reset_dn_ps"])
    slope = np.polyfit(ERRORS_PS[:7], nets[:7], 1)[0]
    figures["gain"] = slope
    right_sign = all(np.sign(n) == np.sign(e) for n, e in zip(nets, ERRORS_PS) if e != 0)
    small = [nets[NAMES.index("m1")], nets[NAMES.index("p1")]]
    figures["deadzone_free"] = float(right_sign and min(-small[0], small[1]) > 0.5)
    figures["hold_error_ps"] = nets[NAMES.index("p1000")] - 1000
    return figures


def measure(corner_name=None):
    folder = spice.prepare(spice.workdir("pfd-phase", corner_name), corner_name)
    entry = spice.corner(corner_name)
    vdd, tref = entry["vdd"], 1 / entry["params"]["fref_hz"]

    # Run the phase sweep
    log(f"pfd: running the phase sweep in {folder}")
    began = time.time()
    text, raw = spice.bench("pfd_phase.sp", folder)
    log(f"pfd: sweep took {time.time() - began:.0f} s")

    # Reduce to figures
    try:
        values = waveforms.require(spice.measures(text), ["dut_current"], "pfd_phase.sp")
        figures = figures_from(spice.read_raw(raw), vdd, tref, 2 * tref)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"pfd_phase.sp: {error}") from error
    figures["pfd_power_uw"] = abs(values["dut_current"]) * vdd * 1e6
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    for name, value in measure(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{name} = {value:.4g}")
