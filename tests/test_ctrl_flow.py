import os

import pytest

from tool_runs import CASES, figures, refused, run_tool


def run(timing, drc="ctrl_flow_drc_clean.rpt", route="ctrl_flow_route.log"):
    return run_tool("ctrl_flow.py", *(os.path.join(CASES, name) for name in (timing, drc, route)))


# WORST OF SLOW AND FAST

def test_worst_slacks_slow_setup_fast_hold():
    values = figures(run("ctrl_flow_timing.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(0.4)
    assert values["hold_slack_ns"] == pytest.approx(0.1)


def test_worst_slacks_other_order_and_sign():
    values = figures(run("ctrl_flow_timing_swapped.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.4)
    assert values["hold_slack_ns"] == pytest.approx(0.1)


def test_clock_to_en_range():
    values = figures(run("ctrl_flow_timing.rpt"))
    assert values["clock_to_en_slow_max_ns"] == pytest.approx(2.3)
    assert values["clock_to_en_slow_min_ns"] == pytest.approx(1.9)
    assert values["clock_to_en_fast_max_ns"] == pytest.approx(0.9)
    assert values["clock_to_en_fast_min_ns"] == pytest.approx(0.7)


# VIOLATIONS
# The last antenna check after routing counts, not the first

def test_violations_add_drc_and_last_antenna_count():
    values = figures(run("ctrl_flow_timing.rpt", "ctrl_flow_drc.rpt"))
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["violations"] == 3


# REFUSED REPORTS

def test_refuses_missing_corner_figure():
    refused(run("ctrl_flow_timing_short.rpt"), "no hold_slack_ns at the fast corner")


def test_refuses_garbled_number():
    refused(run("ctrl_flow_timing_garbled.rpt"), "not a number")


def test_refuses_missing_drc_report():
    refused(run("ctrl_flow_timing.rpt", "ctrl_flow_drc_missing.rpt"), "No such file")


def test_refuses_route_log_without_antenna_check():
    refused(run("ctrl_flow_timing.rpt", route="ctrl_flow_route_no_antenna.log"),
            "no antenna check after detailed routing")


# UNREADABLE DRC REPORTS
# ctrl_flow_drc_garbled.rpt: the second record's bbox has a letter O for a zero;
# ctrl_flow_drc_cut.rpt: the report ends inside the second record, before its bbox line

def test_refuses_garbled_drc_report():
    refused(run("ctrl_flow_timing.rpt", "ctrl_flow_drc_garbled.rpt"),
            "ctrl_flow_drc_garbled.rpt:6: unexpected line: bbox = ( 40.1, 12.O )")


def test_refuses_drc_report_cut_short():
    refused(run("ctrl_flow_timing.rpt", "ctrl_flow_drc_cut.rpt"),
            "ctrl_flow_drc_cut.rpt:4: violation with no bbox line")


def test_refuses_drc_report_in_another_form(tmp_path):
    other = tmp_path / "drc.json"
    other.write_text('{"violations": [{"type": "Short"}]}\n')
    result = run_tool("ctrl_flow.py", os.path.join(CASES, "ctrl_flow_timing.rpt"), str(other),
                      os.path.join(CASES, "ctrl_flow_route.log"))
    refused(result, "drc.json:1: unexpected line")
