"""Logic bench"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/mdll_ctrl.sv"]
BENCH = ["tb/tb_logic.sv", "tb/mdll_plant.sv"]
RESET = ["tb/tb_reset.sv"]
STATES = ["tb/tb_states.sv"]
STATE_CASES = ["unused_states"]

CASES = (["cold_n15", "cold_n8"] + [f"tt_n{n}" for n in range(9, 15)]
         + [f"{plant}_n{n}" for n in range(8, 16) for plant in ["slow", "fast"]]
         + ["slow_kf", "fast_kf", "ff_pump", "path_low_n15", "path_high_n15", "trim_low_n8", "trim_high_n8",
            "trim_low_n15", "trim_high_n15", "dj_sweep", "dj_noise", "between_bands", "out_of_range",
            "out_of_range_acq", "slip_in_trim", "fallback_resume", "acq_error_fast_n15", "acq_50ps_fast_n15",
            "detector_sense"]
         + [f"phase1_{plant}_n{n}" for plant in ["tt", "slow", "fast"] for n in [15, 8]]
         + ["phase_jump", "inj_force_off", "force_off_early", "ndiv_write",
            "ndiv_in_force", "manual", "manual_kept", "registers"])

# Cases that fail and stay in the bench, printed apart from its failures
LISTED_MISSES = {
    "trim_low_n15": "a path offset of 33 ps at mid TRIM puts the edge after the first skip past SEL's T/4",
    "trim_high_n15": "a path offset of -36 ps at mid TRIM puts the edge after the first skip past SEL's T/4",
    "acq_50ps_fast_n15": "the pump's net charge in ACQ gives +50 ps of static error at the fast plant, beyond "
                         "W (13.3 ps), so SLIP never clears and ACQ times out to CAL_FAIL; the pump must bound it",
}

# Warnings that are read and accepted, by tool, code and a piece of the message
ACCEPTED = [
    ("verilator", "UNUSEDSIGNAL", "'DIV'",
     "every count is the prescaler's and selgen retimes every handover to its SEL boundary, "
     "so DIV is not sampled; the port stays in the architecture's list"),
    ("verilator", "DECLFILENAME", "PACKAGE name: 'mdll_ctrl_states'",
     "the state package sits in mdll_ctrl's own file, so the flow and the co-simulation build read "
     "one source, and a testbench can force an unused state code"),
    ("yosys", "ABC", "The network is combinational",
     "ABC's note on the purely combinational part that it maps, not a fault of the netlist"),
]


class LogicError(RuntimeError):
    """A tool is missing or crashed, or its log can't be read."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def accepted(tool, code, message):
    return any(tool == entry[0] and code == entry[1] and entry[2] in message for entry in ACCEPTED)


def lint_findings(log):
    """Warnings and errors of a Verilator lint log that are not accepted."""
    findings = []
    for line in log.splitlines():
        found = re.match(r"%(Warning|Error)(?:-([A-Z0-9_]+))?: (.*)", line)
        if not found:
            continue
        kind, code, message = found.groups()
        if kind == "Error" or not accepted("verilator", code or "", message):
            findings.append(line.strip())
    return findings


def synth_findings(log):
    """Warnings, errors and inferred latches of a Yosys log that are not accepted.

    A latch cell that survives synthesis fails the script itself (select -assert-none).
    """
    if "Printing statistics" not in log or "End of script" not in log:
        raise LogicError("the synthesis log has no statistics or no end of script")
    findings = []
    for line in log.splitlines():
        text = line.strip()
        if re.match(r"(ABC: )?(Warning|ERROR|Error)\b", text):
            tool = "ABC" if text.startswith("ABC:") else ""
            if not accepted("yosys", tool, text):
                findings.append(text)
        elif text.startswith("Latch inferred"):
            findings.append(text)
    return findings


def figure(log, name):
    """The last integer printed as 'name = n'."""
    values = re.findall(rf"^{name} = (\d+)\s*$", log, re.MULTILINE)
    if not values:
        raise LogicError(f"no '{name} = n' line in the log")
    return int(values[-1])


def reset_figures(log):
    """Unknown output bits of the reset test, which must report all four of its checks."""
    checks = re.findall(r"^.*: (\d+) unknown output bits$", log, re.MULTILINE)
    if len(checks) != 4:
        raise LogicError(f"the reset test reported {len(checks)} of its 4 checks")
    unknown = figure(log, "unknown_outputs")
    if unknown != sum(int(count) for count in checks):
        raise LogicError("the reset test's total disagrees with its checks")
    return unknown


def bench_figures(log, cases=CASES, listed=LISTED_MISSES):
    """Failures of the self-checking bench, with every case run once and the sums agreeing.

    A case that the bench marks as a listed miss must be in the listed misses, and its failures
    count apart. The results map each case to (passed, failed, listed).
    """
    results = {}
    pattern = r"^case (\w+): (\d+) passed, (\d+) failed( \(listed miss\))?$"
    for name, passed, failed, miss in re.findall(pattern, log, re.MULTILINE):
        if name in results:
            raise LogicError(f"case {name} reported twice")
        if miss and name not in listed:
            raise LogicError(f"case {name} is marked as a listed miss but is not listed")
        if not miss and name in listed:
            raise LogicError(f"case {name} is listed as a miss but the bench did not mark it")
        results[name] = (int(passed), int(failed), bool(miss))
    missing = [name for name in cases if name not in results]
    if missing:
        raise LogicError(f"cases that did not run: {', '.join(missing)}")
    if any(passed + failed == 0 for passed, failed, _ in results.values()):
        raise LogicError("a case made no checks")
    failures = figure(log, "failures")
    rows = sum(failed for _, failed, miss in results.values() if not miss)
    misses = sum(miss for _, _, miss in results.values())
    if (figure(log, "cases_run") != len(results) or failures != rows
            or figure(log, "listed_misses") != misses):
        raise LogicError("the bench's totals disagree with its cases")
    return failures, results


def states_failures(log):
    """Failures of the unused-state test, which runs on the RTL alone since it forces the state."""
    return bench_figures(log, STATE_CASES, {})[0]


def coldstart_summary(log):
    """Worst and mean cold start in REF cycles over the cases that printed one."""
    starts = [(int(cycles), name) for name, cycles in
              re.findall(r"^coldstart (\w+) (\d+) cycles", log, re.MULTILINE)]
    if not starts:
        raise LogicError("no cold start in the log")
    worst = max(starts)
    return {"worst_cycles": worst[0], "worst_case": worst[1],
            "mean_cycles": sum(cycles for cycles, _ in starts) / len(starts), "count": len(starts)}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, folder, log_name, env=None):
    """Run one tool in the work folder, keep its log, and return the log's text."""
    progress(f"logic: {' '.join(command)[:120]}")
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}; see {folder / log_name}")
    return text


def sweep_cases():
    return [f"{gain}_n{n}_s{seed}" for n in range(8, 16) for seed in range(30, 36)
            for gain in ["tt", "slow", "fast"]]


def measure(corner_name=None, sweep=False):
    """Lint, synthesis, the reset test and the self-checking bench; no corner bears on them.

    With sweep, only the self-checking bench runs, over cold starts at every N.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ["verilator", "yosys", "iverilog", "vvp"]:
        tool(name)

    if not sweep:
        # Lint
        log = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", *RTL], folder, "lint.log")
        findings = lint_findings(log)
        if findings:
            raise LogicError("lint: " + "; ".join(findings))
        progress("logic: lint clean but for the accepted warnings")

        # Synthesise and refuse latches
        script = (f"read_slang {' '.join(RTL)}; synth -top mdll_ctrl; "
                  "select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR_*; stat")
        env = dict(os.environ, TMPDIR="/tmp")
        log = run(["yosys", "-p", script], folder, "synth.log", env)
        findings = synth_findings(log)
        if findings:
            raise LogicError("synthesis: " + "; ".join(findings))
        cells = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
        progress(f"logic: synthesised with no latch, {cells[-1] if cells else '?'} cells")

        # Reset test
        run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), *RESET, *RTL], folder, "reset_build.log")
        log = run(["vvp", "-n", str(folder / "reset.vvp")], folder, "reset.log")
        unknown = reset_figures(log)
        progress(f"logic: reset test, {unknown} unknown output bits")

        # Unused state codes
        run(["iverilog", "-g2012", "-o", str(folder / "states.vvp"), *RTL, *STATES], folder, "states_build.log")
        log = run(["vvp", "-n", str(folder / "states.vvp")], folder, "states.log")
        state_failures = states_failures(log)
        progress(f"logic: unused state codes, {state_failures} failed checks")

    # Self-checking bench
    run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), *BENCH, *RTL], folder, "bench_build.log")
    command = ["vvp", "-n", str(folder / "bench.vvp")] + (["+sweep"] if sweep else [])
    log = run(command, folder, "sweep.log" if sweep else "bench.log")
    for line in log.splitlines():
        if line.startswith(("FAIL", "MISS", "case", "state", "coldstart", "figures", "dj", "worst")):
            progress(f"logic: {line}")
    failures, results = bench_figures(log, sweep_cases() if sweep else CASES, {} if sweep else LISTED_MISSES)
    for name, (_, failed, miss) in results.items():
        if miss:
            verdict = f"still fails, {failed} checks" if failed else "now passes"
            progress(f"logic: listed miss {name}: {verdict} ({LISTED_MISSES[name]})")
    if sweep:
        starts = coldstart_summary(log)
        progress(f"logic: worst cold start {starts['worst_cycles']} REF cycles "
                 f"({starts['worst_cycles'] * 3.2e-3:.2f} us) in {starts['worst_case']}, "
                 f"mean {starts['mean_cycles']:.0f} over {starts['count']} cold starts")
        return {"sweep_failures": float(failures), "sweep_worst_coldstart_cycles": float(starts["worst_cycles"])}
    return {"failures": float(failures + state_failures), "unknown_outputs": float(unknown),
            "listed_misses": float(sum(miss for _, _, miss in results.values()))}


if __name__ == "__main__":
    start = time.process_time()
    try:
        figures = measure(sweep=sys.argv[1:] == ["sweep"])
    except LogicError as error:
        progress(f"logic: {error}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    children = os.times()
    progress(f"logic: {children.children_user + children.children_system + time.process_time() - start:.1f} s CPU")
