import json
import os
import re
import resource
import subprocess
import sys

# One BLAS thread: the arrays are small and the cores are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from waveform import WaveformError, crossings, read_waveform  # noqa: E402

import kumrel  # noqa: E402

DECKS = ["unit", "decap", "comparators", "analog"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|Undefined parameter|Unable to open",
                           re.M)


class FitError(Exception):
    pass


# DECKS
# Each deck in tb/model/ runs once at the corner, on the header and netlist that signoff gives

def run_deck(name, folder, header, netlist):
    source = os.path.join(ROOT, "tb", "model", f"{name}.spice")
    with open(source) as handle:
        lines = handle.read().replace("$ROOT", ROOT).split("\n")
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]])
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line.strip() for line in log.split("\n") if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise FitError(f"deck {name}: ngspice {'exit ' + str(done.returncode) if done.returncode else ''}"
                       f"{'; ' + errors[0] if errors else ''} (see {name}.log)")
    return log


def printed(log, name):
    """A figure that a deck echoes as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if not found:
        raise FitError(f"no figure {name} in the deck's log")
    try:
        value = float(found[-1])
    except ValueError:
        raise FitError(f"figure {name} is {found[-1]!r}, not a number")
    if not np.isfinite(value):
        raise FitError(f"figure {name} is {found[-1]}")
    return value


def table(folder, name, columns):
    try:
        return read_waveform(os.path.join(folder, name), columns)
    except WaveformError as error:
        raise FitError(str(error))


# TIMING FROM THE DECKS
# The harness's clock, the top's bridges, the RTL's constants and the droop deck's step

def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise FitError(f"cannot read {word!r} as a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def evaluate(expression, scope):
    text = expression.strip().strip("{}'")
    text = re.sub(r"(?<![\w.])([\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])\b",
                  lambda match: repr(number(match[0])), text, flags=re.I)
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except Exception:
        raise FitError(f"cannot evaluate {expression!r}")


def parameters_of(path, scope):
    with open(path) as handle:
        text = handle.read()
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)", text):
        if name not in scope:
            scope[name] = evaluate(value, scope)
    return text


def source_arguments(text, name, kind):
    match = re.search(rf"(?im)^{name}\s.*?{kind}\s*\(([^)]*)\)", text.replace("\n+", " "))
    if not match:
        raise FitError(f"no {kind} source {name}")
    return re.findall(r"\{[^}]*\}|\S+", match[1])


def deck_timing(vdd, phase):
    scope = {"vdd": vdd, "phase": phase}
    harness = parameters_of(os.path.join(ROOT, "tb", "harness.spice"), scope)
    clock = source_arguments(harness, "VCLK", "PULSE")
    first_rise = evaluate(clock[2], scope) + 0.5 * evaluate(clock[3], scope)
    droop = parameters_of(os.path.join(ROOT, "tb", "droop.spice"), scope)
    load = [evaluate(word, scope) for word in source_arguments(droop, "ILOAD", "PWL")]

    with open(os.path.join(ROOT, "circuits", "kumrel_ldo.spice")) as handle:
        top = handle.read()
    cosim = re.search(r"(?im)^\.model\s+\S+\s+d_cosim\s.*\bdelay\s*=\s*(\S+)", top)
    adc = re.search(r"(?im)^\.model\s+\S+\s+adc_bridge\s.*\brise_delay\s*=\s*(\S+)", top)
    dac = re.search(r"(?im)^\.model\s+\S+\s+dac_bridge\s.*\bt_rise\s*=\s*(\S+)", top)
    # POWER UNITS
    # Whole units and half units by their cells; a half unit counts as half, so the top's 16
    # whole units and its one half unit are 16.5 units
    whole = len(re.findall(r"(?im)^X\S+\s.*\skumrel_unit\s*$", top))
    halves = len(re.findall(r"(?im)^X\S+\s.*\skumrel_unit_half\s*$", top))
    if not (cosim and adc and dac and whole):
        raise FitError("circuits/kumrel_ldo.spice: controller bridges or power units not found")

    with open(os.path.join(ROOT, "rtl", "kumrel_ctrl.sv")) as handle:
        rtl = handle.read()
    k = re.search(r"parameter\s+int\s+K\s*=\s*(\d+)", rtl)
    shed = re.search(r"parameter\s+int\s+SHED\s*=\s*(\d+)", rtl)
    if not (k and shed):
        raise FitError("rtl/kumrel_ctrl.sv: K or SHED not found")
    # The register drives en[N-1:0], one whole unit a bit, and one half unit
    en = re.search(r"output\s+logic\s+\[(\d+):0\]\s+en\b", rtl)
    half = re.search(r"output\s+logic\s+half\b", rtl)
    if not (en and half):
        raise FitError("rtl/kumrel_ctrl.sv: outputs en[N-1:0] and half not found")
    if whole != int(en[1]) + 1 or halves != 1:
        raise FitError(f"circuits/kumrel_ldo.spice has {whole} whole and {halves} half units; "
                       f"the controller drives {int(en[1]) + 1} and one")

    return {
        "period_ns": scope["tclk"] * 1e9,
        "first_rise_ns": first_rise * 1e9,
        "k": int(k[1]),
        "shed_edges": int(shed[1]),
        "units": whole + 0.5 * halves,
        "output_delay_ns": (number(cosim[1]) + number(adc[1])) * 1e9,
        "bridge_edge_ps": number(dac[1]) * 1e12,
        "load_ns": [1e9 * t for t in load[0::2]],
        "load_ma": [1e3 * i for i in load[1::2]],
        "stop_ns": scope["tstop"] * 1e9,
    }


# BLOCK FITS

def fit_unit(folder, log):
    """The whole unit and the half unit, each from its own cell in the unit deck."""
    dc = table(folder, "unit_dc.txt", ["v(vreg)", "iu_on", "iu_off", "ih_on", "ih_off"])

    def cell(on, off, prefix):
        return {
            "vreg_v": dc["v(vreg)"].tolist(),
            "on_ma": (dc[on] * 1e3).tolist(),
            "off_ma": (dc[off] * 1e3).tolist(),
            "on_delay_ps": printed(log, f"{prefix}_on_delay_ps"),
            "off_delay_ps": printed(log, f"{prefix}_off_delay_ps"),
            "on_edge_ps": printed(log, f"{prefix}_on_edge_ps"),
            "off_edge_ps": printed(log, f"{prefix}_off_edge_ps"),
        }

    return cell("iu_on", "iu_off", "unit"), cell("ih_on", "ih_off", "half")


def fit_decap(log):
    levels = list(range(400, 2001, 100))
    return {"vreg_v": [mv / 1000 for mv in levels],
            "cap_pf": [printed(log, f"decap_{mv}_pf") for mv in levels]}


def fit_comparators(folder, log, vdd):
    names = {"lo": ("v(lo)", 1.14, -1), "mid": ("v(mid)", 1.20, -1), "hi": ("v(hi)", 1.22, +1)}
    wave = table(folder, "comparators.txt",
                 ["time", "v(clk_source)", "v(clk_int)", "v(vreg)"] + [column for column, _, _ in names.values()])
    time, half = wave["time"], vdd / 2
    source_rise = crossings(time, wave["v(clk_source)"], half, +1)
    source_fall = crossings(time, wave["v(clk_source)"], half, -1)
    buffer_rise = crossings(time, wave["v(clk_int)"], half, +1)
    buffer_fall = crossings(time, wave["v(clk_int)"], half, -1)
    if len(source_rise) < 10 or len(buffer_rise) < 10:
        raise FitError("comparator deck: the clock does not run")
    period = float(np.median(np.diff(source_rise)))

    def delay(edges, outputs):
        after = [outputs[outputs > edge][0] - edge for edge in edges[:-1] if np.any(outputs > edge)]
        return float(np.median(after))

    rise_delay, fall_delay = delay(source_rise, buffer_rise), delay(source_fall, buffer_fall)
    fitted = {"buffer_rise_ps": rise_delay * 1e12, "buffer_fall_ps": fall_delay * 1e12}

    for tap in ("114", "120", "122"):
        fitted[f"tap_{tap}_v"] = printed(log, f"tap_{tap}_v")
    taps = {"lo": fitted["tap_114_v"], "mid": fitted["tap_120_v"], "hi": fitted["tap_122_v"]}

    edges = [edge for edge in source_rise if edge + period < time[-1]]
    samples = np.interp(np.array(edges) + rise_delay, time, wave["v(vreg)"])
    for name, (column, nominal, sense) in names.items():
        q = wave[column]
        decided = np.interp(np.array(edges) + 0.98 * period, time, q) > half

        # THRESHOLD
        # Ramp samples within 5.5 mV of the nominal tap: the last decision of one kind and the first
        # of the other bracket the trip
        ramp = np.abs(samples - nominal) <= 5.5e-3
        if np.count_nonzero(ramp) < 8:
            raise FitError(f"comparator deck: too few {name.upper()} ramp samples")
        level, state = samples[ramp], decided[ramp]
        # sense -1: the output is high below the trip (LO, MID); +1: above it (HI)
        below = state if sense < 0 else ~state
        if not below.any() or below.all():
            raise FitError(f"{name.upper()} never changes its decision on its ramp")
        top_below, bottom_above = level[below].max(), level[~below].min()
        if top_below > bottom_above:
            raise FitError(f"{name.upper()} decides out of order on its ramp")
        trip = 0.5 * (top_below + bottom_above)
        offset = (taps[name] - trip) if sense < 0 else (trip - taps[name])
        fitted[f"{name}_offset_mv"] = offset * 1e3

        # DELAY
        # Source clock edge to the output's mid-swing, where a 10 mV overdrive flips the decision
        toggles = [edge for edge, vreg in zip(edges, samples) if abs(abs(vreg - nominal) - 10e-3) < 1e-3]
        flips = np.sort(np.concatenate([crossings(time, q, half, +1), crossings(time, q, half, -1)]))
        delays = []
        for edge in toggles:
            later = flips[(flips > edge) & (flips < edge + period)]
            if len(later):
                delays.append(later[0] - edge)
        if len(delays) < 2:
            raise FitError(f"{name.upper()} does not follow 10 mV of overdrive each way")
        fitted[f"{name}_delay_ps"] = max(delays) * 1e12
    return fitted


def fit_analog(folder, log):
    columns = ["v(vreg)", "outv", "share", "satv"]
    coarse = table(folder, "analog_coarse.txt", columns)
    band = table(folder, "analog_band.txt", columns)
    band_low, band_high = band["v(vreg)"].min(), band["v(vreg)"].max()
    outside = (coarse["v(vreg)"] < band_low) | (coarse["v(vreg)"] > band_high)
    vreg = np.concatenate([coarse["v(vreg)"][outside], band["v(vreg)"]])
    out = np.concatenate([coarse["outv"][outside], band["outv"]])
    share = np.concatenate([coarse["share"][outside], band["share"]])
    order = np.argsort(vreg)
    vreg, out, share = vreg[order], out[order], share[order]

    labels = [2, 7, 20, 50, 80]
    inner_share = [printed(log, f"share_{label}_ua") * 1e-3 for label in labels]
    inner_pole = [printed(log, f"buffer_pole_{label}_hz") for label in labels]
    ota_gain = [printed(log, f"ota_gain_{label}") for label in labels]
    ota_pole = [printed(log, f"ota_pole_{label}_hz") for label in labels]
    gm = [printed(log, f"buffer_gm_{label}_ms") for label in labels]

    # LAG NETWORK
    # OUT/VREG = A (k + (1 - k) / (1 + s/p)) / (1 + s/p_out): k is the gain above the lag network
    # (10 MHz) over the DC gain (10 kHz), p the lag's pole
    ota_fraction = [printed(log, f"ota_hf_gain_{label}") / gain for label, gain in zip(labels, ota_gain)]
    ota_lag_pole = [printed(log, f"ota_lag_{label}_hz") for label in labels]

    # EXCESS DELAY
    # A single pole lags 45 degrees at its -3 dB point; what the block lags beyond that is taken as
    # a delay. The OTA's OUT rises with VREG; the share falls as OUT rises, so its lag is read from
    # 180 degrees. The OTA's lag network, (1 + s/z) / (1 + s/p) with z = p/k, still lags
    # atan(f/p) - atan(f/z) at the output pole, which the model has already.
    ota_lag = [-printed(log, f"ota_phase_{label}_deg") for label in labels]
    inner_lag = [180 - printed(log, f"buffer_phase_{label}_deg") for label in labels]
    network_lag = [np.degrees(np.arctan(pole / p) - np.arctan(pole * k / p))
                   for pole, p, k in zip(ota_pole, ota_lag_pole, ota_fraction)]
    ota_delay = [max(lag - 45 - network, 0) / (360 * pole)
                 for lag, network, pole in zip(ota_lag, network_lag, ota_pole)]
    inner_delay = [max(lag - 45, 0) / (360 * pole) for lag, pole in zip(inner_lag, inner_pole)]
    return {
        "vreg_v": vreg.tolist(),
        "out_v": out.tolist(),
        "share_ma": (share * 1e3).tolist(),
        "min_share_ma": printed(log, "min_share_ua") * 1e-3,
        "full_share_ma": printed(log, "full_share_ma"),
        "sat_trip_ma": printed(log, "sat_trip_ma"),
        # Small-signal figures at 2 to 80% of the full share; the OTA's gain is its DC gain, its
        # output pole the one above the lag network
        "ota_gain": float(np.median(ota_gain)),
        "ota_gain_points": ota_gain,
        "ota_hf_fraction": float(np.median(ota_fraction)),
        "ota_hf_fraction_points": ota_fraction,
        "ota_lag_hz": float(np.median(ota_lag_pole)),
        "ota_lag_points_hz": ota_lag_pole,
        "ota_pole_hz": float(np.median(ota_pole)),
        "ota_pole_points_hz": ota_pole,
        "transconductance_points_ms": gm,
        "ota_delay_ns": float(np.median(ota_delay)) * 1e9,
        "ota_lag_points_deg": ota_lag,
        "inner_share_ma": inner_share,
        "inner_pole_hz": inner_pole,
        "inner_delay_ns": [delay * 1e9 for delay in inner_delay],
        "inner_lag_points_deg": inner_lag,
    }


def git_version():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, timeout=20)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def fit(folder, header, netlist, corner, vdd, phase):
    logs = {name: run_deck(name, folder, header, netlist) for name in DECKS}
    timing = deck_timing(vdd, phase)
    comparators = fit_comparators(folder, logs["comparators"], vdd)
    unit, half_unit = fit_unit(folder, logs["unit"])
    clock = {"period_ns": timing["period_ns"], "first_rise_ns": timing["first_rise_ns"],
             "buffer_rise_ps": comparators.pop("buffer_rise_ps"),
             "buffer_fall_ps": comparators.pop("buffer_fall_ps")}
    return {
        "generated_by": {"command": "python3 model/fit.py", "bench": "model", "config": "signoff/kumrel.toml",
                         "corner": corner,
                         "vdd": vdd, "phase": phase, "run": os.path.relpath(folder, ROOT),
                         "tree": git_version()},
        "corner": corner,
        "vin_v": vdd,
        "clock": clock,
        "controller": {key: timing[key] for key in ("k", "shed_edges", "units", "output_delay_ns",
                                                    "bridge_edge_ps")},
        "unit": unit,
        "half_unit": half_unit,
        "decap": fit_decap(logs["decap"]),
        "comparators": comparators,
        "analog": fit_analog(folder, logs["analog"]),
        "step": {"time_ns": timing["load_ns"], "load_ma": timing["load_ma"], "stop_ns": timing["stop_ns"],
                 "phase": phase},
    }


def environment(name, how="run this through signoff (bench model)"):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"${name} is not set: {how}")
    return value


def environment_number(name, how="run this through signoff (bench model)"):
    value = environment(name, how)
    try:
        return float(value)
    except ValueError:
        raise FitError(f"${name} is {value!r}, not a number")


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = environment_number("SIGNOFF_VDD")
        # The step's clock phase: the bench runs at each phase of the droop rows, and no phase is
        # taken for a missing one
        phase = environment_number("SIGNOFF_PHASE", "run the model bench at a clock phase "
                                   "(signoff sim signoff/kumrel.toml model --at phase=0)")
        parameters = fit(folder, header, netlist, corner, vdd, phase)
        path = os.path.join(folder, "model_params.json")
        with open(path, "w") as handle:
            json.dump(parameters, handle, indent=1)
        figures = kumrel.droop_figures(kumrel.load_parameters(path))
    except (FitError, kumrel.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_SELF)
    spice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: CPU {used.ru_utime + used.ru_stime:.1f} s in Python, "
          f"{spice.ru_utime + spice.ru_stime:.1f} s in ngspice", file=sys.stderr)


if __name__ == "__main__":
    main()
