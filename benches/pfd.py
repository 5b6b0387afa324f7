"""Phase-frequency detector: reset pulse, net pulse against phase error, dead zone"""

import sys
import time

import numpy as np

import spice

ERRORS_PS = [-20, -5, -1, 0, 1, 5, 20, 1000]
NAMES = ["m20", "m5", "m1", "0", "p1", "p5", "p20", "p1000"]


def high_time(time_points, signal, vdd, begin, end):
    """Time a signal spends high in a window, as the integral of its swing over vdd."""
    inside = (time_points >= begin) & (time_points <= end)
    if np.count_nonzero(inside) < 2:
        raise spice.SimulationError("the window holds no samples")
    return np.trapezoid(signal[inside], time_points[inside]) / vdd


def pulse_width(time_points, signal, level, begin, end):
    """Width between the first rising and the next falling crossing in a window."""
    inside = (time_points >= begin) & (time_points <= end)
    stamp, value = time_points[inside], signal[inside]
    above = value > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        return 0.0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise spice.SimulationError("a pulse does not end inside its window")

    def cross(k):
        return stamp[k] + (level - value[k]) * (stamp[k + 1] - stamp[k]) / (value[k + 1] - value[k])

    return cross(falls[0]) - cross(rises[0])


def figures_from(vectors, vdd, tref, start):
    """Net pulse widths and checks from the vectors of one phase sweep."""
    stamp = vectors["time"]
    figures = {}
    nets = []
    for k, (error, name) in enumerate(zip(ERRORS_PS, NAMES)):
        begin = start + k * tref - tref / 4
        end = begin + 0.9 * tref
        net = (high_time(stamp, vectors["v(up)"], vdd, begin, end)
               - high_time(stamp, vectors["v(dn)"], vdd, begin, end))
        nets.append(net * 1e12)
        figures[f"net_{name}_ps"] = net * 1e12
    zero = NAMES.index("0")
    begin = start + zero * tref - tref / 4
    figures["reset_up_ps"] = pulse_width(stamp, vectors["v(up)"], vdd / 2, begin, begin + tref / 2) * 1e12
    figures["reset_dn_ps"] = pulse_width(stamp, vectors["v(dn)"], vdd / 2, begin, begin + tref / 2) * 1e12
    figures["reset_ps"] = max(figures["reset_up_ps"], figures["reset_dn_ps"])
    slope = np.polyfit(ERRORS_PS[:7], nets[:7], 1)[0]
    figures["gain"] = slope
    right_sign = all(np.sign(n) == np.sign(e) for n, e in zip(nets, ERRORS_PS) if e != 0)
    small = [nets[NAMES.index("m1")], nets[NAMES.index("p1")]]
    figures["deadzone_free"] = float(right_sign and min(-small[0], small[1]) > 0.5)
    figures["hold_error_ps"] = nets[NAMES.index("p1000")] - 1000
    return figures


def measure(corner_name=None):
    folder = spice.prepare(spice.ROOT / f"build/dev/ref/pfd-{corner_name or 'tt_25c'}", corner_name)
    entry = spice.corner(corner_name)
    vdd, tref = entry["vdd"], 1 / entry["params"]["fref_hz"]

    # run the phase sweep
    print("pfd: running the phase sweep", flush=True)
    began = time.time()
    text, raw = spice.bench("pfd_phase.sp", folder)
    print(f"pfd: sweep took {time.time() - began:.0f} s", flush=True)
    values = spice.measures(text)
    if "dut_current" not in values:
        raise spice.SimulationError("pfd_phase.sp: supply current measure is missing")

    # reduce to figures
    figures = figures_from(spice.read_raw(raw), vdd, tref, 2 * tref)
    figures["power_uw"] = abs(values["dut_current"]) * vdd * 1e6
    return figures


if __name__ == "__main__":
    for name, value in measure(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{name} = {value:.4g}")
