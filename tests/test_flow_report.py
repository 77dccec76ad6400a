#------------------------------------------------------------------------------
# test_flow_report.py : route and slack parsers of the flow bench
#------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ReportError = flow_run.ReportError
parse_route_violations = flow_run.parse_route_violations
parse_worst_slack = flow_run.parse_worst_slack


# ------------------------------------------------------------------------------
# Fragments
# ------------------------------------------------------------------------------
def route_log(*counts):
    passes = []
    for number, count in enumerate(counts):
        passes.append(
            f"[INFO DRT-0195] Start {number}th optimization iteration.\n"
            f"    Completing 100% with {count} violations.\n"
            f"    elapsed time = 00:00:00, memory = 585.61 (MB).\n"
            f"[INFO DRT-0199]   Number of violations = {count}.\n"
            f"Viol/Layer        met1\n")
    return "".join(passes) + "[INFO DRT-0180] Post processing.\n"


def drc_report(count):
    entry = ("violation type: Short\n"
             "\tsrcs: net:_23_ net:_31_\n"
             "\tbbox = (25.9200, 15.0600) - (26.0600, 15.2450) on Layer met1\n")
    return entry * count


def path(group, path_type, slack):
    return f"""\
Startpoint: sync[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: en_bias (output port clocked by clk)
Path Group: {group}
Path Type: {path_type}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.5695    0.5695   clock network delay (propagated)
   0.6896    1.2591 ^ sync[1]$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
             3.5196   data arrival time
-------------------------------------------------------------
           799.8000   data required time
            -3.5196   data arrival time
-------------------------------------------------------------
{slack:>19}   slack ({"VIOLATED" if slack.startswith("-") else "MET"})


"""


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_clean_route_reads_last_pass():
    assert parse_route_violations(route_log(10, 9, 0), drc_report(0)) == 0


def test_dirty_route_reads_last_pass():
    assert parse_route_violations(route_log(0, 12, 7), drc_report(7)) == 7


def test_route_log_and_report_disagree():
    with pytest.raises(ReportError):
        parse_route_violations(route_log(10, 0), drc_report(3))


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0180] Post processing.\n",
    "[INFO DRT-0199]   Number of violations = nine.\n",
    "[INFO DRT-0199]   Number of violations = -1.\n",
])
def test_route_log_missing_or_garbled(log):
    with pytest.raises(ReportError):
        parse_route_violations(log, drc_report(0))


# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
def test_known_setup_slack():
    report = path("asynchronous", "max", "796.9204") + path("clk", "max", "796.2805")
    assert parse_worst_slack(report, "max") == pytest.approx(796.2805, abs=1e-4)


@pytest.mark.parametrize("first, second", [("0.6399", "1.0270"), ("1.0270", "0.6399")])
def test_worst_hold_in_either_order(first, second):
    report = path("clk", "min", first) + path("asynchronous", "min", second)
    assert parse_worst_slack(report, "min") == pytest.approx(0.6399, abs=1e-4)


@pytest.mark.parametrize("first, second", [("-0.1234", "0.0500"), ("0.0500", "-0.1234")])
def test_violated_slack_keeps_its_sign(first, second):
    report = path("clk", "min", first) + path("asynchronous", "min", second)
    assert parse_worst_slack(report, "min") == pytest.approx(-0.1234, abs=1e-4)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(ReportError):
        parse_worst_slack(path("clk", "min", "0.6399"), "max")


def test_truncated_report_fails():
    report = path("asynchronous", "max", "796.9204") + path("clk", "max", "796.2805")
    with pytest.raises(ReportError):
        parse_worst_slack(report[:report.rindex("slack (MET)") - 20], "max")


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    path("clk", "max", "79x.2805"),
    path("clk", "max", "INF"),
    path("clk", "max", "nan"),
])
def test_missing_or_garbled_slack(report):
    with pytest.raises(ReportError):
        parse_worst_slack(report, "max")
