import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
TYPICAL = "tt"

# Benches that are commands, not decks: what their figures come from
COMMAND_SOURCES = {
    "model": "model",
    "ctrl_bench": "RTL against the model (Verilator)",
    "ctrl_reset": "RTL (Icarus)",
    "ctrl_flow": "stock OpenROAD flow on sky130_fd_sc_hd",
}

CELL_NAMES = {
    "kumrel_ota": "OTA",
    "kumrel_buffer": "shunt buffer",
    "kumrel_passa": "PASSA",
    "kumrel_ladder": "ladder",
    "kumrel_comparator": "coarse comparator",
    "kumrel_comparator_fine": "fine comparator",
    "kumrel_unit": "power unit",
    "kumrel_clkbuf": "clock buffer",
}

MODEL_PLOTS = [("Stability against clock rate and dead zone", "doc/plots/model_stability_map.png"),
               ("Limit cycle without a dead zone", "doc/plots/model_limit_cycle.png")]

# The drawn cells' layouts, from tools/layout_png.py (make layout, then the PNGs in doc/)
LAYOUT_PLOTS = [(f"Layout of the {name}", f"doc/layout_{cell}.png")
                for cell, name in [("kumrel_ota", "OTA"), ("kumrel_buffer", "shunt buffer"),
                                   ("kumrel_passa", "analog power PMOS (PASSA)"),
                                   ("kumrel_comparator", "coarse comparator"),
                                   ("kumrel_comparator_fine", "fine comparator")]]


class DatasheetError(Exception):
    pass


# INPUTS
def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_values(path, known_rows):
    """Points of each row from signoff's values.csv; every line must parse and name a known row."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise DatasheetError(f"{path}: empty, no header line")
    if lines[0] != HEADER:
        raise DatasheetError(f"{path}: header is {','.join(lines[0])!r}, not {','.join(HEADER)!r}")
    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = fields
        if row not in known_rows:
            raise DatasheetError(f"{path}: line {number} names row {row!r}, which no limits or "
                                 f"configuration file holds")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number} has value {value!r}, not a number")
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}: line {number} has value {value!r}")
        if not where.strip():
            raise DatasheetError(f"{path}: line {number} has no corner")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}: line {number} has netlist {netlist!r}")
        expected = known_rows[row].get("unit", "")
        if unit != expected:
            raise DatasheetError(f"{path}: line {number} gives {row} in {unit!r}, its limit is in {expected!r}")
        points.setdefault(row, []).append((where, number_value))
    return points


def read_pending(path):
    lines = read_text(path).splitlines()
    pending = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: line {number} has a key and no reason")
        pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, name, check, item):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 3 or parts[1] != check:
            continue
        if fnmatch.fnmatchcase(name, parts[0]) and fnmatch.fnmatchcase(item, parts[2]):
            return reason
    return None


def read_plots(path):
    """Figures that `make datasheet-plots` wrote; names may repeat (one line a curve)."""
    lines = read_text(path).splitlines()
    figures = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip():
            raise DatasheetError(f"{path}: line {number} is not 'name = value': {line!r}")
        figures.setdefault(name.strip(), []).append(value.strip())
    for name in ("run", "noise_uvrms", "vreg_op_v", "ishare_ua"):
        if name not in figures:
            raise DatasheetError(f"{path}: no {name}")
    return figures


# NETLISTS OF A BENCH
def deck_cells(deck, cells):
    """Cells that a deck instantiates, through its includes and the subcircuits it uses."""
    definitions = {}
    top = []
    seen = set()

    def read(path):
        path = os.path.normpath(path)
        if path in seen:
            return
        seen.add(path)
        text = read_text(path)
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            fields = line.split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".include":
                target = fields[1].strip("'\"").replace("$ROOT", ROOT)
                read(target)
            elif word == ".subckt":
                current = fields[1]
                definitions[current] = []
            elif word == ".ends":
                current = None
            elif word.startswith("x"):
                names = [field for field in fields[1:] if "=" not in field]
                if names:
                    (definitions[current] if current else top).append(names[-1])

    read(deck)
    used = set()
    stack = list(top)
    while stack:
        name = stack.pop()
        if name in used:
            continue
        used.add(name)
        stack.extend(definitions.get(name, []))
    return [cell for cell in cells if cell in used]


def bench_sources(config, config_path):
    cells = {cell["name"]: "layout" in cell for cell in config.get("cell", [])}
    sources = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if "deck" in bench:
            used = deck_cells(os.path.join(ROOT, bench["deck"]), list(cells))
            drawn = [cell for cell in used if cells[cell]]
            plain = [cell for cell in used if not cells[cell]]
            if not used:
                raise DatasheetError(f"{config_path}: bench {name} uses no cell of the configuration")
            if drawn and plain:
                kind = "extracted core"
            elif drawn:
                kind = "extracted layout"
            else:
                kind = "schematic"
            sources[name] = (kind, drawn, plain)
        else:
            sources[name] = (COMMAND_SOURCES.get(name, "command"), [], [])
    return sources


# ROWS
def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {format_number(spec['min'])}")
    if "max" in spec:
        parts.append(f"<= {format_number(spec['max'])}")
    if not parts:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return " and ".join(parts)


def margin(spec, value):
    """Distance inside the limit; negative when missed."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, points):
    """The point with the least margin; the first of equals."""
    best = None
    for where, value in points:
        if best is None or margin(spec, value) < margin(spec, best[1]):
            best = (where, value)
    return best


def format_number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{format_number(value)} {unit}".strip()


def describe_row(spec, points, pending, name, bench_source):
    bench = spec["figure"].split(".")[0]
    source = bench_source.get(bench, (COMMAND_SOURCES.get(bench, "not built"), [], []))[0]
    unit = spec.get("unit", "")
    entry = {"about": spec.get("about", spec["name"]), "limit": limit_text(spec), "unit": unit,
             "source": source, "stretch": spec.get("stretch", False)}
    reason = pending_reason(pending, name, "spec", spec["name"])
    if not points:
        if reason is None:
            raise DatasheetError(f"row {spec['name']} has no line in values.csv and is not pending")
        entry.update(typical="not measured", worst="not measured", where="", state="not measured",
                     reason=reason)
        return entry
    where, value = worst(spec, points)
    typical = [point for point in points if point[0].split()[0] == TYPICAL]
    entry["typical"] = with_unit(worst(spec, typical)[1], unit) if typical else "not run at tt"
    entry["worst"] = with_unit(value, unit)
    entry["where"] = where
    met = margin(spec, value) >= 0
    if met:
        entry["state"] = "met, stretch" if entry["stretch"] else "met"
    elif entry["stretch"]:
        entry["state"] = "missed, stretch (gates nothing)"
    else:
        entry["state"] = "missed, pending" if reason else "missed"
    entry["reason"] = reason if not met else None
    return entry


def goal_entry(goal, figures, pending, name):
    reason = pending_reason(pending, name, "goals", goal["figure"])
    entry = {"about": f"Goal `{goal['figure']}`: `{goal['value']}`", "limit": limit_text(dict(goal, name=goal["figure"])),
             "unit": goal.get("unit", ""), "source": "model and transistors", "stretch": False}
    names = re.findall(r"spec\.(\w+)", goal["value"])
    if any(name_ not in figures for name_ in names):
        if reason is None:
            raise DatasheetError(f"goal {goal['figure']} lacks a figure and is not pending")
        entry.update(typical="not measured", worst="not measured", where="", state="not measured",
                     reason=reason)
        return entry
    expression = re.sub(r"spec\.(\w+)", lambda match: repr(figures[match.group(1)]), goal["value"])
    if not re.fullmatch(r"[\d\s.eE+\-*/()a-z,]*", expression):
        raise DatasheetError(f"goal {goal['figure']}: cannot read {goal['value']!r}")
    value = eval(expression, {"__builtins__": {}}, {"abs": abs, "min": min, "max": max})
    entry.update(typical="", worst=with_unit(value, entry["unit"]), where="worst figures",
                 reason=reason)
    met = margin(dict(goal, name=goal["figure"]), value) >= 0
    entry["state"] = "met" if met else ("missed, pending" if reason else "missed")
    return entry


def cell_tables(cell_configs, cells_folder):
    rows = []
    for path in cell_configs:
        config = read_toml(path)
        name = os.path.splitext(os.path.basename(path))[0]
        values_path = os.path.join(cells_folder, name, "spec", "values.csv")
        specs = {spec["name"]: spec for spec in config.get("spec", [])}
        points = read_values(values_path, specs)
        for spec in config.get("spec", []):
            if spec["name"] not in points:
                raise DatasheetError(f"{values_path}: no line of row {spec['name']}")
            where, value = worst(spec, points[spec["name"]])
            typical = [point for point in points[spec["name"]] if point[0].split()[0] == TYPICAL]
            drawn = any("layout" in cell for cell in config.get("cell", []))
            rows.append({"cell": ", ".join(CELL_NAMES.get(cell["name"], cell["name"])
                                           for cell in config.get("cell", [])),
                         "about": spec.get("about", spec["name"]), "limit": limit_text(spec),
                         "unit": spec.get("unit", ""),
                         "typical": with_unit(typical[0][1], spec.get("unit", "")) if typical else "not run at tt",
                         "worst": with_unit(value, spec.get("unit", "")), "where": where,
                         "source": "extracted layout" if drawn else "schematic",
                         "state": "met" if margin(spec, value) >= 0 else "missed"})
    return rows


# DOCUMENT
def cell_list(cells):
    names = [CELL_NAMES.get(cell, cell) for cell in cells]
    if len(names) <= 1:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def escape(text):
    return text.replace("|", "\\|")


def spec_table(entries):
    lines = ["| Row | Limit | Typical (tt) | Worst | Where | Source | State |",
             "|---|---|---|---|---|---|---|"]
    for entry in entries:
        limit = f"{entry['limit']} {entry['unit']}".strip()
        lines.append(f"| {escape(entry['about'])} | {limit} | {entry['typical']} | {entry['worst']} | "
                     f"{entry['where']} | {entry['source']} | {entry['state']} |")
    return lines


def write(arguments):
    limits = read_toml(arguments.limits)
    config = read_toml(arguments.config)
    name = config.get("name", os.path.splitext(os.path.basename(arguments.config))[0])
    pending = read_pending(arguments.pending)
    specs = list(limits.get("spec", []))
    project = list(config.get("spec", []))
    known = {spec["name"]: spec for spec in specs + project}
    points = read_values(arguments.values, known)
    sources = bench_sources(config, arguments.config)
    corners = limits.get("corner", [])
    if not corners or not specs:
        raise DatasheetError(f"{arguments.limits}: no corners or no rows")

    entries = [describe_row(spec, points.get(spec["name"], []), pending, name, sources) for spec in specs]
    project_entries = [describe_row(spec, points.get(spec["name"], []), pending, name, sources)
                       for spec in project]
    worst_figures = {}
    for spec in specs + project:
        if spec["name"] in points:
            worst_figures[spec["name"]] = worst(spec, points[spec["name"]])[1]
    goals = [goal_entry(goal, worst_figures, pending, name) for goal in limits.get("goal", [])]
    cells = cell_tables(arguments.cell_config, arguments.cells) if arguments.cell_config else []
    plots = read_plots(arguments.plots) if arguments.plots else None

    vins = sorted({corner["vdd"] for corner in corners})
    temps = sorted({corner["temp"] for corner in corners})
    parameters = corners[0].get("params", {})
    vref = parameters.get("vref")
    ibias = parameters.get("ibias")
    if vref is None or ibias is None:
        raise DatasheetError(f"{arguments.limits}: the corners give no vref or ibias")
    period = read_clock(os.path.join(ROOT, "tb", "harness.spice"))

    out = []
    add = out.append
    add("# KUMREL datasheet")
    add("")
    add(f"Generated by `tools/datasheet.py` from the sign-off values of the {arguments.run}; do not edit.")
    if plots:
        add(f"Curves and the noise estimate from {plots['run'][0]}.")
    add("")
    add("KUMREL is a hybrid point-of-load LDO for the 1.2 V core domain of a SKY130 power-management chip.")
    add("A clocked digital loop of three StrongARM comparators, a 16-bit bidirectional thermometer register")
    add("and 16 PMOS power units answers large load steps, one unit per clock cycle. Inside the dead zone")
    add("from 1.14 to 1.22 V an output-pole-dominant analog loop (OTA, adaptive shunt buffer and the analog")
    add("power PMOS, PASSA) regulates alone and only sources current. Every block is transistors on the")
    add("kit's devices, and the controller is SystemVerilog co-simulated in ngspice.")
    add("")
    add("## Ports")
    add("")
    add("| Port | Direction | Function | Bench |")
    add("|---|---|---|---|")
    add(f"| VIN | supply | input supply | {format_number(vins[0])} to {format_number(vins[-1])} V, 50 mohm |")
    add("| VSS | supply | ground | |")
    add("| VREG | output | regulated 1.2 V | load and decoupling below |")
    add(f"| VREF | input | reference for the ladder | {format_number(vref)} V through 10 ohm |")
    add(f"| IBIAS | input | bias current, sunk into the OTA's bias diode | {format_number(ibias * 1e6)} uA |")
    add(f"| CLK | input | comparator and controller clock | {format_number(1e-6 / period)} MHz, 50 ps edges, 50 ohm |")
    add("| RST_N | input | active-low reset, low turns every unit off | released after 20 ns |")
    add("")
    add("The subcircuit is `kumrel_ldo VIN VSS VREG VREF IBIAS CLK RST_N` in `circuits/kumrel_ldo.spice`.")
    add("")
    add("## Operating conditions")
    add("")
    add("| Condition | Range |")
    add("|---|---|")
    add(f"| VIN | {format_number(vins[0])} to {format_number(vins[-1])} V |")
    add(f"| Temperature | {format_number(temps[0])} to {format_number(temps[-1])} C |")
    add("| Load | 0.1 to 10 mA |")
    add("| Decoupling on VREG | 500 pF of nfet_01v8 gate capacitance |")
    add(f"| Clock | {format_number(1e-6 / period)} MHz |")
    add(f"| Reference | {format_number(vref)} V |")
    add(f"| Bias | {format_number(ibias * 1e6)} uA |")
    add("")
    add("The rows are judged at these corners:")
    add("")
    add("| Corner | Process | VIN | Temperature | Resistors and capacitors |")
    add("|---|---|---|---|---|")
    for corner in corners:
        add(f"| {corner['name']} | {corner['process']} | {format_number(corner['vdd'])} V | "
            f"{format_number(corner['temp'])} C | {corner.get('res', 'typical')} |")
    add("")
    add("## Sources")
    add("")
    add("Each figure names its source. A row from an extracted core runs the drawn cells from their")
    add("C-only extraction and the others from their schematics, with the top's wire estimates between")
    add("blocks. signoff's own table marks such a row as met or missed \"on the schematic\" while any")
    add("cell of the configuration has no layout. The benches of the rows below use these netlists:")
    add("")
    add("| Bench | Source | Extracted layout | Schematic |")
    add("|---|---|---|---|")
    used = sorted({spec["figure"].split(".")[0] for spec in specs + project})
    for bench in used:
        kind, drawn, plain = sources.get(bench, (COMMAND_SOURCES.get(bench, "not built"), [], []))
        add(f"| `{bench}` | {kind} | {cell_list(drawn)} | {cell_list(plain)} |")
    add("")
    add("## Specification")
    add("")
    add("Typical is the worst point at tt, and worst the point with the least margin over every corner,")
    add("clock phase, VIN end and mismatch sample of the row. A stretch row gates nothing.")
    add("")
    out.extend(spec_table(entries + goals))
    add("")
    add("Project rows, which hold the design to its own budgets:")
    add("")
    out.extend(spec_table(project_entries))
    add("")
    notes = [entry for entry in entries + goals + project_entries if entry.get("reason")]
    if notes:
        add("Rows not measured or missed, with the reason listed in `signoff/pending`:")
        add("")
        for entry in notes:
            reason = entry["reason"][:1].upper() + entry["reason"][1:]
            add(f"- {escape(entry['about'])}: {entry['state']}. {reason.rstrip('.')}.")
        add("")
    if cells:
        add("## Drawn cells")
        add("")
        add("Each drawn cell also has a row of its own on the block alone, in its own configuration:")
        add("")
        add("| Cell | Row | Limit | Typical (tt) | Worst | Where | Source | State |")
        add("|---|---|---|---|---|---|---|---|")
        for row in cells:
            limit = f"{row['limit']} {row['unit']}".strip()
            add(f"| {row['cell']} | {escape(row['about'])} | {limit} | {row['typical']} | {row['worst']} | "
                f"{row['where']} | {row['source']} | {row['state']} |")
        add("")
    add("## Supply noise")
    add("")
    if plots:
        add(f"The output noise is an estimate from `.noise`, not a measurement: ngspice has no periodic noise")
        add("analysis and its devices are silent in transient. The estimate is the analog loop alone at its")
        add(f"operating point with a 5 mA load at tt, three units on, the analog share at "
            f"{float(plots['ishare_ua'][0]) / 1e3:.2f} mA and VREG at {float(plots['vreg_op_v'][0]):.4g} V")
        add("(`tb/noise.spice`). The clocked comparators, the controller and their sampling are not in it.")
        add(f"Integrated from 10 kHz to 100 MHz it is **{float(plots['noise_uvrms'][0]):.0f} uV rms** at VREG,")
        add(f"from {plots['run'][0]}.")
    else:
        add("Not measured: the output noise estimate from `.noise` comes from `make datasheet-plots`,")
        add("which was not run for this datasheet.")
    add("")
    add("## Curves")
    add("")
    if plots:
        add(f"From {plots['run'][0]}, through `signoff sim` on the same configuration.")
        add("")
    curves = [("Droop and recovery after the 0.2 to 5 mA step at tt and at the droop row's worst corner",
               "doc/plots/droop.png"),
              ("Loop gain and phase at 40 uA and at 95% of the full share, tt and the phase-margin row's "
               "worst corner", "doc/plots/loop_gain.png"),
              ("Unit current at every corner, both VIN ends, VREG 1.14 and 1.2 V", "doc/plots/unit_current.png"),
              ("Output noise density, estimate from .noise", "doc/plots/output_noise.png")]
    for title, path in curves + MODEL_PLOTS + LAYOUT_PLOTS:
        link = os.path.relpath(os.path.join(ROOT, path), os.path.dirname(os.path.abspath(arguments.out)))
        if os.path.exists(os.path.join(ROOT, path)):
            add(f"{title}:")
            add("")
            add(f"![{title}]({link})")
        else:
            add(f"{title}: not yet made (`{path}`).")
        add("")
    text = "\n".join(out).rstrip() + "\n"
    with open(arguments.out, "w") as handle:
        handle.write(text)


def read_clock(path):
    text = read_text(path)
    match = re.search(r"^\.param\s+tclk\s*=\s*([\d.]+)n\s*$", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no .param tclk in ns")
    return float(match.group(1)) * 1e-9


def main():
    parser = argparse.ArgumentParser(description="The datasheet from one sign-off run's values")
    parser.add_argument("values", help="spec/values.csv of the whole-circuit sign-off run")
    parser.add_argument("--run", required=True, help="the run, e.g. 'CI run of <hash>, .ci/run on a clean clone'")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "kumrel.limits.toml"))
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "kumrel.toml"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--cells", help="folder of the cell configurations' sign-off runs (NAME/spec/values.csv)")
    parser.add_argument("--cell-config", nargs="*", default=[], help="the cell configurations")
    parser.add_argument("--plots", help="plots.txt of make datasheet-plots")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    arguments = parser.parse_args()
    if arguments.cell_config and not arguments.cells:
        parser.error("--cell-config needs --cells")
    try:
        write(arguments)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
