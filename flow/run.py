"""Layout flow of mdll_ctrl"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "mdll_ctrl"
CORNERS = ("slow", "fast")
CELL_MODELS = ["asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
               "asap7sc7p5t_SEQ_RVT_TT_220101.v"]
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}
ROW = re.compile(r"\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)\s*$")


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or can't be read."""


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read(path, what):
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Violations left by the detailed router.

    The DRC report's entries must agree with the router's last count in its log.
    """
    end = log.find("Complete detail routing.")
    if end < 0:
        raise FlowError("the routing log has no end of detailed routing")
    counts = re.findall(r"Number of violations = (\d+)\.", log[:end])
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if entries != int(counts[-1]):
        raise FlowError(f"the DRC report lists {entries} violations, the router counted {counts[-1]}")
    return entries


def time_scale(report):
    """Nanoseconds per unit of the report's times."""
    found = re.search(r"^\s*time\s+(\S+)\s*$", report, re.MULTILINE)
    if not found or found.group(1) not in TIME_UNITS_NS:
        raise FlowError("the slack report gives no time unit that can be read")
    return TIME_UNITS_NS[found.group(1)]


def group_slacks(section):
    """Worst slack of every path group in one corner's section, by check (setup or hold)."""
    slacks = {"setup": [], "hold": []}
    check = None
    for line in section.splitlines():
        header = re.match(r"^(max_delay/setup|min_delay/hold) group ", line)
        if header:
            if check is not None:
                raise FlowError("a path group in the slack report has no slack")
            check = "setup" if header.group(1).startswith("max") else "hold"
            continue
        row = ROW.search(line)
        if row:
            if check is None:
                raise FlowError(f"a slack outside any path group: {line.strip()}")
            slack = float(row.group(1))
            if row.group(1).startswith("-") != (row.group(2) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree: {line.strip()}")
            if slack == 0 and row.group(2) == "VIOLATED":
                raise FlowError(f"a violated path rounds to zero slack: {line.strip()}")
            slacks[check].append(slack)
            check = None
    if check is not None:
        raise FlowError("a path group in the slack report has no slack")
    return slacks


def corner_slacks(report, corners=CORNERS):
    """Worst setup and hold slack (ns) at each corner, the least over the path groups."""
    scale = time_scale(report)
    parts = re.split(r"^corner (\w+)\s*$", report, flags=re.MULTILINE)
    sections = {}
    for name, section in zip(parts[1::2], parts[2::2]):
        if name in sections:
            raise FlowError(f"corner {name} reported twice")
        sections[name] = section
    figures = {}
    for corner in corners:
        if corner not in sections:
            raise FlowError(f"no slack at the {corner} corner")
        slacks = group_slacks(sections[corner])
        for check, values in slacks.items():
            if not values:
                raise FlowError(f"no {check} slack at the {corner} corner")
            figures[f"{check}_slack_{corner}_ns"] = min(values) * scale
    return figures


def observed_netlist(netlist):
    """The routed netlist with the sequencer state as a vector, which the logic bench reads.

    The state is the inverse of its flip-flops' QN outputs; nothing of the logic changes.
    """
    cells = {}
    for found in re.finditer(r"^\s*DFF\w+\s+(\\state\[(\d)\]\S*)\s*\(", netlist, re.MULTILINE):
        cells[int(found.group(2))] = found.group(1)
    if sorted(cells) != [0, 1, 2, 3]:
        raise FlowError(f"the netlist holds state flip-flops {sorted(cells)}, not 0 to 3")
    header = re.search(rf"^module {DESIGN}\s*\(.*?\);", netlist, re.MULTILINE | re.DOTALL)
    if not header:
        raise FlowError(f"no module {DESIGN} in the netlist")
    bits = ", ".join(f"{cells[index]} .QN" for index in (3, 2, 1, 0))
    probe = f"\n  wire [3:0] state = ~{{{bits}}};\n"
    return netlist[:header.end()] + probe + netlist[header.end():]


def idle_cores():
    """Cores left idle by the load of the last minute, at least two."""
    return max(2, (os.cpu_count() or 2) - round(os.getloadavg()[0]))


def run(command, folder, log_name, env=None):
    """Run one tool, keep its log, and return the log's text."""
    progress(" ".join(str(part) for part in command)[:160])
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}; see {folder / log_name}")
    return text


def simulate_netlist(netlist, folder):
    """The reset test and the whole self-checking bench on the routed netlist."""
    models = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "verilog" / "stdcell"
    cells = [str(models / name) for name in CELL_MODELS]
    observed = folder / f"{DESIGN}_observed.v"
    observed.write_text(observed_netlist(read(netlist, "routed netlist")))

    # Reset test
    run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), *logic.RESET, str(observed), *cells],
        folder, "netlist_reset_build.log")
    unknown = logic.reset_figures(run(["vvp", "-n", str(folder / "reset.vvp")], folder, "netlist_reset.log"))
    progress(f"netlist reset test, {unknown} unknown output bits")

    # Self-checking bench
    run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), *logic.BENCH, str(observed), *cells],
        folder, "netlist_bench_build.log")
    log = run(["vvp", "-n", str(folder / "bench.vvp")], folder, "netlist_bench.log")
    failures, results = logic.bench_figures(log)
    progress(f"netlist bench, {len(results)} cases, {failures} failures")
    return {"netlist_unknown_outputs": float(unknown), "netlist_failures": float(failures)}


def measure():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for name in ["make", "openroad", "yosys", "iverilog", "vvp"]:
        if not shutil.which(name):
            raise FlowError(f"{name} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)

    # Run the stock flow to the final report
    # It takes the cores that the other benches leave idle, so its rerun for the layout fault,
    # which runs alone after the rows, routes on most of the machine.
    cores = os.environ.get("FLOW_CORES") or str(idle_cores())
    env = dict(os.environ, TMPDIR="/tmp")
    started = time.time()
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={cores}"], folder, "flow.log", env)
    progress(f"flow done in {time.time() - started:.0f} s")

    # Read the router's and the final report's figures
    base = Path("asap7") / DESIGN / "base"
    reports, logs, results = (work / kind / base for kind in ("reports", "logs", "results"))
    figures = {"route_violations": float(route_violations(read(reports / "5_route_drc.rpt", "DRC report"),
                                                          read(logs / "5_2_route.log", "routing log")))}
    figures |= corner_slacks(read(reports / "6_finish_corners.rpt", "slack report"))

    # Simulate the routed netlist
    figures |= simulate_netlist(results / "6_final.v", folder)
    return figures


if __name__ == "__main__":
    start = time.process_time()
    try:
        figures = measure()
    except (FlowError, logic.LogicError) as error:
        progress(str(error))
        sys.exit(1)
    names = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
             "hold_slack_fast_ns", "netlist_unknown_outputs", "netlist_failures"]
    for name in names:
        print(f"{name} = {figures[name]:g}")
    children = os.times()
    progress(f"{children.children_user + children.children_system + time.process_time() - start:.1f} s CPU")
