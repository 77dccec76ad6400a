#------------------------------------------------------------------------------
# test_flow_report.py : report parsers of the flow bench
#------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ReportError = flow_run.ReportError


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_clean_route_reads_last_pass():
    assert flow_run.parse_route_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0


def test_dirty_route_reads_last_pass():
    assert flow_run.parse_route_violations(case("route_dirty.log"), case("drc_7.rpt")) == 7


def test_route_log_and_report_disagree():
    with pytest.raises(ReportError):
        flow_run.parse_route_violations(case("route_short.log"), case("drc_3.rpt"))


@pytest.mark.parametrize("name", [
    "route_empty.log", "route_no_count.log", "route_count_word.log", "route_count_negative.log",
])
def test_route_log_missing_or_garbled(name):
    with pytest.raises(ReportError):
        flow_run.parse_route_violations(case(name), case("drc_clean.rpt"))


# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
def test_known_setup_slack():
    assert flow_run.parse_worst_slack(case("setup_two_groups.rpt"), "max") == pytest.approx(796.2805, abs=1e-4)


@pytest.mark.parametrize("name", ["hold_worst_first.rpt", "hold_worst_last.rpt"])
def test_worst_hold_in_either_order(name):
    assert flow_run.parse_worst_slack(case(name), "min") == pytest.approx(0.6399, abs=1e-4)


@pytest.mark.parametrize("name", ["hold_violated_first.rpt", "hold_violated_last.rpt"])
def test_violated_slack_keeps_its_sign(name):
    assert flow_run.parse_worst_slack(case(name), "min") == pytest.approx(-0.1234, abs=1e-4)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(ReportError):
        flow_run.parse_worst_slack(case("hold_one_group.rpt"), "max")


def test_truncated_report_fails():
    with pytest.raises(ReportError):
        flow_run.parse_worst_slack(case("setup_truncated.rpt"), "max")


@pytest.mark.parametrize("name", [
    "slack_empty.rpt", "slack_no_paths.rpt", "slack_typo.rpt", "slack_inf.rpt", "slack_nan.rpt",
])
def test_missing_or_garbled_slack(name):
    with pytest.raises(ReportError):
        flow_run.parse_worst_slack(case(name), "max")


# ------------------------------------------------------------------------------
# Slew and capacitance
# ------------------------------------------------------------------------------
def test_known_slew_and_capacitance_slack():
    report = case("checks_met.rpt")

    assert flow_run.parse_check_slack(report, "max slew") == pytest.approx(0.3777, abs=1e-4)
    assert flow_run.parse_check_slack(report, "max capacitance") == pytest.approx(0.0079, abs=1e-4)


def test_violated_checks_keep_their_sign():
    report = case("checks_violated.rpt")

    assert flow_run.parse_check_slack(report, "max slew") == pytest.approx(-0.6776, abs=1e-4)
    assert flow_run.parse_check_slack(report, "max capacitance") == pytest.approx(-0.0350, abs=1e-4)


@pytest.mark.parametrize("name, check", [
    ("checks_empty.rpt", "max slew"),
    ("checks_slew_only.rpt", "max capacitance"),
    ("checks_verdict_flipped.rpt", "max slew"),
    ("checks_two_pins.rpt", "max slew"),
    ("checks_slack_word.rpt", "max slew"),
])
def test_missing_or_garbled_check_fails(name, check):
    with pytest.raises(ReportError):
        flow_run.parse_check_slack(case(name), check)


# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
def test_tie_output_is_the_only_exemption():
    cells = flow_run.parse_cells(case("cells.txt"))
    drivers = flow_run.parse_unannotated(case("annotation_dummy_load.rpt"))
    tied, untied = flow_run.untied_drivers(drivers, cells)

    assert drivers == ["clkload0/X", "sync[0]$_DFF_PN0__1/LO"]
    assert tied == ["sync[0]$_DFF_PN0__1/LO (sky130_fd_sc_hd__conb_1)"]
    assert untied == ["clkload0/X (sky130_fd_sc_hd__clkbuf_1)"]


def test_partly_annotated_driver_counts():
    assert flow_run.parse_unannotated(case("annotation_partial.rpt")) == ["clkload0/X"]


def test_driver_outside_the_netlist_fails():
    cells = [["sky130_fd_sc_hd__buf_2", "input2"]]
    with pytest.raises(ReportError):
        flow_run.untied_drivers(flow_run.parse_unannotated(case("annotation_tie.rpt")), cells)


@pytest.mark.parametrize("name", [
    "annotation_empty.rpt", "annotation_count_short.rpt", "annotation_no_partial.rpt",
    "annotation_extra_line.rpt",
])
def test_missing_or_garbled_annotation_fails(name):
    with pytest.raises(ReportError):
        flow_run.parse_unannotated(case(name))


@pytest.mark.parametrize("name", ["cells_empty.txt", "cells_other_library.txt", "cells_short_line.txt"])
def test_missing_or_garbled_cell_list_fails(name):
    with pytest.raises(ReportError):
        flow_run.parse_cells(case(name))


# ------------------------------------------------------------------------------
# Delay cells on the ports
# ------------------------------------------------------------------------------
def test_port_paths_without_delay_cells():
    assert flow_run.port_delay_cells(flow_run.parse_cells(case("port_cells_clean.txt"))) == []


def test_hold_and_port_delay_cells_are_named():
    found = flow_run.port_delay_cells(flow_run.parse_cells(case("port_cells_delay.txt")))

    assert len(found) == 15
    assert "pgood: hold16 (sky130_fd_sc_hd__dlygate4sd3_1)" in found
    assert "ilim[0]: output7 (sky130_fd_sc_hd__clkdlybuf4s15_1)" in found
    assert not any("_50_" in line for line in found)
