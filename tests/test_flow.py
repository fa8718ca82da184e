from pathlib import Path

import pytest

from easematch import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# ROUTING REPORT
def test_clean_route_has_no_violation():
    assert flow.route_violations("", read("route_clean.log")) == 0


def test_two_violations_are_counted():
    assert flow.route_violations(read("route_drc_two.rpt"), read("route_two.log")) == 2


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError, match="log"):
        flow.route_violations(read("route_drc_two.rpt"), read("route_clean.log"))
    with pytest.raises(flow.FlowError, match="log"):
        flow.route_violations("", read("route_two.log"))


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("report", [
    "Short between two nets\n",
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tsrcs: net:a\n\tbbox = ( 1.0, 2.0 ) - ( 1.1 ) on Layer met1\n",
    "\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1\n",
])
def test_garbled_route_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, read("route_two.log").replace("= 2.", "= 1."))


# TIMING REPORT
def test_slacks_are_read():
    assert flow.slacks("clock_gate = _10_ sky130_fd_sc_hd__and2_4\nsetup_slack = 0.4311\nhold_slack = -0.0520\n") \
        == (0.4311, -0.052)


@pytest.mark.parametrize("output", [
    "setup_slack = 0.43\n",
    "hold_slack = 0.43\n",
    "setup_slack = 0.43\nhold_slack = INF\n",
    "setup_slack = 0.43\nhold_slack = 0.2\nhold_slack = 0.3\n",
    "",
])
def test_missing_or_garbled_slack_fails(output):
    with pytest.raises(flow.FlowError):
        flow.slacks(output)


@pytest.mark.parametrize("timings", [
    [(0.9, 0.5), (0.2, 0.7)],
    [(0.2, 0.7), (0.9, 0.5)],
])
def test_corner_takes_the_worst_of_each_file(timings):
    figures = flow.corner_figures(timings)
    assert figures == {"setup": 0.2, "hold": 0.5, "worst": 0.2}


def test_corner_worst_can_be_hold():
    assert flow.corner_figures([(3.0, 0.17), (2.5, 0.19)])["worst"] == 0.17
    assert flow.corner_figures([(2.5, 0.19), (3.0, -0.4)])["worst"] == -0.4
