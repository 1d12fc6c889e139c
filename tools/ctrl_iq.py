"""Controller supply current in the gated state, estimated from the kit's Liberty."""

import argparse
import re

import numpy as np

from waveform import fail, report

# The clock edge at the controller's pin, from the clock buffer's bench (about 100 ps)
CLOCK_TRANSITION_NS = 0.1


class LibertyError(Exception):
    pass


def block(text, start):
    """Text of the {...} group that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise LibertyError("unbalanced braces")


def group(text, kind, name):
    match = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise LibertyError(f"no {kind} {name}")
    return block(text, match.start())


def numbers(text):
    return np.array([float(value) for value in re.findall(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", text)])


def pin_energy_pj(pin_text):
    """Rise plus fall internal energy of an input pin, at the clock's transition."""
    energy = 0.0
    for kind in ("rise_power", "fall_power"):
        match = re.search(rf"{kind}\s*\([^)]*\)\s*\{{", pin_text)
        if not match:
            raise LibertyError(f"no {kind}")
        table = block(pin_text, match.start())
        index = numbers(re.search(r'index_1\s*\(\s*"([^"]*)"', table).group(1))
        values = numbers(re.search(r'values\s*\(\s*"([^"]*)"', table).group(1))
        if len(index) != len(values):
            raise LibertyError(f"{kind} is not a one-dimensional table")
        energy += float(np.interp(CLOCK_TRANSITION_NS, index, values))
    return energy


def leakage_nw(cell_text):
    values = [float(value) for value in re.findall(r"leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([-\d.eE+]+)", cell_text)]
    if not values:
        raise LibertyError("no leakage_power")
    return max(values)


def instances(netlist):
    """(cell, {pin: net}) for every kit cell in a Yosys netlist."""
    found = []
    for match in re.finditer(r"(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", netlist, re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", match.group(2)))
        found.append((match.group(1), {pin: net.strip() for pin, net in pins.items()}))
    return found


def estimate(netlist, liberty, clock, frequency, volts):
    cells = instances(netlist)
    if not cells:
        raise LibertyError("the netlist holds no kit cell")
    leakage = 0.0
    clock_energy = 0.0
    clock_pins = 0
    texts = {}
    for cell, pins in cells:
        if cell not in texts:
            texts[cell] = group(liberty, "cell", cell)
        cell_text = texts[cell]
        leakage += leakage_nw(cell_text) * 1e-9
        for pin, net in pins.items():
            if net == clock:
                clock_energy += pin_energy_pj(group(cell_text, "pin", pin)) * 1e-12
                clock_pins += 1
    if clock_pins == 0:
        raise LibertyError(f"no cell pin on the clock net {clock}")
    return [("ctrl_iq_ua", 1e6 * (clock_energy * frequency + leakage) / volts),
            ("ctrl_clock_pins", clock_pins), ("ctrl_cells", len(cells))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("liberty")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--frequency", type=float, default=200e6)
    parser.add_argument("--volts", type=float, default=1.8)
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            netlist = handle.read()
        with open(arguments.liberty) as handle:
            liberty = handle.read()
        figures = estimate(netlist, liberty, arguments.clock, arguments.frequency, arguments.volts)
    except (OSError, LibertyError, AttributeError) as error:
        fail(str(error))
    report(figures)


if __name__ == "__main__":
    main()
