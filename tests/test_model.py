import csv
import json
import math
import os
import subprocess
import sys

import pytest

from tool_runs import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import kumrel  # noqa: E402

LINEAR = os.path.join(CASES, "model_params_linear.json")
TYPICAL = os.path.join(CASES, "model_params_tt.json")


def run_model(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "kumrel.py"), *arguments],
                          capture_output=True, text=True)


def linear():
    with open(LINEAR) as handle:
        return json.load(handle)


def written(tmp_path, parameters):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    return str(path)


# KNOWN ANSWER
# One 2 mA unit on 500 pF, no analog path. The 1 mA step (10 to 11 ns) pulls VREG down at
# 2 mV/ns from 1.2 V - 1 mV at 11 ns; LO decides at the 42.5 ns edge (1.136 V), the register moves
# at 45 ns and the unit turns on 1 ns later, at 1.2 - 2 x 35.5 mV = 1.129 V; then VREG rises at
# 2 mV/ns.

def test_linear_ramp_by_hand():
    parameters = linear()
    kumrel.check_parameters(parameters)
    load, stop = kumrel.step_load(parameters)
    waveform, rows = kumrel.Loop(parameters, analog=False).run(load, stop, start_vreg=1.2)
    time, vreg = waveform["time"], waveform["vreg"]
    lowest = int(vreg.argmin())
    assert vreg[lowest] == pytest.approx(1.129, abs=0.2e-3)
    assert time[lowest] == pytest.approx(46e-9, abs=0.1e-9)
    assert float(kumrel.np.interp(30e-9, time, vreg)) == pytest.approx(1.2 - 2e-3 * 19.5, abs=0.1e-3)
    assert float(kumrel.np.interp(56e-9, time, vreg)) == pytest.approx(1.129 + 0.020, abs=0.2e-3)
    lo_cycles = [row["cycle"] for row in rows if row["lo"]]
    assert lo_cycles[0] == 8
    assert rows[8]["en"] == 1 and rows[7]["en"] == 0


# THE TYPICAL PARAMETERS

def test_typical_file_names_its_run():
    with open(TYPICAL) as handle:
        parameters = json.load(handle)
    generated = parameters["generated_by"]
    assert generated["bench"] == "model" and generated["corner"] == "tt"
    assert "model/fit.py" in generated["command"]


def test_halved_unit_raises_droop():
    parameters = kumrel.load_parameters(TYPICAL)
    full = dict(kumrel.droop_figures(parameters))["droop_mv"]
    halved = dict(kumrel.droop_figures(parameters, unit_scale=0.5))["droop_mv"]
    assert 80 < full < 150
    assert halved > full + 15


def test_command_prints_figures():
    result = run_model("droop", "--params", TYPICAL, "--phase", "0.25")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["droop_mv", "t_recover_ns", "t_settle_ns", "zone_exits", "itae"]


# BAD PARAMETER FILES

def test_missing_file_fails(tmp_path):
    result = run_model("droop", "--params", str(tmp_path / "none.json"))
    assert result.returncode != 0 and result.stdout == ""
    assert "cannot read" in result.stderr


def test_garbled_file_fails():
    result = run_model("droop", "--params", os.path.join(CASES, "model_params_garbled.json"))
    assert result.returncode != 0 and result.stdout == ""
    assert "not JSON" in result.stderr


@pytest.mark.parametrize("group, key", [("analog", "inner_pole_hz"), ("comparators", "lo_delay_ps"),
                                        ("unit", "on_ma")])
def test_missing_parameter_fails(tmp_path, group, key):
    parameters = linear()
    del parameters[group][key]
    result = run_model("droop", "--params", written(tmp_path, parameters))
    assert result.returncode != 0
    assert f"{group}.{key}" in result.stderr


def test_word_for_a_number_fails(tmp_path):
    parameters = linear()
    parameters["decap"]["cap_pf"][1] = "500p"
    with pytest.raises(kumrel.ModelError, match="decap.cap_pf"):
        kumrel.load_parameters(written(tmp_path, parameters))


# THE OTA'S LAG NETWORK
# OUT = k F + (1 - k) S: a step in the OTA's target moves OUT by k of it within a few output-pole
# time constants, and by the rest with the lag's time constant

def test_lag_network_splits_a_step():
    parameters = linear()
    parameters["analog"].update(ota_hf_fraction=0.75, ota_lag_hz=1e6, ota_pole_hz=100e6)
    loop = kumrel.Loop(parameters, time_step=20e-12)
    lag = 1 / (2 * math.pi * 1e6)
    fast = slow = 0.0
    outs = [0.0]
    for _ in range(int(round(5 * lag / loop.time_step))):
        fast, slow, out = loop.ota_step(fast, slow, 0.1)
        outs.append(out)

    def at(t):
        return outs[int(round(t / loop.time_step))]

    # Ten output-pole time constants (16 ns) after a 100 mV step: k of it, and what the lag has
    # added in 16 ns
    assert at(16e-9) == pytest.approx(0.075 + 0.025 * (1 - math.exp(-16e-9 / lag)), abs=0.5e-3)
    for t in (lag, 2 * lag, 5 * lag):
        assert at(t) == pytest.approx(0.1 - 0.025 * math.exp(-t / lag), abs=0.2e-3)


@pytest.mark.parametrize("key, value, words", [
    ("ota_hf_fraction", 0, "ota_hf_fraction is 0"), ("ota_hf_fraction", 1.2, "ota_hf_fraction is 1.2"),
    ("ota_lag_hz", -1e6, "a pole is not positive"), ("ota_lag_hz", None, "analog.ota_lag_hz")])
def test_lag_network_out_of_range_refused(tmp_path, key, value, words):
    parameters = linear()
    if value is None:
        del parameters["analog"][key]
    else:
        parameters["analog"][key] = value
    result = run_model("droop", "--params", written(tmp_path, parameters))
    assert result.returncode != 0 and result.stdout == ""
    assert words in result.stderr


# CONTROLLER RULES
# The register counts half units: en's ones plus half / 2, from 0 to 16.5

def edges(controller, sequence, sat=0):
    for lo, mid, hi in sequence:
        controller.rising(1, sat)
        controller.falling(1, lo, mid, hi)
    return controller


def at(controller, value):
    whole = int(value)
    controller.en, controller.half = (1 << whole) - 1, int(value != whole)
    return controller


def test_hi_sheds_half_a_unit_one_in_three_edges():
    controller = at(kumrel.Controller(8, 3, 16), 8)
    edges(controller, [(0, 0, 1)] * 7)
    # Sheds at edges 1, 4 and 7: 8 to 7.5 (en[7] traded for the half unit), 7, 6.5
    assert (controller.en, controller.half) == (0x003f, 1)


def test_hi_with_the_half_unit_on_clears_it():
    controller = edges(at(kumrel.Controller(8, 3, 16), 4.5), [(0, 0, 1)])
    assert (controller.en, controller.half) == (0x000f, 0)


def test_hi_at_zero_holds():
    controller = edges(kumrel.Controller(8, 3, 16), [(0, 0, 1)] * 4)
    assert (controller.en, controller.half) == (0, 0)
    # The last half unit goes, then nothing
    controller = edges(at(kumrel.Controller(8, 3, 16), 0.5), [(0, 0, 1)] * 4)
    assert (controller.en, controller.half) == (0, 0)


def test_lo_adds_a_whole_unit_and_keeps_the_half_unit():
    controller = edges(at(kumrel.Controller(8, 3, 16), 3.5), [(1, 1, 0)] * 2)
    assert (controller.en, controller.half) == (0x001f, 1)


def test_lo_at_sixteen_sets_the_half_unit():
    controller = edges(at(kumrel.Controller(8, 3, 16), 15), [(1, 1, 0)] * 3)
    assert (controller.en, controller.half) == (0xffff, 1)
    assert controller.value() == 16.5


def test_sat_adds_half_a_unit_after_k_edges_through_two_flops():
    controller = kumrel.Controller(8, 3, 16)
    history = []
    for _ in range(18):
        controller.rising(1, 1)
        controller.falling(1, 0, 1, 0)
        history.append((controller.en, controller.half))
    # SAT sampled at edge 0 reaches sat & mid at falling edge 1; the eighth such edge (8) sets the
    # half unit, the sixteenth (16) trades it for en[0]
    assert history[:8] == [(0, 0)] * 8 and history[8:16] == [(0, 1)] * 8 and history[16] == (1, 0)


def test_sat_at_sixteen_and_a_half_holds():
    controller = at(kumrel.Controller(8, 3, 16), 16)
    for _ in range(18):
        controller.rising(1, 1)
        controller.falling(1, 0, 1, 0)
    assert (controller.en, controller.half) == (0xffff, 1)


def test_step_restarts_sat_count():
    controller = kumrel.Controller(8, 3, 16)
    for cycle in range(20):
        controller.rising(1, 1)
        controller.falling(1, int(cycle == 5), 1, 0)
    # lo at edge 5 adds en[0] and restarts the count, so SAT sets the half unit eight edges later, at 13
    assert (controller.en, controller.half) == (1, 1)


def replay(path):
    """Runs a controller bench trace through the model's controller; the cycles that differ."""
    with open(path) as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    assert rows[0] == kumrel.TRACE_HEADER
    controller = kumrel.Controller(8, 3, 16)
    rst_n, wrong = 0, []
    for row in rows[1:]:
        cycle, now, lo, mid, hi, sat = (int(x) for x in row[:6])
        controller.rising(rst_n, sat)
        rst_n = now
        controller.falling(rst_n, lo, mid, hi)
        if (controller.en, controller.half) != (int(row[6], 16), int(row[7])):
            wrong.append(cycle)
    return wrong


def test_model_controller_follows_the_rules_trace():
    # tests/cases/ctrl_trace_rules.csv is written from the RTL's stepping rules, not by the model
    assert replay(os.path.join(CASES, "ctrl_trace_rules.csv")) == []


def test_model_controller_misses_the_planted_mismatch():
    assert replay(os.path.join(CASES, "ctrl_trace_mismatch.csv")) != []


# THE HALF UNIT IN THE LOOP

def test_typical_file_has_sixteen_and_a_half_units():
    parameters = kumrel.load_parameters(TYPICAL)
    assert parameters["controller"]["units"] == 16.5
    loop = kumrel.Loop(parameters)
    assert (loop.whole_units, loop.half_unit) == (16, True)
    assert loop.register(4.5) == (0x000f, 1)
    # Half the fingers of the whole unit at the same gate drive: half its current at 1.2 V
    i, f = loop.index(1.2)
    ratio = loop.lookup(loop.half_on, i, f) / loop.lookup(loop.unit_on, i, f)
    assert 0.45 < ratio < 0.55


def test_half_unit_group_required(tmp_path):
    with open(TYPICAL) as handle:
        parameters = json.load(handle)
    del parameters["half_unit"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    result = run_model("droop", "--params", str(path))
    assert result.returncode != 0 and "half_unit" in result.stderr


def test_odd_unit_count_refused(tmp_path):
    parameters = linear()
    parameters["controller"]["units"] = 1.25
    with pytest.raises(kumrel.ModelError, match="controller.units"):
        kumrel.check_parameters(parameters)


def test_settled_with_the_half_unit_on():
    loop = kumrel.Loop(kumrel.load_parameters(TYPICAL))
    waveform, rows = loop.run(lambda t: 4e-3, 50e-9, start_units=4.5)
    assert waveform["units"][0] == 4.5
    assert (rows[0]["en"], rows[0]["half"]) == (0x000f, 1)


# THE MODEL BENCH

def test_fit_refuses_a_missing_phase(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.62")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "fit.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_PHASE is not set" in result.stderr
    assert not (tmp_path / "model_params.json").exists()


def test_fit_counts_the_half_unit_as_half():
    import fit
    assert fit.deck_timing(1.62, 0)["units"] == 16.5


# TRACES

@pytest.mark.parametrize("scenario", ["zone", "reset"])
def test_trace_rows(tmp_path, scenario):
    path = tmp_path / "trace.csv"
    result = run_model("trace", "--params", TYPICAL, "--scenario", scenario, "--out", str(path))
    assert result.returncode == 0, result.stderr
    with open(path) as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["cycle", "rst_n", "lo", "mid", "hi", "sat", "en", "half"]
    body = rows[1:]
    assert [int(row[0]) for row in body] == list(range(len(body)))
    assert all(len(row[6]) == 4 and row[7] in ("0", "1") for row in body)
    assert all(row[6] == "0000" and row[7] == "0" for row in body if row[1] == "0")
    if scenario == "zone":
        assert {(row[6], row[7]) for row in body} == {("0000", "0")}
        assert not any(row[2] == "1" or row[4] == "1" for row in body)
    else:
        assert any(row[1] == "0" and int(row[0]) > 50 for row in body)


def test_unknown_scenario_refused(tmp_path):
    result = run_model("trace", "--params", TYPICAL, "--scenario", "chirp", "--out", str(tmp_path / "x.csv"))
    assert result.returncode != 0
