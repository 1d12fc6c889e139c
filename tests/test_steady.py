import os

import pytest

from tool_runs import CASES, figures, refused, run_tool

LOADS = "0.1e-3,2e-3,10e-3,2e-3,0.1e-3"


def run(name, loads=LOADS):
    return run_tool("steady.py", os.path.join(CASES, name), "--loads", loads)


# WORST OVER THE WINDOWS
# Window figures: offset plus half the ripple, the ripple, the unit changes (make_cases.py)

@pytest.mark.parametrize("name", ["steady_rising.txt", "steady_falling.txt"])
def test_worst_window_in_either_order(name):
    result = run(name)
    values = figures(result)
    assert set(values) == {"static_error_mv", "ripple_mv", "shifts"}
    assert values["static_error_mv"] == pytest.approx(20 + 2.5, rel=0.01)
    assert values["ripple_mv"] == pytest.approx(5, rel=0.01)
    assert values["shifts"] == 3
    assert result.stderr.count("steady: window") == 5


def test_worst_taken_per_figure():
    values = figures(run("steady_mixed.txt"))
    assert values["static_error_mv"] == pytest.approx(20 + 0.5, rel=0.01)
    assert values["ripple_mv"] == pytest.approx(6, rel=0.01)
    assert values["shifts"] == 3


# REFUSED WINDOWS

def test_missing_window_refused():
    refused(run("steady_missing_window.txt"), "found 4 flat load stretches")


def test_wrong_order_refused():
    refused(run("steady_wrong_order.txt"), "flat stretch 2 sits at 10 mA")


def test_half_load_refused():
    refused(run("steady_half_load.txt"), "flat stretch 3 sits at 5 mA")


def test_fewer_loads_than_windows_refused():
    refused(run("steady_rising.txt", loads="0.1e-3,2e-3,10e-3"), "expected 3 windows")


# REFUSED INPUTS

def test_missing_file_refused():
    refused(run("steady_missing.txt"), "cannot read")


def test_missing_column_refused():
    refused(run("steady_no_nunits.txt"), "missing column nunits")


def test_garbled_row_refused():
    refused(run("steady_garbled.txt"), "not numeric")
