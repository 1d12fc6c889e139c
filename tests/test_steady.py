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
    assert set(values) == {"static_error_mv", "ripple_mv", "shifts", "static_error_low_mv",
                           "static_error_high_mv"}
    assert values["static_error_mv"] == pytest.approx(20 + 2.5, rel=0.01)
    assert values["ripple_mv"] == pytest.approx(5, rel=0.01)
    assert values["shifts"] == 3
    assert result.stderr.count("steady: window") == 5


def test_worst_taken_per_figure():
    values = figures(run("steady_mixed.txt"))
    assert values["static_error_mv"] == pytest.approx(20 + 0.5, rel=0.01)
    assert values["ripple_mv"] == pytest.approx(6, rel=0.01)
    assert values["shifts"] == 3


# TRIP WINDOW
# The deck holds a load of its own choosing just under SAT's trip; its figures are reported
# apart, and its half-unit changes count as shifts

TRIP_LOADS = "0.1e-3,trip,10e-3,2e-3"


def test_trip_window_apart():
    result = run("steady_trip.txt", loads=TRIP_LOADS)
    values = figures(result)
    assert values["static_error_mv"] == pytest.approx(12 + 2, rel=0.01)
    assert values["shifts"] == 1
    assert values["static_error_trip_mv"] == pytest.approx(25 + 1, rel=0.01)
    assert values["trip_ripple_mv"] == pytest.approx(2, rel=0.01)
    assert values["trip_shifts"] == 2
    assert values["trip_load_ma"] == pytest.approx(1.3, rel=0.01)
    assert values["static_error_low_mv"] == pytest.approx(25 + 1, rel=0.01)
    assert values["static_error_high_mv"] == pytest.approx(8 + 1.5, rel=0.01)


def test_trip_window_outside_its_neighbours_refused():
    refused(run("steady_trip_outside.txt", loads=TRIP_LOADS), "not between the loads")


def test_trip_window_out_of_place_refused():
    refused(run("steady_trip.txt", loads="0.1e-3,10e-3,2e-3,trip"), "flat stretch 2 sits at 1.3 mA")


def test_two_trip_windows_refused():
    refused(run("steady_trip.txt", loads="0.1e-3,trip,trip,2e-3"), "one trip window at most")


# THE DECK'S TRIP RUNS
# With trip = 1 (SIGNOFF_TRIP) the deck holds the trip load alone, reached from 0.1 mA; the
# post then expects --trip-loads and reports the trip window's figures only

def run_trip_mode(name, value="1", trip_loads="trip"):
    environment = dict(os.environ, SIGNOFF_TRIP=value)
    arguments = [os.path.join(CASES, name), "--loads", "0.1e-3,10e-3,2e-3"]
    if trip_loads:
        arguments += ["--trip-loads", trip_loads]
    return run_tool("steady.py", *arguments, environment=environment)


def test_trip_mode_alone():
    values = figures(run_trip_mode("steady_trip_only.txt"))
    assert "static_error_mv" not in values
    assert values["static_error_trip_mv"] == pytest.approx(25 + 1, rel=0.01)
    assert values["trip_shifts"] == 2
    assert values["trip_load_ma"] == pytest.approx(1.3, rel=0.01)


def test_trip_mode_under_its_start_refused():
    refused(run_trip_mode("steady_trip_only_below.txt"), "above 0.1 mA")


def test_trip_mode_without_trip_loads_refused():
    refused(run_trip_mode("steady_trip_only.txt", trip_loads=None), "no --trip-loads")


def test_trip_mode_unknown_value_refused():
    refused(run_trip_mode("steady_trip_only.txt", value="yes"), "not 0 or 1")


def test_fixed_loads_on_a_trip_run_refused():
    refused(run_trip_mode("steady_trip_only.txt", value="0"), "found 1 flat load stretches")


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
