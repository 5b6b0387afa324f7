"""Flow report tests"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Load the flow script under its own name, as benches/run.py shares its file name
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError

CORNERS = (CASES / "flow_corners.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


def sections(report):
    """The units, then each corner's section with its path groups, as lists of lines."""
    head, *rest = re.split(r"(?m)^(?=corner )", report)
    corners = []
    for part in rest:
        title, *groups = re.split(r"(?m)^(?=m(?:ax|in)_delay/)", part)
        corners.append((title, groups))
    return head, corners


def join(head, corners):
    return head + "".join(title + "".join(groups) for title, groups in corners)


# Slack at each corner

def test_slack_known_answer():
    figures = flow.corner_slacks(CORNERS)
    assert figures == pytest.approx({"setup_slack_slow_ns": 0.15002, "hold_slack_slow_ns": 0.00749,
                                     "setup_slack_fast_ns": -0.0125, "hold_slack_fast_ns": -0.0032})


def test_slack_worst_group_in_either_order():
    head, corners = sections(CORNERS)
    reversed_groups = [(title, groups[::-1]) for title, groups in corners]
    assert flow.corner_slacks(join(head, reversed_groups)) == flow.corner_slacks(CORNERS)
    assert flow.corner_slacks(join(head, corners[::-1])) == flow.corner_slacks(CORNERS)


def test_slack_corners_kept_apart():
    head, corners = sections(CORNERS)
    swapped = [(corners[1][0], corners[0][1]), (corners[0][0], corners[1][1])]
    figures = flow.corner_slacks(join(head, swapped))
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.0125)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.00749)


def test_slack_in_nanoseconds():
    figures = flow.corner_slacks(CORNERS.replace(" time 1ps", " time 1ns"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(150.02)


def test_slack_missing_corner_fails():
    head, corners = sections(CORNERS)
    with pytest.raises(FlowError, match="fast corner"):
        flow.corner_slacks(join(head, corners[:1]))


def test_slack_missing_check_fails():
    head, corners = sections(CORNERS)
    setup_only = [(title, [group for group in groups if group.startswith("max")]) for title, groups in corners]
    with pytest.raises(FlowError, match="no hold slack"):
        flow.corner_slacks(join(head, setup_only))


def test_slack_without_units_fails():
    with pytest.raises(FlowError, match="time unit"):
        flow.corner_slacks(CORNERS.replace(" time 1ps", ""))


def test_slack_garbled_fails():
    with pytest.raises(FlowError, match="disagree"):
        flow.corner_slacks(CORNERS.replace("-12.50 (VIOLATED)", "12.50 (VIOLATED)"))
    with pytest.raises(FlowError, match="rounds to zero"):
        flow.corner_slacks(CORNERS.replace("-12.50 (VIOLATED)", "-0.00 (VIOLATED)"))
    with pytest.raises(FlowError, match="no slack"):
        flow.corner_slacks(CORNERS.replace("150.02 (MET)", "150.02"))
    with pytest.raises(FlowError):
        flow.corner_slacks("")


def test_slack_corner_twice_fails():
    head, corners = sections(CORNERS)
    with pytest.raises(FlowError, match="twice"):
        flow.corner_slacks(join(head, corners + corners[:1]))


# Route violations

def test_route_known_answer():
    assert flow.route_violations(DRC, ROUTE_LOG) == 2


def test_route_clean():
    clean = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations("", clean) == 0


def test_route_takes_the_last_iteration():
    earlier = ROUTE_LOG.replace("Number of violations = 68.", "Number of violations = 2.")
    assert flow.route_violations(DRC, earlier) == 2
    with pytest.raises(FlowError, match="lists 2 violations, the router counted 68"):
        flow.route_violations(DRC, ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 68."))


def test_route_counts_that_disagree_fail():
    with pytest.raises(FlowError, match="lists 0 violations"):
        flow.route_violations("", ROUTE_LOG)
    with pytest.raises(FlowError, match="lists 2 violations"):
        flow.route_violations(DRC, ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0."))


def test_route_log_unfinished_fails():
    with pytest.raises(FlowError, match="no end"):
        flow.route_violations(DRC, ROUTE_LOG.split("[INFO DRT-0198]")[0])
    with pytest.raises(FlowError, match="no count"):
        flow.route_violations(DRC, "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no DRC report"):
        flow.read(tmp_path / "5_route_drc.rpt", "DRC report")


# Netlist probe

NETLIST = """module mdll_ctrl (clk,
    rst_n);
  input clk;
  input rst_n;
  DFFASRHQNx1_ASAP7_75t_R \\state[2]$_DFFE_PN0P_  (.CLK(clk), .QN(_02_));
  DFFASRHQNx1_ASAP7_75t_R \\state[0]$_DFFE_PN0P_  (.CLK(clk), .QN(_00_));
  DFFASRHQNx1_ASAP7_75t_R \\meter_state[0]$_DFF_PN1_  (.CLK(clk), .QN(_09_));
  DFFASRHQNx1_ASAP7_75t_R \\state[3]$_DFFE_PN0P_  (.CLK(clk), .QN(_03_));
  DFFASRHQNx1_ASAP7_75t_R \\state[1]$_DFFE_PN0P_  (.CLK(clk), .QN(_01_));
endmodule
"""


def test_probe_orders_the_state_bits():
    observed = flow.observed_netlist(NETLIST)
    probe = ("wire [3:0] state = ~{\\state[3]$_DFFE_PN0P_ .QN, \\state[2]$_DFFE_PN0P_ .QN, "
             "\\state[1]$_DFFE_PN0P_ .QN, \\state[0]$_DFFE_PN0P_ .QN};")
    assert probe in observed
    assert observed.index(probe) > observed.index("rst_n);")
    assert observed.replace(f"\n  {probe}\n", "") == NETLIST


def test_probe_missing_state_bit_fails():
    with pytest.raises(FlowError, match=r"\[0, 2, 3\]"):
        flow.observed_netlist(NETLIST.replace("\\state[1]$", "\\other[1]$"))
    with pytest.raises(FlowError, match="no module"):
        flow.observed_netlist(NETLIST.replace("module mdll_ctrl", "module other"))


# Cores for the flow

@pytest.mark.parametrize("load, expected", [(0.2, 8), (5.4, 3), (7.6, 2), (12.0, 2)])
def test_idle_cores_follow_the_load(monkeypatch, load, expected):
    monkeypatch.setattr(flow.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(flow.os, "getloadavg", lambda: (load, 0.0, 0.0))
    assert flow.idle_cores() == expected
