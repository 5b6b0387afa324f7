"""Block and loop benches"""

import contextlib
import csv
import importlib
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402

# Block benches and their wall minutes, the most of the three corners in the runs of dfb9d4a
# (cp with its two net-charge runs at lock from 8c4c389, selgen's timing runs from bc8e2dc)
# The pool starts them longest first, so the short ones fill in at the end. The ring and divider
# benches run two decks at a time of their own.
# The detector gives the cold start EARLY's split and SLIP's window (ipd from bba0585).
MODEL_MINUTES = {"ring": 6, "ipd": 6, "cp": 5, "selgen": 3, "divider": 2, "refpath": 1, "pfd": 1}

# The supply and noise figures need the model's calibration, with the ring's held droop on top
# (about 17 minutes, ff4b40f), and no detector
BLOCK_MINUTES = {"ring": 17, "cp": 5, "selgen": 3, "divider": 2, "refpath": 1, "pfd": 1}

# The detector, start-up, prescaler and select control runs give no figure that the model reads,
# so they run in a bench of their own. Minutes as above (prescale from 7f83341, ipd from bba0585,
# startup at both window ends from 55bd5c9, selgen with its SKIP launch runs from c703abb).
CHECK_MINUTES = {"selgen": 13, "startup": 6, "ipd": 6, "prescale": 2}

# The ring bench's own entry tunes every band for the range rows, while the model needs only
# the bands about its two lock points. The select control runs go with the checks.
BLOCK_ENTRY = {"ring": "model_figures"}
CHECK_ENTRY = {"selgen": "full"}

WORKERS = 3
ROW_FIGURES = {"fmin_ghz", "fmax_ghz", "overlap_pct", "bw_mhz", "dj_seed_ps", "spur_dbc", "rj_ps",
               "supply_pp_ps", "coldstart_us"}


def named(block, name):
    """Row figures keep their names; every other figure carries its block's name."""
    if name in ROW_FIGURES or name.startswith(f"{block}_"):
        return name
    return f"{block}_{name}"


def show(figures, printed):
    for name, value in figures.items():
        if name in printed:
            raise spice.SimulationError(f"figure {name} printed twice")
        printed.add(name)
        print(f"{name} = {float(value):.6g}", flush=True)


def block(name, corner, entry="measure", **options):
    started = time.time()
    print(f"# {name} bench at {corner}", file=sys.stderr, flush=True)
    figures = getattr(importlib.import_module(name), entry)(corner, **options)
    print(f"# {name} done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return {named(name, key): value for key, value in figures.items()}


def longest_first(minutes):
    """Bench names by their minutes, longest first."""
    return sorted(minutes, key=lambda name: -minutes[name])


def gather(jobs, collected):
    """Add each job's figures to collected, in the order given."""
    for job in jobs:
        found = job.result()
        if set(found) & set(collected):
            raise spice.SimulationError(f"figures {sorted(set(found) & set(collected))} come from two benches")
        collected.update(found)


def cpu_report(corner, runs, path):
    """Write every deck's CPU seconds to a CSV file and print each bench's sum."""
    base = spice.rundir(corner)
    rows = spice.cpu_table(runs, base)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["folder", "deck", "cpu_s", "wall_s", "runs"])
        for folder, deck, cpu, wall, count in rows:
            writer.writerow([folder, deck, f"{cpu:.1f}", f"{wall:.1f}", count])
    benches = {}
    for folder, _, cpu, _, count in rows:
        entry = benches.setdefault(Path(folder).parts[0].split("-")[0], [0.0, 0])
        entry[0] += cpu
        entry[1] += count
    for name, (cpu, count) in sorted(benches.items(), key=lambda item: -item[1][0]):
        print(f"# cpu {name}: {cpu:.0f} s in {count} ngspice runs", file=sys.stderr, flush=True)
    total = sum(cpu for cpu, _ in benches.values())
    print(f"# cpu all: {total:.0f} s ({total / 60:.1f} min), table in {path}", file=sys.stderr, flush=True)


def noise_runs(corner, table, ring_job):
    """The noise bench's transistor runs, started once the ring part has its band table."""
    wait([table, ring_job], return_when=FIRST_COMPLETED)
    if not table.done():
        ring_job.result()
        raise spice.SimulationError("the ring part ended without a band table")
    started = time.time()
    print(f"# noise runs at {corner}", file=sys.stderr, flush=True)
    runs = importlib.import_module("noise").transistor_runs(corner, table.result())
    print(f"# noise runs done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return runs


def model(corner, printed):
    # Run the blocks that the model reads, then the model
    began = time.time()
    collected = {}
    try:
        with contextlib.redirect_stdout(sys.stderr):
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                names = longest_first(MODEL_MINUTES)
                gather([pool.submit(block, name, corner, BLOCK_ENTRY.get(name, "measure"),
                                    **({"droop": False} if name == "ring" else {})) for name in names], collected)
            started = time.time()
            print(f"# model at {corner}", file=sys.stderr, flush=True)
            found = importlib.import_module("behavioural").measure(
                corner, collected, log=lambda text: print(text, file=sys.stderr, flush=True), ripple=False)
            print(f"# model done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
            started = time.time()
            print(f"# cold start at {corner}", file=sys.stderr, flush=True)
            cold = cold_start(corner, collected)
            print(f"# cold start done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
        show(collected, printed)
        show(found, printed)
        show(cold, printed)
    finally:
        print(f"# model bench ended after {time.time() - began:.0f} s", file=sys.stderr, flush=True)
        cpu_report(corner, spice.RUNS, spice.rundir(corner) / "cpu.csv")


def cold_start(corner, figures):
    """The co-simulated cold start on the model bench's figures."""
    behavioural = importlib.import_module("behavioural")
    coldstart = importlib.import_module("coldstart")
    log = lambda text: print(text, file=sys.stderr, flush=True)  # noqa: E731
    _, model, folder = behavioural.prepare(corner, figures, spice.workdir("coldstart", corner), log)
    try:
        return coldstart.measure(corner, coldstart.with_settings(model, figures), folder)
    except coldstart.ColdStartError as error:
        raise spice.SimulationError(f"cold start: {error}") from None


def blocks(corner, printed):
    # Run the block benches, then the model on their figures, then the noise budget at the
    # model's calibrated points
    began = time.time()
    collected = {}
    try:
        with contextlib.redirect_stdout(sys.stderr):
            with ThreadPoolExecutor(max_workers=WORKERS) as pool, ThreadPoolExecutor(max_workers=1) as side:
                table = Future()
                handed = lambda found: table.set_result({named("ring", key): value  # noqa: E731
                                                         for key, value in found.items()})
                names = longest_first(BLOCK_MINUTES)
                jobs = {name: pool.submit(block, name, corner, BLOCK_ENTRY.get(name, "measure"),
                                          **({"on_table": handed} if name == "ring" else {}))
                        for name in names}
                noise_job = side.submit(noise_runs, corner, table, jobs["ring"])
                gather(jobs.values(), collected)
                started = time.time()
                print(f"# model at {corner}", file=sys.stderr, flush=True)
                points = {}
                found = importlib.import_module("behavioural").measure(
                    corner, collected, log=lambda text: print(text, file=sys.stderr, flush=True), points=points)
                print(f"# model done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
                runs = noise_job.result()
            started = time.time()
            print(f"# noise budget at {corner}", file=sys.stderr, flush=True)
            noise = importlib.import_module("noise").measure(corner, runs, points)
            noise = {named("noise", key): value for key, value in noise.items()}
            print(f"# noise budget done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
        # The model bench prints the bandwidth row, so its figure is not printed twice
        found.pop("bw_mhz")
        show(collected, printed)
        show(found, printed)
        show(noise, printed)
    finally:
        print(f"# blocks ended after {time.time() - began:.0f} s", file=sys.stderr, flush=True)
        cpu_report(corner, spice.RUNS, spice.rundir(corner) / "cpu.csv")


def checks(corner, printed):
    # Run the detector, start-up, prescaler and select control benches
    began = time.time()
    collected = {}
    try:
        with contextlib.redirect_stdout(sys.stderr):
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                names = longest_first(CHECK_MINUTES)
                gather([pool.submit(block, name, corner, CHECK_ENTRY.get(name, "measure")) for name in names],
                       collected)
        show(collected, printed)
    finally:
        print(f"# checks ended after {time.time() - began:.0f} s", file=sys.stderr, flush=True)
        cpu_report(corner, spice.RUNS, spice.rundir(corner) / "cpu.csv")


def loop(corner, printed):
    started = time.time()
    print(f"# loop bench at {corner}", file=sys.stderr, flush=True)
    with contextlib.redirect_stdout(sys.stderr):
        figures = importlib.import_module("lock").measure(corner)
    show({key: value for key, value in figures.items() if not isinstance(value, (list, tuple, dict))}, printed)
    print(f"# loop done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)


def ring(corner, printed):
    started = time.time()
    print(f"# ring bench at {corner}", file=sys.stderr, flush=True)
    with contextlib.redirect_stdout(sys.stderr):
        figures = importlib.import_module("ring").measure(corner)
    show(figures, printed)
    print(f"# ring done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)


BENCHES = {"blocks": blocks, "checks": checks, "loop": loop, "model": model, "ring": ring}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print("usage: run.py blocks|checks|loop|model|ring [corner]", file=sys.stderr)
        return 2
    corner = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_CORNER", "tt_25c")
    os.environ["SIGNOFF_CORNER"] = corner

    printed = set()
    try:
        BENCHES[argv[1]](corner, printed)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
