"""Loop lock in two runs"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure as waves  # noqa: E402
import spice  # noqa: E402

# The settling run is the behavioural loop fitted to the core's own tuning run. Phase models of
# the ring and dividers next to transistor blocks stop ngspice near the first injection (time
# step too small), so no transistor block stays in it.
MODEL = set(loop.BLOCKS)
SETTLE_INJECTIONS = 26
TRANSISTOR_CYCLES = 10
PUMP_UA = 20.0


def log(message):
    print(message, file=sys.stderr, flush=True)


def core_folder(name, corner, behavioural, band):
    folder = spice.workdir(name, corner["name"])
    spice.prepare(folder, corner["name"])
    loop.write_cells(folder, behavioural)
    loop.write_core(folder, behavioural, f"{band:05b}")
    return folder


def flop_delay(folder, corner):
    """DIV against the N3 edge that clocked it, in the tuning run."""
    vectors = spice.read_raw(folder / "tune.raw")
    half = 0.5 * corner["vdd"]
    n3 = loop.edges(vectors, "v(xcore.n3)", half)
    div = loop.edges(vectors, "v(xcore.div)", half)
    delays = [edge - n3[n3 < edge][-1] for edge in div if np.any(n3 < edge)]
    if not delays:
        raise spice.SimulationError("the tuning run shows no DIV edge after an N3 edge")
    return float(np.median(delays))


def lock_point(corner):
    """Band, preset and K_f on the core's own ring, and the DIV flip-flop's delay there."""
    folder = spice.workdir("lock-tune", corner["name"])
    spice.prepare(folder, corner["name"])
    loop.write_cells(folder, set())
    band, preset, gain, spent = loop.lock_point(corner, folder, set())
    log(f"lock: band {band}, VCTRL {preset:.4f} V, K_f {gain:.2f} /V")
    return int(band, 2), preset, gain, flop_delay(folder, corner), spent


def settling_run(corner, band, preset, gain, flop):
    """Lock from a 10 ps phase error on the behavioural loop fitted to the core."""
    target = loop.NDIV * corner["params"]["fref_hz"]
    params = {"ring_f0": f"{target:.6g}", "ring_kf": f"{gain:.6g}", "ring_vc0": f"{preset:.6g}",
              "flop_ps": f"{flop * 1e12:.4g}", "pump_ua": f"{PUMP_UA:g}"}
    folder = spice.workdir("lock-settle", corner["name"])
    figures = loop.measure(corner["name"], MODEL, folder, band=f"{band:05b}", preset=preset,
                           injections=SETTLE_INJECTIONS, **params)
    kept = ("locked", "count_ok", "min_half_period_ratio", "max_abs_err_ps", "max_err_step_ps",
            "vctrl_min_v", "vctrl_max_v", "vctrl_ok", "cycles_judged", "steps", "cpu_s")
    return {f"settle_{key}": float(figures[key]) for key in kept}


def transistor_run(corner, band, preset):
    """Ten REF cycles on transistors alone, started at the lock point with a 10 ps phase error."""
    period = 1.0 / corner["params"]["fref_hz"]
    folder = core_folder("lock-transistors", corner, set(), band)
    # The transistor refpath needs up to 0.2 ns at ss_125c to pass REF.
    replaced, path, _, free = loop.free_run(folder, corner, preset, {}, tail=0.4e-9)
    inject, ref_delay, start = loop.plan(corner, replaced, path)
    stop = inject + (TRANSISTOR_CYCLES + 0.5) * period
    vectors, cpu = loop.run(folder, "lock", vpre=preset, ref_delay=ref_delay, start_time=start,
                            stop_time=stop)

    # edges after the first injection
    half = 0.5 * corner["vdd"]
    first = inject - 0.5 * period
    refp = loop.edges(vectors, "v(xcore.refp)", half)
    refp = refp[refp > first]
    refd = loop.edges(vectors, "v(xcore.refd)", half)
    refd = refd[refd > first]
    div = loop.edges(vectors, "v(xcore.div)", half)
    rise = loop.edges(vectors, "v(clkout)", half)
    fall = loop.edges(vectors, "v(clkout)", half, "fall")
    if len(refp) < TRANSISTOR_CYCLES or len(refd) < TRANSISTOR_CYCLES:
        raise spice.SimulationError(f"the transistor run holds {len(refp)} REF edges after the first injection")

    # count CLKOUT edges in each REF cycle, half a ring cycle after the REF edge
    shift = 0.5 * period / loop.NDIV
    counts = waves.cycle_counts(refp + shift, rise)
    inside = (rise > refp[0]) & (rise < refp[-1])
    highs = [after - edge for edge in rise[inside] for after in fall[fall > edge][:1]]
    lows = [after - edge for edge in fall[(fall > refp[0]) & (fall < refp[-1])] for after in rise[rise > edge][:1]]
    half_ratio = min(highs + lows) / (period / loop.NDIV)

    # pump correction: VCTRL across each cycle's pulse
    time_s, vctrl = vectors["time"], vectors["v(xcore.vctrl)"]
    errors = np.array([waves.nearest(div, edge) - edge for edge in refd[:-1]])
    before = np.interp(refd[:-1] - 0.25 * period, time_s, vctrl)
    after = np.interp(refd[:-1] + 0.5 * period, time_s, vctrl)
    checked = waves.correction(errors, after - before)
    log("lock: transistor run DIV - REFD (ps): " + " ".join(f"{value * 1e12:.2f}" for value in errors))

    # jitter and power over the last cycles
    jitter = waves.injected_cycle_dj(rise, refp, loop.NDIV, delay=0.0, cycles=TRANSISTOR_CYCLES // 2)
    power = waves.power_mw(time_s, vectors["i(vdd)"], corner["vdd"], refp[-TRANSISTOR_CYCLES // 2 - 1], refp[-1])
    loop.write_traces(folder, time_s, vctrl, refd[:-1], errors)

    result = {
        "tr_count_ok": float(np.all(counts == loop.NDIV)),
        "tr_cycles": float(len(counts)),
        "tr_min_half_period_ratio": float(half_ratio),
        "tr_vctrl_ok": float(loop.WINDOW[0] <= vctrl[time_s > first].min() and vctrl[time_s > first].max() <= loop.WINDOW[1]),
        "tr_sign_ok": checked["sign_ok"],
        "tr_shrink_ok": checked["shrink_ok"],
        "tr_first_error_ps": checked["first_error_ps"],
        "tr_second_error_ps": checked["second_error_ps"],
        "tr_last_error_ps": checked["last_error_ps"],
        "dj_ps": jitter["dj_ps"],
        "dj_signed_ps": jitter["dj_signed_ps"],
        "power_mw": power,
        "tr_steps": float(len(vectors["time"]) + free["steps"]),
        "tr_cpu_s": float(cpu + free["cpu_s"]),
        "tr_ref_cycles": float(stop / period + free["ref_cycles"]),
    }
    return result


def measure(corner_name=None):
    corner = spice.corner(corner_name)
    started = time.time()
    band, preset, gain, flop, spent = lock_point(corner)

    # run both halves side by side
    with ThreadPoolExecutor(2) as pool:
        settle = pool.submit(settling_run, corner, band, preset, gain, flop)
        transistors = pool.submit(transistor_run, corner, band, preset)
        figures = settle.result() | transistors.result()

    locked = all(figures[key] == 1.0 for key in ("settle_locked", "tr_count_ok", "tr_sign_ok",
                                                  "tr_shrink_ok", "tr_vctrl_ok"))
    locked = locked and figures["tr_min_half_period_ratio"] >= waves.LOCK_MIN_HALF_PERIOD
    figures = {"locked": float(locked), "lock_band": float(band), "lock_vctrl_v": preset,
               "kf_per_v": gain, "div_flop_ps": flop * 1e12} | figures
    figures["tune_cpu_s"] = float(sum(part["cpu_s"] for part in spent))
    figures["measure_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    for name, value in measure(sys.argv[1] if len(sys.argv) > 1 else "tt_25c").items():
        print(f"{name} = {value:.6g}")
