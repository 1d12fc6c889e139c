import os

import pytest

from tool_runs import CASES, figures, refused, run_tool


def run(*arguments, environment=None):
    return run_tool("droop.py", *arguments, environment=environment)


# FIGURES
# Hand values from the corner points in make_cases.py

def test_correct_case():
    values = figures(run(os.path.join(CASES, "droop_correct.txt")))
    assert set(values) == {"droop_mv", "t_recover_ns", "t_settle_ns", "zone_exits"}
    assert values["droop_mv"] == pytest.approx(150, rel=0.01)
    assert values["t_recover_ns"] == pytest.approx(20 + 60 * 0.09 / 0.13, rel=0.01)
    assert values["t_settle_ns"] == pytest.approx(150 + 150 * 0.023 / 0.035, rel=0.01)
    assert values["zone_exits"] == 2


def test_second_dip_takes_last_crossing():
    values = figures(run(os.path.join(CASES, "droop_redip.txt")))
    assert values["droop_mv"] == pytest.approx(150, rel=0.01)
    assert values["t_recover_ns"] == pytest.approx(120 + 50 * 0.02 / 0.07, rel=0.01)
    assert values["t_settle_ns"] == pytest.approx(120 + 50 * 0.063 / 0.07, rel=0.01)
    assert values["zone_exits"] == 2


def test_never_recovers():
    result = run(os.path.join(CASES, "droop_stuck.txt"))
    assert figures(result)["t_recover_ns"] == 1e9
    assert "never recovers" in result.stderr


def test_still_ringing_never_settles():
    result = run(os.path.join(CASES, "droop_ringing.txt"))
    values = figures(result)
    assert values["t_settle_ns"] == 1e9
    assert values["t_recover_ns"] == pytest.approx(20 + 60 * 0.09 / 0.13, rel=0.01)
    assert "last 200 ns" in result.stderr


def test_default_file_from_signoff_dir(tmp_path):
    with open(os.path.join(CASES, "droop_correct.txt")) as source:
        lines = source.readlines()
    # The plain ngspice layout, without the generator's note
    (tmp_path / "droop.txt").write_text("".join(lines[1:]))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(environment=environment))["droop_mv"] == pytest.approx(150, rel=0.01)


# REFUSED STEPS

def test_halved_step_refused():
    refused(run(os.path.join(CASES, "droop_halved.txt")), "no rising load step")


def test_swapped_edge_refused():
    refused(run(os.path.join(CASES, "droop_swapped.txt")), "falling edge")


def test_slow_edge_refused():
    refused(run(os.path.join(CASES, "droop_slow_edge.txt")), "load edge takes")


def test_short_run_refused():
    refused(run(os.path.join(CASES, "droop_short.txt")), "less than 0.8 us")


# REFUSED INPUTS

def test_missing_file_refused():
    refused(run(os.path.join(CASES, "droop_missing.txt")), "cannot read")


def test_no_file_and_no_signoff_dir_refused():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    refused(run(environment=environment), "SIGNOFF_DIR")


def test_missing_column_refused():
    refused(run(os.path.join(CASES, "droop_no_iload.txt")), "missing column iload")


def test_short_row_refused():
    refused(run(os.path.join(CASES, "droop_short_row.txt")), "has 3 fields")


def test_word_in_row_refused():
    refused(run(os.path.join(CASES, "droop_word.txt")), "not numeric")


def test_empty_file_refused():
    refused(run(os.path.join(CASES, "droop_empty.txt")), "empty")
