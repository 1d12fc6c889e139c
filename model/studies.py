import argparse
import copy
import glob
import os
import sys

# One BLAS thread: the arrays are small and the cores are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kumrel  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PHASES = [0, 0.25, 0.5, 0.75]
ZONE_LOW, ZONE_HIGH, STATIC_LIMIT = 1.14, 1.22, 36e-3
# Coarser integration for the long sweeps: still 50 steps in the fastest time constant (1 ns)
SWEEP_STEP = 20e-12


def plot_module():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def save(figure, name):
    path = os.path.join(ROOT, "doc", "plots", f"model_{name}.png")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path, dpi=90)
    # A 64-colour palette keeps the PNG small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > 60e3:
        raise kumrel.ModelError(f"{path} is {size / 1e3:.0f} kB, over 60 kB")
    return os.path.relpath(path, os.path.join(ROOT, "doc"))


def write(name, text):
    with open(os.path.join(ROOT, "doc", f"model_{name}.md"), "w") as handle:
        handle.write(text)


def source_line(parameters, path):
    generated = parameters.get("generated_by", {})
    return (f"Parameters: `{os.path.relpath(path, ROOT)}`, written by `{generated.get('command', '?')}` "
            f"(bench `{generated.get('bench', '?')}`, corner {generated.get('corner', '?')}, "
            f"VIN {generated.get('vdd', '?')} V, tree {generated.get('tree', '?')}).")


def with_zone(parameters, width):
    """The dead zone scaled about 1.2 V, keeping its 3:1 split (1.14 and 1.22 V at 80 mV)."""
    changed = copy.deepcopy(parameters)
    comparators = changed["comparators"]
    middle = comparators["tap_120_v"]
    comparators["tap_114_v"] = middle - 0.75 * width
    comparators["tap_122_v"] = middle + 0.25 * width
    return changed


def with_clock(parameters, period_ns):
    changed = copy.deepcopy(parameters)
    changed["clock"]["period_ns"] = period_ns
    changed["clock"]["first_rise_ns"] = period_ns / 2
    return changed


def steady_shifts(loop, load_ma, stop=1.2e-6, watch=0.4e-6):
    """Register moves and VREG peak-to-peak in the last watch of a run held at one load."""
    waveform, rows = loop.run(lambda t: load_ma * 1e-3, stop, start_vreg=1.2)
    start = stop - watch
    cycles = [row for row in rows if row["cycle"] * loop.period >= start]
    moves = sum(1 for before, after in zip(cycles, cycles[1:])
                if (before["en"], before["half"]) != (after["en"], after["half"]))
    window = waveform["time"] >= start
    ripple = float(np.ptp(waveform["vreg"][window]))
    return moves, ripple, waveform


# STABILITY MAP

def stability(parameters, path):
    periods = [2.5, 3.33, 5.0, 10.0, 20.0]
    widths = [0, 10, 20, 40, 80, 120]
    loads = [0.5, 2.0, 5.0]
    moves = np.zeros((len(widths), len(periods)))
    ripple = np.zeros_like(moves)
    failures = []
    for row, width in enumerate(widths):
        for column, period in enumerate(periods):
            try:
                changed = with_clock(with_zone(parameters, width * 1e-3), period)
                loop = kumrel.Loop(changed, time_step=SWEEP_STEP)
                results = [steady_shifts(loop, load) for load in loads]
                moves[row, column] = max(result[0] for result in results)
                ripple[row, column] = max(result[1] for result in results) * 1e3
            except kumrel.ModelError as error:
                moves[row, column] = ripple[row, column] = np.nan
                failures.append(f"{width} mV, {1e3 / period:.0f} MHz: {error}")

    plt = plot_module()
    figure, axis = plt.subplots(figsize=(5, 3.2))
    image = axis.imshow(np.log10(1 + moves), origin="lower", aspect="auto", cmap="viridis")
    axis.set_xticks(range(len(periods)), [f"{1e3 / p:.0f}" for p in periods])
    axis.set_yticks(range(len(widths)), [str(w) for w in widths])
    for row in range(len(widths)):
        for column in range(len(periods)):
            text = "x" if np.isnan(moves[row, column]) else f"{moves[row, column]:.0f}"
            axis.text(column, row, text, ha="center", va="center", color="w")
    axis.set_xlabel("clock (MHz)")
    axis.set_ylabel("dead zone (mV)")
    axis.set_title("register moves in 400 ns of steady state (0 = settled)")
    figure.colorbar(image, label="log10(1 + moves)")
    figure.tight_layout()
    plot = save(figure, "stability_map")

    lines = ["# Loop model: stability against clock rate and dead zone", "",
             "We hold the loop at 0.5, 2 and 5 mA for 1.2 us and count the register's moves and the",
             "peak-to-peak VREG over the last 400 ns; a settled loop moves no unit. The dead zone is",
             "scaled about the 1.2 V tap with its 3:1 split (the design's 80 mV is 1.14 to 1.22 V),",
             "and the clock period changes the comparators' and the register's edges alike. The",
             "analog path is as measured at the corner.", "", source_line(parameters, path),
             "Command: `make model-stability`.", "",
             "| Dead zone (mV) | " + " | ".join(f"{1e3 / p:.0f} MHz" for p in periods) + " |",
             "|---|" + "---|" * len(periods)]
    for row, width in enumerate(widths):
        cells = ["failed" if np.isnan(moves[row, c]) else f"{moves[row, c]:.0f} moves, {ripple[row, c]:.1f} mV"
                 for c in range(len(periods))]
        lines.append(f"| {width} | " + " | ".join(cells) + " |")
    lines += ["", f"![Stability map]({plot})", ""]
    lines += ["Failures: " + ("none." if not failures else "")] + [f"- {failure}" for failure in failures]
    write("stability_map", "\n".join(lines) + "\n")
    return not failures


# LIMIT CYCLE

def limit_cycle(parameters, path):
    lines = ["# Loop model: the limit cycle with no dead zone", "",
             "With LO and HI both at MID's threshold the clocked loop cannot rest between two unit",
             "counts, so it cycles. We hold 2 mA for 2 us and read the last 1 us: the amplitude is",
             "VREG's peak-to-peak and the period is the mean spacing of its upward crossings of its",
             "own mean. The hybrid keeps the analog path; the digital-only case drops it.", "",
             source_line(parameters, path), "Command: `make model-limit-cycle`.", "",
             "| Case | Amplitude (mV) | Period (ns) | Register moves a microsecond |", "|---|---|---|---|"]
    plt = plot_module()
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 3.6), sharex=True)
    failures = []
    for label, analog in (("hybrid, no dead zone", True), ("digital only, no dead zone", False)):
        try:
            loop = kumrel.Loop(parameters, zone=False, analog=analog, time_step=SWEEP_STEP)
            moves, amplitude, waveform = steady_shifts(loop, 2.0, stop=2e-6, watch=1e-6)
            window = waveform["time"] >= 1e-6
            time, vreg = waveform["time"][window], waveform["vreg"][window]
            mean = vreg.mean()
            ups = time[1:][(vreg[:-1] < mean) & (vreg[1:] >= mean)]
            period = float(np.mean(np.diff(ups))) * 1e9 if len(ups) > 2 else float("nan")
            lines.append(f"| {label} | {amplitude * 1e3:.2f} | {period:.1f} | {moves} |")
            axes[0].plot((time - 1e-6) * 1e9, vreg * 1e3, lw=0.8, label=label)
            axes[1].plot((time - 1e-6) * 1e9, waveform["units"][window], lw=0.8, label=label)
        except kumrel.ModelError as error:
            failures.append(f"{label}: {error}")
            lines.append(f"| {label} | failed | | |")
    axes[0].set_ylabel("VREG (mV)")
    axes[1].set_ylabel("units on")
    axes[1].set_xlabel("time in the last microsecond (ns)")
    axes[0].set_xlim(0, 200)
    axes[0].legend(loc="upper right")
    figure.tight_layout()
    plot = save(figure, "limit_cycle")
    lines += ["", "The plot shows the first 200 ns of the window.", "", f"![Limit cycle]({plot})", ""]
    lines += ["Failures: " + ("none." if not failures else "")] + [f"- {failure}" for failure in failures]
    write("limit_cycle", "\n".join(lines) + "\n")
    return not failures


# ITAE AT EVERY CORNER

def corner_files(folder, vdd):
    found = {}
    for corner in CORNERS:
        paths = sorted(glob.glob(os.path.join(folder, "spec", "model", f"{corner}_*vdd_{vdd}*", "model_params.json")))
        found[corner] = paths[0] if paths else None
    return found


def trees_line(trees):
    """Which trees the model bench ran on, from each parameter file's generated_by."""
    return "Parameter files written on tree " + (", ".join(sorted(trees)) if trees else "(none read)") + "."


def itae_study(folder):
    lines = ["# Loop model: ITAE of the specified step at every corner", "",
             "The 0.2 to 5 mA step in 1 ns at VIN 1.62 V, at each clock phase, on the model",
             "parameterised by the `model` bench at each corner. ITAE is the integral of",
             "(t - step) |VREG - final value| from the step to the end of the run, in V ns^2; the",
             "final value is droop.py's mean of the last 200 ns.", "",
             f"Command: `make model-itae` (parameters from `{os.path.relpath(folder, ROOT)}`, written by",
             "`signoff sim signoff/kumrel.toml model` at the five corners, VIN 1.62 V).", "",
             "| Corner | Phase | Droop (mV) | Recovery (ns) | Settling (ns) | Zone exits | ITAE (V ns^2) |",
             "|---|---|---|---|---|---|---|"]
    failures, worst, trees = [], {}, set()
    for corner, path in corner_files(folder, 1.62).items():
        if path is None:
            failures.append(f"{corner}: no model_params.json from the model bench")
            lines.append(f"| {corner} | | failed: no parameters | | | | |")
            continue
        try:
            parameters = kumrel.load_parameters(path)
            trees.add(parameters.get("generated_by", {}).get("tree", "?"))
            for phase in PHASES:
                values = dict(kumrel.droop_figures(parameters, phase))
                worst[corner] = max(worst.get(corner, 0), values["itae"])
                lines.append(f"| {corner} | {phase} | {values['droop_mv']:.1f} | {values['t_recover_ns']:.1f} | "
                             f"{values['t_settle_ns']:.1f} | {values['zone_exits']} | {values['itae']:.1f} |")
        except kumrel.ModelError as error:
            failures.append(f"{corner}: {error}")
            lines.append(f"| {corner} | | failed: {error} | | | | |")

    plt = plot_module()
    figure, axis = plt.subplots(figsize=(4.5, 2.6))
    names = list(worst)
    axis.bar(names, [worst[name] for name in names], color="tab:blue")
    axis.set_ylabel("worst ITAE over phase (V ns^2)")
    axis.set_title("Specified step, VIN 1.62 V, model")
    figure.tight_layout()
    plot = save(figure, "itae")
    lines += ["", trees_line(trees), "", f"![ITAE by corner]({plot})", ""]
    lines += ["Failures: " + ("none." if not failures else "")] + [f"- {failure}" for failure in failures]
    write("itae", "\n".join(lines) + "\n")
    return not failures


# STATIC ERROR AND C1 TO C3

def load_sweep(loop, low=0.1, high=10.0, step=0.05, hold=120e-9):
    """Load in 50 uA steps up and then down, each held; VREG, share and units at each hold's end."""
    levels = np.round(np.arange(low, high + step / 2, step), 4)
    path = np.concatenate([levels, levels[::-1][1:]])
    edges = [(index * hold, level) for index, level in enumerate(path)]

    def load(t):
        index = min(int(t / hold), len(path) - 1)
        return path[index] * 1e-3

    waveform, rows = loop.run(load, len(path) * hold, record_step=hold / 4)
    time = waveform["time"]
    ends = [(index + 1) * hold - 1e-12 for index in range(len(path))]
    vreg = np.interp(ends, time, waveform["vreg"])
    share = np.interp(ends, time, waveform["share"])
    units = np.interp(ends, time, waveform["units"])
    return path, vreg, share, units, edges


def c3_dip(loop, parameters):
    """Lowest VREG after HI's first shed at its trip with the analog path idle, over unit counts.

    From a whole number of units the shed trades the last whole unit for the half unit.
    """
    dips = []
    for units in range(1, loop.whole_units + 1):
        # Load that the units carry alone just above HI's trip, with the analog path at its minimum
        vreg = loop.hi_trip + 2e-3
        i, f = loop.index(vreg)
        load = units * loop.lookup(loop.unit_on, i, f) + loop.min_share
        if load > 10e-3:
            break
        waveform, rows = loop.run(lambda t: load, 200e-9, start_units=units, start_vreg=vreg)
        dips.append((units, float(waveform["vreg"].min())))
    return dips


def static_study(folder):
    lines = ["# Loop model: static error over a load sweep, and C1 to C3", "",
             "The load steps by 50 uA from 0.1 to 10 mA and back, each step held 120 ns, on the model",
             "parameterised by the `model` bench at each corner and VIN end; the static error is the",
             "largest |VREG - 1.2 V| at the end of a hold. C1 to C3 are the architecture's no-chattering",
             "conditions:", "",
             "- C1: SAT's trip over 1.1 x (Ih + minimum share) and the full share over 1.1 x the trip",
             "  (both at least 1; Ih, the half unit's current and so SAT's step, at VREG 1.2 V), from",
             "  the block benches' figures;",
             "- C2: at most two zone exits after the specified step (phase 0), and no hold that ends",
             "  with the share within 1% of full and VREG in the zone;",
             "- C3: after HI's first shed (half a unit) at its trip with the analog path at its minimum share,",
             "  VREG stays above 1.16 V (every unit count whose load is at most 10 mA).", "",
             f"Command: `make model-static` (parameters from `{os.path.relpath(folder, ROOT)}`, written by",
             "`signoff sim signoff/kumrel.toml model` at the five corners and both VIN ends).", "",
             "| Corner | VIN (V) | Static error (mV) | C1 trip / full | C2 exits, saturated holds | C3 lowest dip (V) | State |",
             "|---|---|---|---|---|---|---|"]
    failures, trees = [], set()
    plt = plot_module()
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for vdd in (1.62, 1.98):
        for corner, path in corner_files(folder, vdd).items():
            if path is None:
                failures.append(f"{corner} {vdd} V: no model_params.json from the model bench")
                lines.append(f"| {corner} | {vdd} | failed: no parameters | | | | fails |")
                continue
            try:
                parameters = kumrel.load_parameters(path)
                trees.add(parameters.get("generated_by", {}).get("tree", "?"))
                loop = kumrel.Loop(parameters, time_step=SWEEP_STEP)
                load, vreg, share, units, _ = load_sweep(loop)
                error = float(np.max(np.abs(vreg - 1.2)))
                # SAT's step is the half unit (a whole unit in a parameter set without one)
                step = parameters["half_unit"] if loop.half_unit else parameters["unit"]
                ih = np.interp(1.2, step["vreg_v"], step["on_ma"])
                analog = parameters["analog"]
                trip_margin = analog["sat_trip_ma"] / (1.1 * (ih + analog["min_share_ma"]))
                full_margin = analog["full_share_ma"] / (1.1 * analog["sat_trip_ma"])
                exits = dict(kumrel.droop_figures(parameters, 0))["zone_exits"]
                saturated = int(np.sum((share >= 0.99 * loop.full_share) & (vreg >= ZONE_LOW) & (vreg <= ZONE_HIGH)))
                dips = c3_dip(loop, parameters)
                lowest = min(dip for _, dip in dips)
                met = (error <= STATIC_LIMIT and trip_margin >= 1 and full_margin >= 1 and exits <= 2
                       and saturated == 0 and lowest > 1.16)
                if not met:
                    failures.append(f"{corner} {vdd} V: missed (see the table)")
                lines.append(f"| {corner} | {vdd} | {error * 1e3:.1f} | {trip_margin:.3f} / {full_margin:.3f} | "
                             f"{exits}, {saturated} | {lowest:.4f} | {'met' if met else 'missed'} |")
                half = len(load) // 2 + 1
                axis.plot(load[:half], (vreg[:half] - 1.2) * 1e3, lw=0.8, label=f"{corner} {vdd} V")
                axis.plot(load[half - 1:], (vreg[half - 1:] - 1.2) * 1e3, lw=0.8, ls=":",
                          color=axis.lines[-1].get_color())
            except kumrel.ModelError as error:
                failures.append(f"{corner} {vdd} V: {error}")
                lines.append(f"| {corner} | {vdd} | failed: {error} | | | | fails |")
    axis.axhline(36, color="k", lw=0.5)
    axis.axhline(-36, color="k", lw=0.5)
    axis.set_xlabel("load (mA); solid up, dotted down")
    axis.set_ylabel("VREG - 1.2 V (mV)")
    axis.legend(fontsize=5, ncol=2)
    figure.tight_layout()
    plot = save(figure, "static_error")
    lines += ["", trees_line(trees), "", f"![Static error]({plot})", ""]
    lines += ["Failures: " + ("none." if not failures else "")] + [f"- {failure}" for failure in failures]
    write("static_error", "\n".join(lines) + "\n")
    return not failures


def main():
    parser = argparse.ArgumentParser(description="Loop model studies, written to doc/")
    parser.add_argument("study", choices=["stability", "limit_cycle", "itae", "static"])
    parser.add_argument("--params", help="parameter file (stability, limit_cycle)")
    parser.add_argument("--runs", help="signoff output folder of the model bench at the corners (itae, static)")
    arguments = parser.parse_args()
    try:
        if arguments.study in ("stability", "limit_cycle"):
            if not arguments.params:
                raise kumrel.ModelError("--params is needed")
            parameters = kumrel.load_parameters(arguments.params)
            study = stability if arguments.study == "stability" else limit_cycle
            passed = study(parameters, arguments.params)
        else:
            if not arguments.runs or not os.path.isdir(arguments.runs):
                raise kumrel.ModelError(f"no run folder {arguments.runs!r}")
            passed = (itae_study if arguments.study == "itae" else static_study)(arguments.runs)
    except kumrel.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
