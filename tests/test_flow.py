"""Tests of the report readers behind flow/run.py (flow/reports.py). No flow is run: small typed-in
excerpts in tests/cases/flow_*, in the formats of the detailed router's DRC report and log and of
flow/sta.tcl's report (OpenSTA report_units and report_worst_slack)."""
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---- DRC report and route log ----

def test_drc_report_known_count():
    assert reports.drc_violations(case("flow_drc_three.rpt")) == 3


def test_clean_route_writes_an_empty_report():
    assert case("flow_drc_clean.rpt") == ""
    assert reports.drc_violations(case("flow_drc_clean.rpt")) == 0


def test_drc_report_cut_short_fails():
    # two violation types, one bbox: the second entry lost its lines
    with pytest.raises(reports.ReportError, match="2 violations but 1 bbox"):
        reports.drc_violations(case("flow_drc_cut.rpt"))


def test_foreign_report_fails_rather_than_reads_zero():
    # a KLayout marker database is not the router's report: no line of it reads as a count of 0
    with pytest.raises(reports.ReportError, match="cannot be read"):
        reports.drc_violations(case("flow_drc_foreign.rpt"))


def test_route_log_takes_the_last_count_not_the_first_or_largest():
    assert reports.route_log_violations(case("flow_route.log")) == 3


def test_route_log_without_a_count_fails():
    with pytest.raises(reports.ReportError, match="DRT-0199"):
        reports.route_log_violations("[INFO DRT-0194] Start detail routing.\n")


# ---- worst slack ----

def test_setup_slack_known_answer():
    assert reports.worst_slack_ns(case("flow_sta_setup.rpt"), "setup") == pytest.approx(9.1365, abs=1e-9)


def test_negative_hold_slack_reads_negative():
    assert reports.worst_slack_ns(case("flow_sta_hold_negative.rpt"), "hold") == pytest.approx(-0.042, abs=1e-9)


def test_picoseconds_are_converted_to_ns():
    # 9136.5 ps is 9.1365 ns, not 9136.5 ns
    assert reports.worst_slack_ns(case("flow_sta_ps.rpt"), "setup") == pytest.approx(9.1365, abs=1e-9)


@pytest.mark.parametrize("order", [("max", "min"), ("min", "max")])
def test_setup_reads_max_and_hold_reads_min_in_either_order(order):
    values = {"max": "2.5000", "min": "0.1250"}
    text = " time 1ns\n" + "".join(f"worst slack {k} {values[k]}\n" for k in order)
    assert reports.worst_slack_ns(text, "setup") == pytest.approx(2.5)
    assert reports.worst_slack_ns(text, "hold") == pytest.approx(0.125)


def test_hold_asked_of_a_setup_report_fails():
    with pytest.raises(reports.ReportError, match="0 'worst slack min' lines"):
        reports.worst_slack_ns(case("flow_sta_setup.rpt"), "hold")


def test_nothing_timed_fails():
    # no constrained path: OpenSTA prints INF
    with pytest.raises(reports.ReportError, match="nothing was timed"):
        reports.worst_slack_ns(case("flow_sta_unconstrained.rpt"), "setup")


@pytest.mark.parametrize("text, match", [
    ("", "report_units"),
    ("worst slack max 1.0\n", "report_units"),
    (" time 1ns\n", "0 'worst slack max' lines"),
    (" time 1ns\nworst slack max 1.0\nworst slack max 2.0\n", "2 'worst slack max' lines"),
    (" time 1ns\nworst slack max 1,25\n", "not a number"),
])
def test_missing_or_garbled_slack_fails(text, match):
    with pytest.raises(reports.ReportError, match=match):
        reports.worst_slack_ns(text, "setup")


# ---- check_setup and the block's figures ----

def test_clean_check_setup_has_no_warnings():
    assert reports.setup_warnings(case("flow_sta_setup.rpt")) == []


def test_missing_input_delay_is_a_warning():
    warnings = reports.setup_warnings(case("flow_sta_unconstrained.rpt"))
    assert warnings[0].startswith("Warning: There are 2 input ports missing set_input_delay")
    assert [w.strip() for w in warnings[1:]] == ["OUTN", "OUTP"]


def test_report_without_check_setup_section_fails():
    with pytest.raises(reports.ReportError, match="check_setup"):
        reports.setup_warnings(" time 1ns\nworst slack max 1.0\n")


def test_block_figures_known_answer():
    assert reports.block_figures(case("flow_sta_setup.rpt")) == {
        "unrouted_nets": 0, "cells": 255, "cell_area_um2": 3866.5, "die_area_um2": 16003.5}
    assert reports.block_figures(case("flow_sta_unconstrained.rpt"))["unrouted_nets"] == 2


def test_block_figures_missing_or_garbled_fail():
    with pytest.raises(reports.ReportError, match="unrouted_nets"):
        reports.block_figures(case("flow_sta_hold_negative.rpt"))
    with pytest.raises(reports.ReportError, match="cannot be read"):
        reports.block_figures("unrouted_nets 0.5\ncells 1\ncell_area_um2 1\ndie_area_um2 1\n")
