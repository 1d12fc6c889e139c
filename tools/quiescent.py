"""Quiescent current: the transistors' VIN current from the deck plus the controller's estimate."""

import os
import sys

from ctrl_iq import LibertyError, estimate
from waveform import WaveformError, default_path, fail, report

NETLIST = "build/ctrl/kumrel_ctrl_syn.v"
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def main():
    try:
        path = sys.argv[1] if len(sys.argv) > 1 else default_path("iq_circuit.txt")
        with open(path) as handle:
            fields = handle.read().split()
        if len(fields) != 1:
            raise WaveformError(f"{path}: expected one number, found {len(fields)} fields")
        circuit = float(fields[0])
        with open(NETLIST) as handle:
            netlist = handle.read()
        with open(LIBERTY) as handle:
            liberty = handle.read()
        controller = dict(estimate(netlist, liberty, "clk", 200e6, 1.8))["ctrl_iq_ua"]
    except (OSError, ValueError, WaveformError, LibertyError) as error:
        fail(str(error))
    report([("iq_ua", circuit + controller), ("ctrl_iq_ua", controller)])


if __name__ == "__main__":
    main()
