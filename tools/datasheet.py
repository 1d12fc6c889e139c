"""The datasheet, doc/datasheet.md, from one sign-off run of the whole circuit.

Each row's state (met, missed, pending, stretch, goal) and its worst point are taken from
signoff's report.json of the run; the points at tt from the same run's spec/values.csv. The tool
judges nothing itself: it refuses a report or values file that is missing, unreadable, lacks a
check, an item or a note of a row, or disagrees with the other file.
"""

import argparse
import csv
import json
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
    "kumrel_unit_half": "half unit",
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
# Every verdict is signoff's: the state of a row is the status of its item in the spec check
# (its note for a stretch row, its items in the goals check for a goal), and the worst point and
# its place are what the item says. Nothing here compares a figure with a limit.
CHECK_STATES = {"pass", "fail", "error", "open", "n/a"}
ITEM_STATES = {"pass", "fail", "error"}
VERDICTS = {"PASS", "OPEN", "FAIL", "PARTIAL"}
RESULT_WORDS = {word + place for word in ("met", "missed", "measured", "not measured")
                for place in ("", " on the schematic")}
# signoff's text of a measured row: "VALUE [UNIT] (LIMITS) at WHERE[; N values from A to B[, K outside]]"
ROW_TEXT = re.compile(r"(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limits>[^()]*)\) at (?P<where>.+?)"
                      r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?")
# and of a bound of a goal: "VALUE [UNIT] (at least|at most BAR)"
GOAL_TEXT = re.compile(r"(?P<value>\S+)(?: \S+)? \((?:at least|at most) [^()]+\)")
NO_LAYOUT = re.compile(r".+ has no layout yet; (?P<result>.+)")


def read_report(path, name):
    """signoff's report.json of the run of configuration name, with the parts read here checked."""
    text = read_text(path)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report (no object at the top)")
    for key, kind in (("version", str), ("name", str), ("verdict", str), ("checks", dict),
                      ("figures", dict), ("not_run", list)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key} (or not a {kind.__name__})")
    if report["name"] != name:
        raise DatasheetError(f"{path} is the report of {report['name']!r}, not of {name!r}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is none of {', '.join(sorted(VERDICTS))}")
    for figure, value in report["figures"].items():
        if not is_number(value):
            raise DatasheetError(f"{path}: figure {figure} is {value!r}, not a number")
    return report


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_check(report, path, check):
    """One check's section of the report; it must have run, and each of its items must be readable."""
    if check in report["not_run"]:
        raise DatasheetError(f"{path}: the {check} check was not run (--only)")
    section = report["checks"].get(check)
    if not isinstance(section, dict):
        raise DatasheetError(f"{path}: no {check} check")
    if section.get("status") not in CHECK_STATES:
        raise DatasheetError(f"{path}: the {check} check has status {section.get('status')!r}")
    for key in ("items", "notes"):
        if not isinstance(section.get(key), list):
            raise DatasheetError(f"{path}: the {check} check has no {key} list")
    if not isinstance(section.get("figures"), dict):
        raise DatasheetError(f"{path}: the {check} check has no figures")
    for number, item in enumerate(section["items"], start=1):
        if not (isinstance(item, dict) and isinstance(item.get("name"), str) and isinstance(item.get("text"), str)):
            raise DatasheetError(f"{path}: item {number} of the {check} check has no name or text")
        if item.get("status") not in ITEM_STATES:
            raise DatasheetError(f"{path}: item {item['name']} of the {check} check has status "
                                 f"{item.get('status')!r}")
        if not isinstance(item.get("pending", ""), str):
            raise DatasheetError(f"{path}: item {item['name']} of the {check} check has a pending reason "
                                 f"that is not text")
        if item["name"] == "run" and item["status"] == "error":
            raise DatasheetError(f"{path}: the {check} check could not run: {item['text']}")
    for number, note in enumerate(section["notes"], start=1):
        if not isinstance(note, str):
            raise DatasheetError(f"{path}: note {number} of the {check} check is not text")
    for figure, entry in section["figures"].items():
        if not (isinstance(entry, dict) and is_number(entry.get("value"))):
            raise DatasheetError(f"{path}: figure {figure} of the {check} check has no number")
    return section


def one_item(section, path, check, name):
    found = [item for item in section["items"] if item["name"] == name]
    if len(found) != 1:
        raise DatasheetError(f"{path}: the {check} check has {len(found) or 'no'} items {name}, not one")
    return found[0]


def row_figure(section, path, name, text, unit):
    """The worst value and its place from the item's text, which must agree with the row's figure."""
    match = ROW_TEXT.fullmatch(text)
    if not match:
        return None
    try:
        value = float(match["value"])
    except ValueError:
        raise DatasheetError(f"{path}: row {name}: cannot read the value {match['value']!r} in {text!r}")
    if (match["unit"] or "") != unit:
        raise DatasheetError(f"{path}: row {name} is given in {match['unit'] or 'no unit'!r}, "
                             f"its limit in {unit!r}")
    figures = [section["figures"][key]["value"] for key in (f"spec.{name}", f"spec.{name}.schematic")
               if key in section["figures"]]
    if len(figures) != 1:
        raise DatasheetError(f"{path}: row {name} has a worst point and {len(figures) or 'no'} figures spec.{name}")
    if not math.isclose(figures[0], value, rel_tol=1e-6, abs_tol=1e-12):
        raise DatasheetError(f"{path}: row {name}: the text gives {value:g}, the figure {figures[0]:g}")
    return figures[0], match["where"]


def with_verdict(entry, figure, state, pending=None, said=None):
    """entry with signoff's worst point (or none), its state and the reasons for a row not met."""
    if figure:
        entry["worst"], entry["where"] = with_unit(figure[0], entry["unit"]), figure[1]
        entry["point"] = figure
    else:
        entry["worst"], entry["where"], entry["point"] = "not measured", "", None
    entry["state"] = state + (", pending" if pending else "")
    reasons = [text for text in (said, pending) if text]
    entry["reason"] = "; ".join(reasons) if reasons else None
    return entry


def row_verdict(spec, section, path, entry):
    """The row's state, worst point and reasons, as the spec check of the report gives them."""
    name, unit = spec["name"], spec.get("unit", "")
    if spec.get("stretch", False):
        prefix = f"stretch row {name}, "
        notes = [note for note in section["notes"] if note.startswith(prefix)]
        if len(notes) != 1:
            raise DatasheetError(f"{path}: the spec check has {len(notes) or 'no'} notes of stretch row {name}, not one")
        result, colon, text = notes[0][len(prefix):].partition(": ")
        if not colon or result not in RESULT_WORDS:
            raise DatasheetError(f"{path}: cannot read the note of stretch row {name}: {notes[0]!r}")
        if result.startswith("not measured"):
            return with_verdict(entry, None, "not measured, stretch (gates nothing)", said=text)
        figure = row_figure(section, path, name, text, unit)
        if figure is None:
            raise DatasheetError(f"{path}: cannot read the worst point of stretch row {name}: {text!r}")
        return with_verdict(entry, figure, f"{result}, stretch (gates nothing)")
    item = one_item(section, path, "spec", name)
    pending = item.get("pending")
    measured = f"spec.{name}" in section["figures"] or f"spec.{name}.schematic" in section["figures"]
    figure = row_figure(section, path, name, item["text"], unit)
    if item["status"] == "pass":
        if figure is None:
            raise DatasheetError(f"{path}: row {name} passed, but its text gives no worst point: {item['text']!r}")
        return with_verdict(entry, figure, "met")
    out_of_reach = ", out of reach" if item.get("may_stand") else ""
    if figure is not None:
        return with_verdict(entry, figure, "missed" + out_of_reach, pending)
    no_layout = NO_LAYOUT.fullmatch(item["text"])
    if no_layout and measured:
        schematic = one_item(section, path, "spec", f"{name}/schematic")
        figure = row_figure(section, path, name, schematic["text"], unit)
        if figure is None:
            raise DatasheetError(f"{path}: cannot read the worst point of {name}/schematic: {schematic['text']!r}")
        return with_verdict(entry, figure, f"missed: {no_layout['result']}, with no layout", pending)
    if measured and not item["text"].startswith("measured only at "):
        raise DatasheetError(f"{path}: row {name} has a figure, but its text gives no worst point: {item['text']!r}")
    return with_verdict(entry, None, "missed" if measured else "not measured", pending, item["text"])


def goal_verdict(goal, section, report, path, entry):
    """A goal's state from its items in the goals check: one item a bound, NAME/min and NAME/max for two."""
    name = goal["figure"]
    bounds = [bound for bound in ("min", "max") if bound in goal]
    items = [one_item(section, path, "goals", name if len(bounds) == 1 else f"{name}/{bound}") for bound in bounds]
    pending = "; ".join(dict.fromkeys(item["pending"] for item in items if item.get("pending"))) or None
    broken = [item for item in items if item["status"] == "error"]
    if broken:
        return with_verdict(entry, None, "not measured", pending, "; ".join(item["text"] for item in broken))
    if name not in report["figures"]:
        raise DatasheetError(f"{path}: goal {name} was judged, but the report has no figure {name}")
    value = report["figures"][name]
    for item in items:
        match = GOAL_TEXT.fullmatch(item["text"])
        if not match:
            raise DatasheetError(f"{path}: cannot read goal item {item['name']}: {item['text']!r}")
        try:
            given = float(match["value"])
        except ValueError:
            raise DatasheetError(f"{path}: goal item {item['name']}: cannot read the value {match['value']!r}")
        if not math.isclose(given, value, rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"{path}: goal item {item['name']} gives {given:g}, the figure {name} {value:g}")
    state = "met" if all(item["status"] == "pass" for item in items) else "missed"
    return with_verdict(entry, (value, "worst figures"), state, pending)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {format_number(spec['min'])}")
    if "max" in spec:
        parts.append(f"<= {format_number(spec['max'])}")
    if not parts:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return " and ".join(parts)


def format_number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{format_number(value)} {unit}".strip()


def typical_text(points, unit):
    """The least and greatest of a row's points at tt, as values.csv gives them."""
    typical = sorted(value for where, value in points if where.split()[0] == TYPICAL)
    if not typical:
        return "not run at tt"
    if typical[0] == typical[-1]:
        return with_unit(typical[0], unit)
    return f"{format_number(typical[0])} to {with_unit(typical[-1], unit)}"


def same_run(entry, points, name, values_path, report_path):
    """The report's worst point must be one of the row's points in values.csv, and a row that the
    report did not measure has none there."""
    if entry["point"] is None:
        if points and entry["state"].startswith("not measured"):
            raise DatasheetError(f"{values_path} has points of row {name}, which {report_path} did not "
                                 f"measure: the two are not of one run")
        return
    value, where = entry["point"]
    if not any(place == where and math.isclose(number, value, rel_tol=1e-6, abs_tol=1e-12)
               for place, number in points):
        raise DatasheetError(f"{values_path} has no point {value:g} at {where} of row {name}, which "
                             f"{report_path} gives as its worst: the two are not of one run")


def describe_row(spec, points, section, path, values_path, bench_source):
    bench = spec["figure"].split(".")[0]
    source = bench_source.get(bench, (COMMAND_SOURCES.get(bench, "not built"), [], []))[0]
    unit = spec.get("unit", "")
    entry = {"name": spec["name"], "about": spec.get("about", spec["name"]), "limit": limit_text(spec),
             "unit": unit, "source": source,
             "typical": typical_text(points, unit) if points else "not measured"}
    row_verdict(spec, section, path, entry)
    same_run(entry, points, spec["name"], values_path, path)
    return entry


def goal_entry(goal, section, report, path):
    entry = {"about": f"Goal `{goal['figure']}`: `{goal.get('value', goal['figure'])}`",
             "limit": limit_text(dict(goal, name=goal["figure"])), "unit": goal.get("unit", ""),
             "source": "model and transistors", "typical": ""}
    return goal_verdict(goal, section, report, path, entry)


def cell_tables(cell_configs, cells_folder):
    """Each drawn cell's rows from its own configuration's run in cells_folder/NAME/."""
    rows = []
    for config_path in cell_configs:
        config = read_toml(config_path)
        name = config.get("name", os.path.splitext(os.path.basename(config_path))[0])
        report_path = os.path.join(cells_folder, name, "report.json")
        values_path = os.path.join(cells_folder, name, "spec", "values.csv")
        report = read_report(report_path, name)
        section = read_check(report, report_path, "spec")
        specs = {spec["name"]: spec for spec in config.get("spec", [])}
        if not specs:
            raise DatasheetError(f"{config_path}: no rows")
        points = read_values(values_path, specs)
        drawn = any("layout" in cell for cell in config.get("cell", []))
        for spec in specs.values():
            unit = spec.get("unit", "")
            entry = {"cell": ", ".join(CELL_NAMES.get(cell["name"], cell["name"]) for cell in config.get("cell", [])),
                     "about": spec.get("about", spec["name"]), "limit": limit_text(spec), "unit": unit,
                     "typical": typical_text(points.get(spec["name"], []), unit) if spec["name"] in points
                     else "not measured",
                     "source": "extracted layout" if drawn else "schematic"}
            row_verdict(spec, section, report_path, entry)
            same_run(entry, points.get(spec["name"], []), spec["name"], values_path, report_path)
            rows.append(entry)
    return rows


# RUNS OUTSIDE THE SIGN-OFF
# Benches that no CI row runs (the comparator's and the ladder's) give the notes beside the rows.
# Each is a `signoff sim` run: FOLDER/spec/BENCH/CORNER.../run.log holds the deck's "name = value"
# lines.
ECHO = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


def bench_figures(folder, bench):
    """{run folder's name: {figure: value}} of a signoff sim run of bench."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise DatasheetError(f"{folder}: no runs of bench {bench} (looked in {base})")
    runs = {}
    for name in sorted(os.listdir(base)):
        figures = {}
        for line in read_text(os.path.join(base, name, "run.log")).splitlines():
            match = ECHO.fullmatch(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    continue
        runs[name] = figures
    if not runs:
        raise DatasheetError(f"{base}: no run folders")
    return runs


def run_figure(runs, run, name, folder):
    if run not in runs:
        raise DatasheetError(f"{folder}: no run {run} (runs: {', '.join(runs)})")
    if name not in runs[run]:
        raise DatasheetError(f"{folder}: run {run} printed no {name}")
    return runs[run][name]


def split_run(text, option):
    """'FOLDER=what made it' of an option."""
    folder, equals, said = text.partition("=")
    if not equals or not folder or not said:
        raise DatasheetError(f"{option} takes FOLDER=RUN, the folder and the run that made it: {text!r}")
    return folder, said


def rows_by_name(entries):
    return {entry["name"]: entry for entry in entries if "name" in entry}


def row_phrase(entry):
    return f"{entry['state']}, worst {entry['worst']} at {entry['where']}" if entry["point"] else entry["state"]


def psr_note(rows):
    """The PSR row's figures hold for the state that the psr bench reaches, started at 5 mA."""
    if "psr_stretch" not in rows:
        return ["Not given: the configuration has no row psr_stretch."]
    psr = rows["psr_stretch"]
    under = f", under {psr['worst']}," if psr["point"] else ""
    return ["PSR is given with the units that the loop reaches when started at 5 mA; after a 0.2 to",
            f"5 mA step it is lower{under} at ss_hot and ss_cold."]


def static_error_notes(rows):
    """The static error's rows together: the fixed loads, the trip hold and the ramp."""
    names = ["static_error", "static_error_corners", "static_error_trip", "ramp"]
    missing = [name for name in names if name not in rows]
    if missing:
        return [f"Not given: the configuration has no rows {', '.join(missing)}."]
    fixed, corners, trip, ramp = (rows[name] for name in names)
    return [
        "Static error is held to 36 mV at 0.1, 2 and 10 mA, each watched for 1 us: at tt with mismatch",
        f"over both VIN ends ({row_phrase(fixed)}) and at every corner at its own VIN with mismatch",
        f"({row_phrase(corners)}). Between those loads the analog path alone carries the most just",
        "under SAT's trip, reached from below; the steady deck finds each corner's own trip and holds",
        f"95% of it at VIN 1.98 V, the worse end, with mismatch ({row_phrase(trip)}). The ramp row",
        f"crosses every load from 0.1 to 10 mA in 3 us ({row_phrase(ramp)}).",
    ]


def quiescent_notes(rows, comparator):
    """The quiescent row with MID idle, and the figure with MID clocked from the comparator bench."""
    if "quiescent" not in rows:
        return ["Not given: the configuration has no quiescent row."]
    entry = rows["quiescent"]
    lines = ["The quiescent row is measured with MID idle: at 0.1 mA SAT is low, and MID's clock is",
             "gated with SAT, as the reference's comparison stage is clocked only with the register."]
    if not comparator:
        lines.append("The figure with MID clocked is not given: no comparator bench run was named.")
        return lines
    folder, said = comparator
    runs = bench_figures(folder, "comparator")
    mid = run_figure(runs, "tt", "ivin_1220_ua", folder)
    if not entry["point"]:
        lines.append(f"MID, clocked, draws {mid:.1f} uA ({said}); the row was not measured.")
        return lines
    total = entry["point"][0] + mid
    lines += [f"Clocked, MID draws {mid:.1f} uA at tt (the coarse cell's VIN current at 200 MHz, 1.22 V",
              f"common mode, comparator bench, {said}), so the quiescent current with all three",
              f"comparators clocked is about {total:.1f} uA, an estimate by sum, against the row's",
              f"{entry['worst']}."]
    return lines


def reference_notes(ladder):
    """VREF's input current and the largest source impedance for 1 mV at every tap (ladder bench)."""
    if not ladder:
        return ["Not given: no ladder bench run was named."]
    folder, said = ladder
    runs = bench_figures(folder, "ladder")
    current = max(run_figure(runs, run, "vref_input_ua", folder) for run in runs)
    impedance = min(run_figure(runs, run, "vref_rmax_ohm", folder) for run in runs)
    where = ", ".join(runs)
    return [f"The reference must supply {current:.1f} uA into VREF and hold every tap within 1 mV with a",
            f"source impedance of at most {impedance:.0f} ohm: the largest current and the smallest",
            f"impedance over {where} ({said}, ladder bench, comparators clocked at 200 MHz). Every",
            "bench drives VREF through 10 ohm."]


def estimate_notes(path):
    """The 3 sigma static error from the block benches' offsets: the summary line of its document."""
    if not path:
        return ["Not given: no estimate document was named."]
    text = read_text(path)
    lines = [line[len("Summary: "):] for line in text.splitlines() if line.startswith("Summary: ")]
    if len(lines) != 1:
        raise DatasheetError(f"{path}: {len(lines) or 'no'} 'Summary: ' lines, not one")
    return [lines[0], f"(`{os.path.relpath(path, ROOT)}`; an estimate from block benches, not a row.)"]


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
    specs = list(limits.get("spec", []))
    project = list(config.get("spec", []))
    corners = limits.get("corner", [])
    if not corners or not specs:
        raise DatasheetError(f"{arguments.limits}: no corners or no rows")
    known = {spec["name"]: spec for spec in specs + project}
    report = read_report(arguments.report, name)
    spec_check = read_check(report, arguments.report, "spec")
    values = arguments.values or os.path.join(os.path.dirname(arguments.report), "spec", "values.csv")
    points = read_values(values, known)
    sources = bench_sources(config, arguments.config)

    entries = [describe_row(spec, points.get(spec["name"], []), spec_check, arguments.report, values, sources)
               for spec in specs]
    project_entries = [describe_row(spec, points.get(spec["name"], []), spec_check, arguments.report, values,
                                    sources) for spec in project]
    goal_list = limits.get("goal", []) + config.get("goal", [])
    goal_check = read_check(report, arguments.report, "goals") if goal_list else None
    goals = [goal_entry(goal, goal_check, report, arguments.report) for goal in goal_list]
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
    add(f"Generated by `tools/datasheet.py` from the sign-off report of the {arguments.run} (signoff "
        f"{report['version']}, verdict {report['verdict']}); do not edit.")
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
    add("Each state is signoff's verdict on the row in the run's report, and worst and where are the")
    add("point that it gives, the one with the least margin over every corner, clock phase, VIN end and")
    add("mismatch sample of the row. Typical is the least and the greatest of the row's points at tt in")
    add("the run's values. A stretch row gates nothing.")
    add("")
    out.extend(spec_table(entries + goals))
    add("")
    out.extend(psr_note(rows_by_name(entries)))
    add("")
    if project_entries:
        add("Project rows, which hold the design to its own budgets:")
        add("")
        out.extend(spec_table(project_entries))
        add("")
    notes = [entry for entry in entries + goals + project_entries
             if entry["reason"] or not (entry["state"].startswith("met") or "stretch" in entry["state"])]
    if notes:
        add("Rows not measured or missed, with what signoff said and the reason listed in `signoff/pending`:")
        add("")
        for entry in notes:
            reason = entry["reason"] or "not listed in signoff/pending"
            reason = reason[:1].upper() + reason[1:]
            add(f"- {escape(entry['about'])}: {entry['state']}. {escape(reason).rstrip('.')}.")
        add("")
    rows = rows_by_name(entries + project_entries)
    add("## Static error")
    add("")
    out.extend(static_error_notes(rows))
    add("")
    add("Three sigma of offset:")
    out.extend(estimate_notes(arguments.estimate))
    add("")
    add("## Quiescent current")
    add("")
    out.extend(quiescent_notes(rows, split_run(arguments.comparator_run, "--comparator-run")
                               if arguments.comparator_run else None))
    add("")
    add("## Reference")
    add("")
    out.extend(reference_notes(split_run(arguments.ladder_run, "--ladder-run") if arguments.ladder_run else None))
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
    parser = argparse.ArgumentParser(description="The datasheet from one sign-off run's report and values")
    parser.add_argument("report", help="report.json of the whole circuit's sign-off run, "
                                       "e.g. build/signoff/kumrel/report.json")
    parser.add_argument("--values", help="that run's spec/values.csv (default: beside the report)")
    parser.add_argument("--run", required=True, help="the run, e.g. 'CI run of <hash>, .ci/run on a clean clone'")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "kumrel.limits.toml"))
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "kumrel.toml"))
    parser.add_argument("--cells", help="folder of the cell configurations' sign-off runs "
                                        "(NAME/report.json and NAME/spec/values.csv)")
    parser.add_argument("--cell-config", nargs="*", default=[], help="the cell configurations")
    parser.add_argument("--plots", help="plots.txt of make datasheet-plots")
    parser.add_argument("--comparator-run", help="FOLDER=RUN: a signoff sim run of the comparator bench "
                                                 "at tt, for the quiescent current with MID clocked")
    parser.add_argument("--ladder-run", help="FOLDER=RUN: a signoff sim run of the ladder bench, for the "
                                             "reference's current and source impedance")
    parser.add_argument("--estimate", help="the 3 sigma static-error estimate (make static-estimate)")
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
