"""Select generator benches"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as waveforms
import spice
from divider import code_bits, progress

SETTLE_CYCLES = 2
NETS = ["p1", "n1", "p3", "n3", "sel", "selb", "div", "mout"]
RUNS = [("n8", 4.6875e9, 0), ("n15", 4.6875e9, 7), ("n8_slow", 2.5e9, 0)]


def clearance(select_edges, feedback_edges):
    """Worst distance of any select edge from its nearest feedback edge."""
    select = np.asarray(select_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if select.size == 0 or feedback.size == 0:
        raise spice.SimulationError("no select or feedback edges to compare")
    return float(np.min(np.abs(feedback[None, :] - select[:, None]).min(axis=1)))


def timing(vectors, period, vdd, divisor):
    """SEL clearance, gate delay and width, DIV delay and count, and the supply power."""
    needed = ["time", "i(vdut)"] + [f"v({net})" for net in NETS]
    waveforms.require(vectors, needed, "sel_timing.sp")
    time = vectors["time"]
    level = vdd / 2
    start = SETTLE_CYCLES * period

    def edges(name, edge="rise"):
        found = waveforms.crossings(time, vectors[f"v({name})"], level, edge)
        return found[found > start]

    def pair_edges(signal):
        found = np.concatenate([waveforms.crossings(time, signal, 0.0, edge)
                                for edge in ("rise", "fall")])
        return found[found > start]

    # Compare every select edge with every feedback edge
    feedback = np.sort(np.concatenate([edges(net, edge) for net in ("n3", "p3")
                                       for edge in ("rise", "fall")]))
    select = np.concatenate([edges(net, edge) for net in ("sel", "selb")
                             for edge in ("rise", "fall")])

    # Repeat on the pair crossings that the multiplexer switches on
    select_pair = pair_edges(vectors["v(sel)"] - vectors["v(selb)"])
    feedback_pair = pair_edges(vectors["v(n3)"] - vectors["v(p3)"])

    # Time each SEL and SELB edge from the N1/P1 edge that opens or closes it
    gate = np.concatenate([waveforms.delays_after(edges("sel", "rise"), edges("p1", "fall")),
                           waveforms.delays_after(edges("sel", "fall"), edges("p1", "rise")),
                           waveforms.delays_after(edges("selb", "rise"), edges("n1", "fall")),
                           waveforms.delays_after(edges("selb", "fall"), edges("n1", "rise"))])

    # Time SEL, DIV and the supply
    divide, n3_rising, modulus = edges("div"), edges("n3"), edges("mout")
    if len(divide) < 2 or len(modulus) < 2:
        raise spice.SimulationError("too few DIV or MOUT edges")
    widths = waveforms.pulse_widths(edges("sel", "rise"), edges("sel", "fall"))
    delays = waveforms.delays_after(divide, n3_rising)
    counts = waveforms.cycle_counts(divide, n3_rising)
    power = waveforms.power_mw(time, vectors["i(vdut)"], vdd, modulus[-2], modulus[-1])
    return {"clear": clearance(select, feedback) * 1e12,
            "clear_pair": clearance(select_pair, feedback_pair) * 1e12,
            "gate": float(np.max(gate)) * 1e12,
            "target": (period / 4 - 10e-12) * 1e12,
            "width": float(np.mean(widths)) * 1e12,
            "half_period": period / 2 * 1e12,
            "tff": float(np.max(delays)) * 1e12,
            "count_ok": bool(np.all(counts == divisor)),
            "counts": counts.tolist(),
            "power": power / 1e3}


def run(folder, corner_name, label, frequency, code):
    """Run the select deck; return its timing in picoseconds and its supply power."""
    divisor = 8 + code
    period = 1 / frequency
    text, raw = spice.bench("sel_timing.sp", folder, label, freq=frequency,
                            cycles=2 * divisor + 8, maxstep="1p" if frequency > 3e9 else "2p",
                            **code_bits(code))
    try:
        waveforms.require(spice.measures(text), ["supply"], label)
        result = timing(spice.read_raw(raw), period, spice.corner(corner_name)["vdd"], divisor)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{label}: {error}") from error
    progress(f"  {label}: clearance {result['clear']:.1f} ps against {result['target']:.1f} ps "
             f"(pair {result['clear_pair']:.1f} ps, gate {result['gate']:.1f} ps), "
             f"SEL width {result['width']:.1f} ps, DIV counts {result['counts']}, "
             f"tff {result['tff']:.1f} ps")
    return result


def summary(results):
    """Block figures from the runs n8, n15 and n8_slow."""
    waveforms.require(results, [label for label, _, _ in RUNS], "selgen")
    fast = results["n15"]
    return {"sel_clear_n8_ps": results["n8"]["clear"],
            "sel_clear_n15_ps": fast["clear"],
            "sel_clear_slow_ps": results["n8_slow"]["clear"],
            "sel_target_ps": fast["target"],
            "sel_clear_pair_ps": min(entry["clear_pair"] for entry in results.values()),
            "sel_gate_ps": max(entry["gate"] for entry in results.values()),
            "sel_margin_ps": min(entry["clear"] - entry["target"] for entry in results.values()),
            "sel_width_ps": fast["width"],
            "sel_width_error_ps": max(abs(entry["width"] - entry["half_period"])
                                      for entry in results.values()),
            "div_tff_ps": max(entry["tff"] for entry in results.values()),
            "sel_div_count_ok": float(all(entry["count_ok"] for entry in results.values())),
            "div_power_mw": fast["power"] * 1e3}


def measure(corner_name):
    folder = spice.prepare(spice.workdir("selgen-timing", corner_name), corner_name)
    progress(f"selgen at {corner_name}: {', '.join(label for label, _, _ in RUNS)} in {folder}")
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip([label for label, _, _ in RUNS],
                           pool.map(lambda entry: run(folder, corner_name, *entry), RUNS)))
    return {name: float(value) for name, value in summary(results).items()}


if __name__ == "__main__":
    for key, value in measure(sys.argv[1] if len(sys.argv) > 1 else "tt_25c").items():
        print(f"{key} = {value:.6g}")
