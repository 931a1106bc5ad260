from pathlib import Path

import pytest

from flow.run_flow import (
    CORNER_FIGURES,
    ReportError,
    antenna_violations,
    figures,
    read,
    route_violations,
    slack_figures,
)

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
ANTENNA_REPORT = (CASES / "flow_antennas.log").read_text()


# DETAILED-ROUTE DRC
def test_route_violations_take_the_last_iteration():
    assert route_violations(ROUTE_LOG, DRC_REPORT) == 3


def test_clean_route_has_an_empty_report():
    clean = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")
    assert route_violations(clean, "") == 0


def test_report_and_log_must_agree():
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG, "")
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG, DRC_REPORT + DRC_REPORT)


def test_garbled_route_reports_fail():
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG, DRC_REPORT.replace("\tsrcs", "srcs"))
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG.replace("DRT-0199", "DRT-9999"), DRC_REPORT)
    # a route that stopped early
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), DRC_REPORT)


# ANTENNA
def test_antenna_violations_take_the_last_check():
    assert antenna_violations(ROUTE_LOG, ANTENNA_REPORT) == 2


def test_antenna_check_must_be_there():
    with pytest.raises(ReportError):
        antenna_violations(ROUTE_LOG.replace("ANT-0002", "ANT-0000"), ANTENNA_REPORT)
    clean = ROUTE_LOG.replace("Found 2 net violations", "Found 0 net violations")
    assert antenna_violations(clean, "") == 0
    with pytest.raises(ReportError):
        antenna_violations(clean, ANTENNA_REPORT)


# CORNER FIGURES
def test_corner_figures_keep_their_sign():
    values = figures((CASES / "flow_timing.log").read_text(), CORNER_FIGURES)
    assert values == {"setup_slack_ns": 33.5849, "hold_slack_ns": -0.0125, "cells": 1899, "unrouted_nets": 2}


def test_missing_or_garbled_figures_fail():
    text = (CASES / "flow_timing.log").read_text()
    with pytest.raises(ReportError):
        figures(text.replace("hold_slack_ns = -0.0125\n", ""), CORNER_FIGURES)
    with pytest.raises(ReportError):
        figures(text.replace("-0.0125", "-nan(ind)x"), CORNER_FIGURES)
    with pytest.raises(ReportError):
        figures(text.replace("-0.0125", "nan"), CORNER_FIGURES)
    with pytest.raises(ReportError):
        figures(text + "cells = 1900\n", CORNER_FIGURES)
    with pytest.raises(ReportError):
        figures("", CORNER_FIGURES)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read(tmp_path / "5_route_drc.rpt")


# WORST CORNER
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_the_smaller_in_either_order(order):
    values = {
        "slow": {"setup_slack_ns": 12.5, "hold_slack_ns": 0.30},
        "fast": {"setup_slack_ns": 20.0, "hold_slack_ns": -0.05},
    }
    lines = slack_figures({corner: values[corner] for corner in order})
    assert lines["setup_slack_ns"] == 12.5 and lines["hold_slack_ns"] == -0.05
    assert lines["setup_slack_fast_ns"] == 20.0 and lines["hold_slack_slow_ns"] == 0.30
    assert list(lines)[-1] == "hold_slack_ns"
