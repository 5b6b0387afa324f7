"""Select generator benches"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spice
from divider import code_bits, crossings, cycle_counts, progress

SETTLE_CYCLES = 2
RUNS = [("n8", 4.6875e9, 0), ("n15", 4.6875e9, 7), ("n8_slow", 2.5e9, 0)]


def clearance(select_edges, feedback_edges):
    """Worst distance of any select edge from its nearest feedback edge."""
    if len(select_edges) == 0 or len(feedback_edges) == 0:
        raise spice.SimulationError("no select or feedback edges to compare")
    return float(min(np.min(np.abs(feedback_edges - edge)) for edge in select_edges))


def run(folder, corner_name, label, frequency, code):
    """Run the select deck; return its timing in picoseconds and its supply power."""
    divisor = 8 + code
    period = 1 / frequency
    cycles = 2 * divisor + 8
    text, raw = spice.bench("sel_timing.sp", folder, label, freq=frequency, cycles=cycles,
                            maxstep="1p" if frequency > 3e9 else "2p", **code_bits(code))
    if "supply" not in spice.measures(text):
        raise spice.SimulationError(f"{label}: supply measure missing")
    vectors = spice.read_raw(raw)
    time = vectors["time"]
    level = spice.corner(corner_name)["vdd"] / 2
    start = SETTLE_CYCLES * period

    def edges(name, rising=True):
        found = crossings(time, vectors[f"v({name})"], level, rising)
        return found[found > start]

    # compare every select edge with every feedback edge
    feedback = np.sort(np.concatenate([edges(net, rising) for net in ("n3", "p3")
                                       for rising in (True, False)]))
    select = np.concatenate([edges(net, rising) for net in ("sel", "selb") for rising in (True, False)])
    select_rising, select_falling = edges("sel"), edges("sel", False)
    # repeat on the pair crossings that the multiplexer switches on
    pair = vectors["v(sel)"] - vectors["v(selb)"]
    feedback_pair = vectors["v(n3)"] - vectors["v(p3)"]
    select_pair = np.concatenate([crossings(time, pair, 0.0, rising) for rising in (True, False)])
    feedback_crossings = np.concatenate([crossings(time, feedback_pair, 0.0, rising) for rising in (True, False)])
    phase_edges = {("sel", True): edges("p1", False), ("sel", False): edges("p1"),
                   ("selb", True): edges("n1", False), ("selb", False): edges("n1")}
    delays_after_phase = [edge - before[before < edge][-1]
                          for (net, rising), before in phase_edges.items()
                          for edge in edges(net, rising) if np.any(before < edge)]
    divide, n3_rising, mod = edges("div"), edges("n3"), edges("mout")
    if len(select_rising) < 1 or len(divide) < 2 or len(mod) < 2:
        raise spice.SimulationError(f"{label}: too few SEL, DIV or MOUT edges")

    # time SEL, DIV and the supply
    widths = [select_falling[select_falling > rise][0] - rise for rise in select_rising
              if np.any(select_falling > rise)]
    delays = [edge - n3_rising[n3_rising < edge][-1] for edge in divide]
    counts = cycle_counts(divide, n3_rising)
    window = (time >= mod[-2]) & (time <= mod[-1])
    current = np.trapezoid(vectors["i(vdut)"][window], time[window]) / (mod[-1] - mod[-2])
    result = {"clear": clearance(select, feedback) * 1e12,
              "clear_pair": clearance(select_pair[select_pair > start],
                                      feedback_crossings[feedback_crossings > start]) * 1e12,
              "gate": float(np.max(delays_after_phase)) * 1e12,
              "target": (period / 4 - 10e-12) * 1e12,
              "width": float(np.mean(widths)) * 1e12 if widths else float("nan"),
              "half_period": period / 2 * 1e12,
              "tff": float(np.max(delays)) * 1e12,
              "count_ok": all(count == divisor for count in counts),
              "power": -current * 2 * level}
    progress(f"  {label}: clearance {result['clear']:.1f} ps against {result['target']:.1f} ps "
             f"(pair {result['clear_pair']:.1f} ps, gate {result['gate']:.1f} ps), "
             f"SEL width {result['width']:.1f} ps, DIV counts {counts}, tff {result['tff']:.1f} ps")
    return result


def measure(corner_name):
    folder = spice.prepare(spice.ROOT / "build" / "dev" / "div" / f"selgen_{corner_name}", corner_name)
    progress(f"selgen at {corner_name}: {', '.join(label for label, _, _ in RUNS)}")
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip([label for label, _, _ in RUNS],
                           pool.map(lambda entry: run(folder, corner_name, *entry), RUNS)))
    fast = results["n15"]
    return {"sel_clear_n8_ps": results["n8"]["clear"],
            "sel_clear_n15_ps": results["n15"]["clear"],
            "sel_clear_slow_ps": results["n8_slow"]["clear"],
            "sel_target_ps": fast["target"],
            "sel_clear_pair_ps": min(entry["clear_pair"] for entry in results.values()),
            "sel_gate_ps": max(entry["gate"] for entry in results.values()),
            "sel_margin_ps": min(entry["clear"] - entry["target"] for entry in results.values()),
            "sel_width_ps": fast["width"],
            "sel_width_error_ps": max(abs(entry["width"] - entry["half_period"]) for entry in results.values()),
            "div_tff_ps": max(entry["tff"] for entry in results.values()),
            "sel_div_count_ok": float(all(entry["count_ok"] for entry in results.values())),
            "div_power_mw": fast["power"] * 1e3}


if __name__ == "__main__":
    for key, value in measure(sys.argv[1] if len(sys.argv) > 1 else "tt_25c").items():
        print(f"{key} = {value:.6g}")
