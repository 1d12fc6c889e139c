import argparse
import csv
import glob
import io
import os
import re
import resource
import subprocess
import sys
import time

# One BLAS thread: the arrays are small and the cores are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from droop import find_step  # noqa: E402
from waveform import WaveformError, read_waveform  # noqa: E402

CONFIG = "signoff/kumrel.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CORES = 2
PNG_MAX = 60_000
DPI = 100
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# The noise deck is no row, so it gets a configuration of its own in build/, never in signoff/
NOISE_CONFIG = """include = "{config}"

[[bench]]
name = "noise"
deck = "tb/noise.spice"
"""


class PlotError(Exception):
    pass


# WORST POINTS OF A SIGN-OFF RUN
def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if not rows or "row" not in rows[0] or "where" not in rows[0] or "value" not in rows[0]:
        raise PlotError(f"{path}: not a signoff values.csv (no row, where and value columns)")
    return rows


def worst_point(rows, row_name, largest, path):
    """Corner and parameters of the worst point of one row."""
    points = []
    for row in rows:
        if row["row"] != row_name:
            continue
        try:
            points.append((float(row["value"]), row["where"]))
        except ValueError:
            raise PlotError(f"{path}: row {row_name} has value {row['value']!r}")
    if not points:
        raise PlotError(f"{path}: no line of row {row_name}")
    value, where = max(points) if largest else min(points)
    return parse_where(where, path), value


def parse_where(where, path):
    fields = where.split()
    if not fields or fields[0] not in CORNERS:
        raise PlotError(f"{path}: unknown corner in {where!r}")
    parameters = {}
    for field in fields[1:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise PlotError(f"{path}: cannot read {field!r} in {where!r}")
        parameters[name] = value
    return fields[0], parameters


# SIMULATIONS
class Job:
    def __init__(self, name, arguments, cores, out):
        self.name = name
        self.arguments = arguments
        self.cores = cores
        self.out = out
        self.process = None
        self.log = None


def run_jobs(jobs):
    """signoff sim calls, at most CORES simulations at once."""
    pending = list(jobs)
    running = []
    failed = []
    while pending or running:
        while pending and sum(job.cores for job in running) + pending[0].cores <= CORES:
            job = pending.pop(0)
            os.makedirs(os.path.dirname(job.out), exist_ok=True)
            job.log = open(job.out + ".log", "w")
            command = ["signoff", "sim"] + job.arguments + ["-j", str(job.cores), "--out", job.out]
            print(" ".join(command), flush=True)
            job.process = subprocess.Popen(command, stdout=job.log, stderr=subprocess.STDOUT)
            running.append(job)
        time.sleep(1)
        for job in list(running):
            if job.process.poll() is None:
                continue
            running.remove(job)
            job.log.close()
            with open(job.out + ".log") as handle:
                print(handle.read().rstrip(), flush=True)
            if job.process.returncode != 0:
                failed.append(f"{job.name} (exit {job.process.returncode}, log {job.out}.log)")
    if failed:
        raise PlotError("signoff sim failed: " + ", ".join(failed))


def run_folder(out, bench, corner, parameters):
    """The one run folder of a bench at a corner with exactly these parameters."""
    found = []
    for folder in glob.glob(os.path.join(out, "spec", bench, corner + "*")):
        rest = os.path.basename(folder)[len(corner):]
        fields = rest.lstrip("_").split("_") if rest else []
        if len(fields) % 2:
            continue
        if same_parameters(dict(zip(fields[0::2], fields[1::2])), parameters):
            found.append(folder)
    if len(found) != 1:
        raise PlotError(f"{len(found)} run folders of {bench} at {corner} {parameters} under {out}")
    return found[0]


def same_parameters(first, second):
    """Equal names and values, numbers compared as numbers (signoff writes atfull=1 as 1.0)."""
    if set(first) != set(second):
        return False
    for name, value in first.items():
        try:
            if float(value) != float(second[name]):
                return False
        except ValueError:
            if value != second[name]:
                return False
    return True


def read_figures(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def figure(figures, name, folder):
    if name not in figures:
        raise PlotError(f"{folder}/run.log prints no {name}")
    return figures[name]


def save(fig, path):
    # A 64-colour palette keeps each PNG small enough to commit
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > PNG_MAX:
        raise PlotError(f"{path} is {size} bytes, over {PNG_MAX}")
    print(f"wrote {path} ({size} bytes)")


def label(corner, parameters):
    words = [corner]
    if "phase" in parameters:
        words.append(f"phase {parameters['phase']}")
    if "vdd" in parameters:
        words.append(f"VIN {parameters['vdd']} V")
    return ", ".join(words)


# CURVES
def plot_droop(points, path):
    """points: corner, parameters and the folder that the droop run went into."""
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.4))
    for corner, parameters, out in points:
        folder = run_folder(out, "droop", corner, parameters)
        waveform = read_waveform(os.path.join(folder, "droop.txt"), ["time", "vreg", "iload", "nunits"])
        step = find_step(waveform["time"], waveform["iload"])
        time_ns = (waveform["time"] - step) * 1e9
        window = time_ns >= -50
        name = label(corner, parameters)
        axes[0].plot(time_ns[window], waveform["vreg"][window], linewidth=1, label=name)
        axes[1].plot(time_ns[window], waveform["iload"][window] * 1e3, linewidth=1, label=name)
        axes[2].plot(time_ns[window], waveform["nunits"][window], linewidth=1, label=name)
    for level in (1.14, 1.2, 1.22):
        axes[0].axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("VREG (V)")
    axes[1].set_ylabel("Load (mA)")
    axes[2].set_ylabel("Units on")
    axes[2].set_xlabel("Time after the load step (ns)")
    axes[0].legend(fontsize=8, loc="lower right")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    fig.suptitle("0.2 to 5 mA step in 1 ns", fontsize=10)
    fig.tight_layout()
    save(fig, path)


def plot_loop(corners, out, path):
    fig, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    summary = []
    for style, corner in zip(("-", "--"), corners):
        for colour, parameters, name in (("tab:blue", {"atfull": "0", "ishare": "4e-05"}, "lowest share of the row"),
                                         ("tab:red", {"atfull": "1", "ishare": "4e-05"}, "95% of full share")):
            folder = run_folder(out, "loop", corner, parameters)
            figures = read_figures(folder)
            margin = figure(figures, "pm_deg", folder)
            share = figure(figures, "ishare_ua", folder)
            if margin <= 0:
                raise PlotError(f"{folder}: the loop is not active (pm_deg = {margin})")
            curve = read_waveform(os.path.join(folder, "loop.txt"), ["frequency", "gain", "phase"])
            amount = f"{share:.0f} uA" if share < 1000 else f"{share / 1e3:.2f} mA"
            text = f"{corner}, {amount} ({name}), PM {margin:.1f} deg"
            for axis, values in zip(axes, (curve["gain"], curve["phase"])):
                axis.semilogx(curve["frequency"], values, style, color=colour, linewidth=1, label=text)
            summary.append((corner, name, share, margin, figure(figures, "ugb_hz", folder)))
    axes[0].axhline(0, color="grey", linewidth=0.6, linestyle="--")
    axes[1].axhline(-180, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("Loop gain (dB)")
    axes[1].set_ylabel("Phase (deg)")
    axes[1].set_xlabel("Frequency (Hz)")
    axes[0].legend(fontsize=7, loc="lower left")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    fig.suptitle("Analog loop, units off, Tian probe at the OTA input", fontsize=10)
    fig.tight_layout()
    save(fig, path)
    return summary


def plot_units(out, path):
    columns = [("vin162_1140", "VIN 1.62 V, VREG 1.14 V"), ("vin162_1200", "VIN 1.62 V, VREG 1.2 V"),
               ("vin198_1140", "VIN 1.98 V, VREG 1.14 V"), ("vin198_1200", "VIN 1.98 V, VREG 1.2 V")]
    table = {}
    for corner in CORNERS:
        folder = run_folder(out, "unit", corner, {})
        figures = read_figures(folder)
        table[corner] = [figure(figures, f"iu_{key}_ua", folder) for key, _ in columns]
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    width = 0.2
    positions = np.arange(len(CORNERS))
    for index, (_, name) in enumerate(columns):
        axis.bar(positions + (index - 1.5) * width, [table[corner][index] for corner in CORNERS],
                 width, label=name)
    axis.axhline(625, color="grey", linewidth=0.8, linestyle="--", label="a sixteenth of 10 mA")
    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("Unit current (uA)")
    axis.set_ylim(0, 1.4 * max(max(values) for values in table.values()))
    axis.legend(fontsize=7, loc="upper left", ncol=3)
    axis.grid(True, axis="y", linewidth=0.3)
    fig.suptitle("One power unit, gate at VSS", fontsize=10)
    fig.tight_layout()
    save(fig, path)
    return table, [name for _, name in columns]


def plot_noise(out, path):
    folder = run_folder(out, "noise", "tt", {})
    figures = read_figures(folder)
    total = figure(figures, "noise_uvrms", folder)
    ratio = figure(figures, "resistor_noise_ratio", folder)
    if total <= 0:
        raise PlotError(f"{folder}: the analog loop is not active at the noise point")
    if abs(ratio - 1) > 0.1:
        raise PlotError(f"{folder}: res_high_po noise is {ratio:.3g} of its thermal noise in .noise")
    spectrum = read_waveform(os.path.join(folder, "noise.txt"), ["frequency", "density"])
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.loglog(spectrum["frequency"], spectrum["density"] * 1e9, linewidth=1)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("VREG noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    fig.suptitle(f"Output noise estimate from .noise, tt, 5 mA: {total:.0f} uV rms, 10 kHz to 100 MHz",
                 fontsize=10)
    fig.tight_layout()
    save(fig, path)
    return figures


def describe_tree():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise PlotError("cannot read the commit with git describe")
    commit = result.stdout.strip()
    if commit.endswith("-dirty"):
        return f"commit {commit[:-6]} with uncommitted changes"
    return f"commit {commit}"


def main():
    parser = argparse.ArgumentParser(description="Benches and PNGs behind the datasheet's curves")
    parser.add_argument("--values", required=True, help="values.csv of the sign-off run the worst corners come from")
    parser.add_argument("--out", default="build/datasheet", help="folder for the runs")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNGs")
    parser.add_argument("--no-run", action="store_true", help="plot the runs already in --out")
    arguments = parser.parse_args()
    started = time.time()
    try:
        run = describe_tree()
        rows = read_values(arguments.values)
        (tt_corner, tt_droop), _ = worst_point(rows, "droop_typical", True, arguments.values)
        (droop_corner, droop_worst), _ = worst_point(rows, "droop", True, arguments.values)
        (margin_corner, _), _ = worst_point(rows, "phase_margin", False, arguments.values)
        droop_points = [(tt_corner, tt_droop)]
        if (droop_corner, droop_worst) != (tt_corner, tt_droop):
            droop_points.append((droop_corner, droop_worst))
        loop_corners = ["tt"] + ([margin_corner] if margin_corner != "tt" else [])

        os.makedirs(arguments.out, exist_ok=True)
        os.makedirs(arguments.plots, exist_ok=True)
        noise_config = os.path.join(arguments.out, "kumrel_datasheet.toml")
        with open(noise_config, "w") as handle:
            handle.write(NOISE_CONFIG.format(config=CONFIG))

        # BENCHES
        jobs = []
        for corner, parameters in droop_points:
            at = [item for name, value in parameters.items() for item in ("--at", f"{name}={value}")]
            jobs.append(Job(f"droop {corner}", [CONFIG, "droop", "--corner", corner, "--samples", "0"] + at,
                            1, os.path.join(arguments.out, f"droop_{corner}")))
        jobs.append(Job("loop", [CONFIG, "loop", "--corner", ",".join(loop_corners), "--samples", "0",
                                 "--at", "ishare=4e-05", "--at", "atfull=0,1"],
                        2, os.path.join(arguments.out, "loop")))
        jobs.append(Job("unit", [CONFIG, "unit", "--corner", ",".join(CORNERS), "--samples", "0"],
                        2, os.path.join(arguments.out, "unit")))
        jobs.append(Job("noise", [noise_config, "noise", "--corner", "tt", "--samples", "0"],
                        1, os.path.join(arguments.out, "noise")))
        if not arguments.no_run:
            run_jobs(jobs)

        # PLOTS
        droop_runs = [(corner, parameters, os.path.join(arguments.out, f"droop_{corner}"))
                      for corner, parameters in droop_points]
        plot_droop(droop_runs, os.path.join(arguments.plots, "droop.png"))
        loop = plot_loop(loop_corners, os.path.join(arguments.out, "loop"),
                         os.path.join(arguments.plots, "loop_gain.png"))
        units, unit_columns = plot_units(os.path.join(arguments.out, "unit"),
                                         os.path.join(arguments.plots, "unit_current.png"))
        noise = plot_noise(os.path.join(arguments.out, "noise"),
                           os.path.join(arguments.plots, "output_noise.png"))
    except (PlotError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # SUMMARY FOR THE DATASHEET
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    summary = os.path.join(arguments.out, "plots.txt")
    with open(summary, "w") as handle:
        handle.write(f"run = make datasheet-plots on {run}, {time.strftime('%Y-%m-%d')}\n")
        handle.write(f"droop_points = {'; '.join(label(c, p) for c, p in droop_points)}\n")
        for corner, name, share, margin, ugb in loop:
            handle.write(f"loop = {corner}; {name}; {share:.1f} uA; {margin:.2f} deg; {ugb / 1e6:.2f} MHz\n")
        for corner in CORNERS:
            handle.write(f"unit = {corner}; " + "; ".join(f"{value:.0f}" for value in units[corner]) + "\n")
        handle.write(f"unit_columns = {'; '.join(unit_columns)}\n")
        for name in ("noise_uvrms", "vreg_op_v", "ishare_ua", "resistor_noise_ratio"):
            handle.write(f"{name} = {noise[name]:.6g}\n")
        handle.write(f"cpu_s = {cpu:.0f}\n")
        handle.write(f"wall_s = {time.time() - started:.0f}\n")
    print(f"wrote {summary}")
    print(f"datasheet plots CPU: {cpu:.0f} s (user and system of every child), wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
