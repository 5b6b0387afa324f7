"""Datasheet plots"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "runs" / "tt_25c"
WINDOW = (0.20, 0.45)


def newest(pattern):
    found = sorted(RUNS.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no {pattern} under {RUNS}: run the ring and loop benches first")
    return found[-1]


def rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def tuning_curves():
    path = newest("**/ring_bands.csv")
    print(f"plots: tuning curves from {path.relative_to(ROOT)}", flush=True)
    table = rows(path)
    volts = [float(key.split("_")[1].rstrip("v")) for key in table[0] if key.startswith("f_")]
    keys = [key for key in table[0] if key.startswith("f_")]
    if "measured" not in table[0]:
        raise SystemExit(f"{path} does not say which bands were measured")
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=110)
    colours = plt.cm.viridis([index / max(1, len(table) - 1) for index in range(len(table))])

    # draw measured bands solid and the period law's bands dashed
    labelled = set()
    for colour, row in zip(colours, table):
        measured = row["measured"] == "1"
        label = "measured" if measured else "period law"
        axes.plot(volts, [float(row[key]) for key in keys], color=colour,
                  linewidth=1.2 if measured else 0.8, linestyle="-" if measured else "--",
                  marker="o" if measured else None, markersize=3,
                  label=None if label in labelled else label)
        labelled.add(label)
    count = sum(row["measured"] == "1" for row in table)
    axes.axhspan(2.5, 4.6875, color="0.9", zorder=0, label="output range")
    axes.set_xlim(WINDOW)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning, {len(table)} bands, {count} measured, tt_25c, schematic (ring bench)",
                   fontsize=10)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_curves.png")


def lock_transient():
    path = newest("loop-transistors/loop_cycles.csv")
    trace = newest("loop-transistors/loop_vctrl.csv")
    print(f"plots: lock transient from {path.relative_to(ROOT)}", flush=True)
    cycles = rows(path)
    samples = rows(trace)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=110, sharex=True)
    # Show VCTRL from the first judged error on, past the start-up ramp of the preset.
    start = float(cycles[0]["time_ns"]) - 2
    shown = [row for row in samples if float(row["time_ns"]) >= start]
    top.plot([float(row["time_ns"]) for row in shown], [1e3 * float(row["vctrl_v"]) for row in shown], linewidth=1)
    top.set_ylabel("VCTRL (mV)")
    top.set_title("Whole transistor loop, N = 15, tt_25c, schematic (loop bench, 2 ps step limit)", fontsize=10)
    bottom.plot([float(row["time_ns"]) for row in cycles], [float(row["error_ps"]) for row in cycles], marker="o", markersize=3)
    bottom.axhspan(-10, 10, color="0.9", zorder=0)
    bottom.set_ylabel("DIV - REFD (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_transient.png")


if __name__ == "__main__":
    chosen = sys.argv[2:] or ["tuning", "lock"]
    for name in chosen:
        {"tuning": tuning_curves, "lock": lock_transient}[name]()
