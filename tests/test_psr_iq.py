import os

import pytest

from tool_runs import CASES, figures, refused, run_tool


def run(tool, *arguments, environment=None):
    return run_tool(tool, *arguments, environment=environment)


# SUPPLY REJECTION

def test_psr_known_ratio():
    values = figures(run("psr.py", os.path.join(CASES, "psr_correct.txt")))
    assert values["psr_db"] == pytest.approx(20.0, abs=0.1)
    assert values["vin_tone_mv"] == pytest.approx(20.0, rel=0.01)


def test_psr_doubled_output_reads_6_db_lower():
    values = figures(run("psr.py", os.path.join(CASES, "psr_halved.txt")))
    assert values["psr_db"] == pytest.approx(20.0 - 20 * 0.30103, abs=0.1)


def test_psr_refuses_no_tone():
    refused(run("psr.py", os.path.join(CASES, "psr_no_tone.txt")), "no tone on VIN")


def test_psr_refuses_short_run():
    refused(run("psr.py", os.path.join(CASES, "psr_short.txt"), "--periods", "2"), "not steady over the last 2 periods")


def test_psr_refuses_missing_column():
    refused(run("psr.py", os.path.join(CASES, "droop_correct.txt")), "missing column vin")


# CONTROLLER ESTIMATE
# GATE: 0.005 + 0.02 pJ at 0.1 ns, A_N: 0.006 + 0.004 pJ; 35 fJ a cycle at 200 MHz is 7 uW,
# leakage 4 + 1 nW; over 1.8 V that is 3.8917 uA

def test_ctrl_known_current():
    values = figures(run("ctrl_iq.py", os.path.join(CASES, "ctrl_gated.v"),
                         os.path.join(CASES, "ctrl_cells.lib")))
    assert values["ctrl_iq_ua"] == pytest.approx((35e-15 * 200e6 + 5e-9) / 1.8 * 1e6, rel=1e-3)
    assert values["ctrl_clock_pins"] == 2


def test_ctrl_wrong_clock_net_refused():
    refused(run("ctrl_iq.py", os.path.join(CASES, "ctrl_gated.v"),
                os.path.join(CASES, "ctrl_cells.lib"), "--clock", "clock"), "no cell pin on the clock net")


def test_ctrl_missing_cell_refused():
    refused(run("ctrl_iq.py", os.path.join(CASES, "ctrl_gated.v"),
                os.path.join(CASES, "psr_correct.txt")), "no cell sky130_fd_sc_hd__dlrtp_1")


def test_ctrl_missing_file_refused():
    refused(run("ctrl_iq.py", os.path.join(CASES, "absent.v"),
                os.path.join(CASES, "ctrl_cells.lib")), "No such file")


# QUIESCENT SUM

def test_quiescent_refuses_garbled_deck_value(tmp_path):
    (tmp_path / "iq_circuit.txt").write_text("182.2 uA\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    refused(run("quiescent.py", environment=environment), "expected one number")


def test_quiescent_refuses_missing_deck_value(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    refused(run("quiescent.py", environment=environment), "iq_circuit.txt")
