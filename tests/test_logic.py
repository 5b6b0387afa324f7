"""Logic bench log tests"""

import pytest

import logic
from logic import LogicError

CASES = ["cold_n15", "registers"]
LISTED = {"trim_low_n15": "an edge past SEL"}


def bench_log(results=((12, 0), (27, 0)), failures=None, cases_run=None, misses=(), listed_total=None):
    """A bench log with one line for each case of CASES, then the listed misses, and its totals."""
    lines = ["case cold_n15: start", "state cold_n15 BAND 114", "coldstart cold_n15 675 cycles"]
    for name, (passed, failed) in zip(CASES, results):
        lines.append(f"case {name}: {passed} passed, {failed} failed")
    for name, (passed, failed) in misses:
        lines.append(f"case {name}: {passed} passed, {failed} failed (listed miss)")
    total = sum(failed for _, failed in results) if failures is None else failures
    lines.append(f"cases_run = {len(results) + len(misses) if cases_run is None else cases_run}")
    lines.append(f"listed_misses = {len(misses) if listed_total is None else listed_total}")
    lines.append(f"failures = {total}")
    lines.append("tb/tb_logic.sv:315: $finish called at 33542401000 (1fs)")
    return "\n".join(lines) + "\n"


def reset_log(counts=(0, 0, 0, 0), total=None):
    names = ["in reset before a clock", "in reset after 3 clocks", "5 clocks after reset",
             "45 clocks after reset"]
    lines = [f"{name}: {count} unknown output bits" for name, count in zip(names, counts)]
    lines.append(f"unknown_outputs = {sum(counts) if total is None else total}")
    return "\n".join(lines) + "\n"


# Self-checking bench

def test_bench_known_answer():
    failures, results = logic.bench_figures(bench_log(((12, 0), (20, 3))), CASES, {})
    assert failures == 3
    assert results == {"cold_n15": (12, 0, False), "registers": (20, 3, False)}


def test_bench_failures_in_either_case_count():
    assert logic.bench_figures(bench_log(((10, 2), (27, 0))), CASES, {})[0] == 2
    assert logic.bench_figures(bench_log(((12, 0), (25, 2))), CASES, {})[0] == 2


# Listed misses

def test_listed_miss_counts_apart():
    text = bench_log(((12, 0), (20, 1)), misses=[("trim_low_n15", (1, 4))])
    failures, results = logic.bench_figures(text, CASES, LISTED)
    assert failures == 1
    assert results["trim_low_n15"] == (1, 4, True)


def test_miss_that_is_not_listed_fails():
    text = bench_log(misses=[("trim_high_n15", (1, 1))])
    with pytest.raises(LogicError, match="not listed"):
        logic.bench_figures(text, CASES, LISTED)


def test_listed_case_that_the_bench_does_not_mark_fails():
    text = bench_log().replace("cases_run = 2", "case trim_low_n15: 2 passed, 0 failed\ncases_run = 3")
    with pytest.raises(LogicError, match="did not mark"):
        logic.bench_figures(text, CASES, LISTED)


def test_listed_total_that_disagrees_fails():
    with pytest.raises(LogicError, match="disagree"):
        logic.bench_figures(bench_log(misses=[("trim_low_n15", (1, 1))], listed_total=0), CASES, LISTED)


def test_listed_miss_failures_never_reach_the_row():
    text = bench_log(misses=[("trim_low_n15", (1, 1))], failures=1)
    with pytest.raises(LogicError, match="disagree"):
        logic.bench_figures(text, CASES, LISTED)


# Cold-start summary

def coldstart_log(starts):
    return "".join(f"coldstart {name} {cycles} cycles (2.2 us) against a budget of 862\n" for name, cycles in starts)


def test_coldstart_known_answer():
    summary = logic.coldstart_summary(coldstart_log([("tt_n8_s30", 600), ("fast_n15_s31", 700)]))
    assert summary == {"worst_cycles": 700, "worst_case": "fast_n15_s31", "mean_cycles": 650.0, "count": 2}


def test_coldstart_worst_in_either_order():
    assert logic.coldstart_summary(coldstart_log([("a", 940), ("b", 610)]))["worst_case"] == "a"
    assert logic.coldstart_summary(coldstart_log([("b", 610), ("a", 940)]))["worst_case"] == "a"


@pytest.mark.parametrize("text", ["", "coldstart tt_n8 many cycles\n", "state tt_n8 BAND 95\n"])
def test_coldstart_garbled_fails(text):
    with pytest.raises(LogicError):
        logic.coldstart_summary(text)


def test_bench_missing_case_fails():
    with pytest.raises(LogicError, match="did not run: registers"):
        logic.bench_figures(bench_log(((12, 0),)), CASES, {})


def test_bench_total_that_disagrees_fails():
    with pytest.raises(LogicError, match="disagree"):
        logic.bench_figures(bench_log(((12, 0), (20, 3)), failures=0), CASES, {})
    with pytest.raises(LogicError, match="disagree"):
        logic.bench_figures(bench_log(cases_run=5), CASES, {})


def test_bench_case_without_checks_fails():
    with pytest.raises(LogicError, match="no checks"):
        logic.bench_figures(bench_log(((0, 0), (27, 0))), CASES, {})


def test_bench_cut_off_log_fails():
    text = bench_log()
    with pytest.raises(LogicError, match="failures"):
        logic.bench_figures(text[: text.index("failures")], CASES, {})


@pytest.mark.parametrize("text", ["", "Segmentation fault\n", "failures = many\ncases_run = 2\n"])
def test_bench_garbled_log_fails(text):
    with pytest.raises(LogicError):
        logic.bench_figures(text, CASES, {})


# Unused state codes

def states_log(passed=8, failed=0, total=None):
    lines = ["case unused_states: start", f"case unused_states: {passed} passed, {failed} failed",
             "cases_run = 1", "listed_misses = 0", f"failures = {failed if total is None else total}"]
    return "\n".join(lines) + "\n"


def test_states_known_answer():
    assert logic.states_failures(states_log()) == 0
    assert logic.states_failures(states_log(6, 2)) == 2


def test_states_total_that_disagrees_fails():
    with pytest.raises(LogicError, match="disagree"):
        logic.states_failures(states_log(6, 2, total=0))


@pytest.mark.parametrize("text", ["", "case unused_states: start\n", "tb/tb_states.sv:51: syntax error\n"])
def test_states_garbled_log_fails(text):
    with pytest.raises(LogicError):
        logic.states_failures(text)


# Reset test

def test_reset_known_answer():
    assert logic.reset_figures(reset_log((0, 0, 0, 0))) == 0
    assert logic.reset_figures(reset_log((3, 0, 1, 0))) == 4


def test_reset_missing_check_fails():
    text = reset_log((0, 0, 0, 0))
    with pytest.raises(LogicError, match="3 of its 4"):
        logic.reset_figures(text.replace("45 clocks after reset: 0 unknown output bits\n", ""))


def test_reset_total_that_disagrees_fails():
    with pytest.raises(LogicError, match="disagrees"):
        logic.reset_figures(reset_log((2, 0, 0, 0), total=0))


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "VCD info: dumpfile\n"])
def test_reset_garbled_log_fails(text):
    with pytest.raises(LogicError):
        logic.reset_figures(text)


# Lint and synthesis logs

def test_lint_accepts_only_the_written_warning():
    accepted = "%Warning-UNUSEDSIGNAL: rtl/mdll_ctrl.sv:7:22: Signal is not used: 'DIV'\n"
    other = "%Warning-UNUSEDSIGNAL: rtl/mdll_ctrl.sv:9:22: Signal is not used: 'SLIP'\n"
    width = "%Warning-WIDTHTRUNC: rtl/mdll_ctrl.sv:90:3: Operator ASSIGN expects 4 bits\n"
    assert logic.lint_findings(accepted) == []
    assert len(logic.lint_findings(accepted + other + width)) == 2


def test_lint_error_fails():
    assert logic.lint_findings("%Error: rtl/mdll_ctrl.sv:3:1: syntax error\n")


SYNTH_END = "\n3. Printing statistics.\n     2629 cells\nEnd of script.\n"


def test_synth_accepts_only_the_written_warning():
    abc = "ABC: Warning: The network is combinational (run \"fraig\").\n"
    assert logic.synth_findings(abc + SYNTH_END) == []
    assert logic.synth_findings("Warning: Replacing memory \\x with registers.\n" + SYNTH_END)


def test_synth_latch_fails():
    text = "No latch inferred for signal `\\mdll_ctrl.$1'.\nLatch inferred for signal `\\x'.\n"
    assert logic.synth_findings(text + SYNTH_END) == ["Latch inferred for signal `\\x'."]


def test_synth_cut_off_log_fails():
    with pytest.raises(LogicError):
        logic.synth_findings("2.1. Executing PROC pass.\n")
