import argparse
import os
import sys

# One BLAS thread: the arrays are small and the cores are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from waveform import WaveformError, default_path, fail, read_waveform, report

VTARGET = 1.2
FLAT_TOLERANCE = 0.01
FLAT_FLOOR = 1e-9
FLAT_MIN = 1.05e-6
STILL_TOLERANCE = 0.001
WINDOW = 1e-6
BIN = 5e-9
WINDOW_SAMPLES_MIN = 10
# The register counts half units (the half unit is the SAT and HI step): 0 to 16.5
UNITS_MAX = 16.5
TRIP = "trip"


def flat_stretches(time, load):
    """(start, end) times of every stretch where the load stays within 1% for 1.05 us or more."""
    # Stretches are found on 5 ns bins, each holding its sample minimum and maximum.
    edges = np.arange(time[0], time[-1] + BIN, BIN)
    first = np.searchsorted(time, edges[:-1], side="left")
    last = np.searchsorted(time, edges[1:], side="left")
    filled = last > first
    bin_start = edges[:-1][filled]
    bin_end = np.minimum(edges[1:][filled], time[-1])
    bin_min = np.minimum.reduceat(load, first[filled])
    bin_max = np.maximum.reduceat(load, first[filled])

    stretches = []
    count = len(bin_start)
    start = 0
    while start < count:
        low, high = bin_min[start], bin_max[start]
        end = start
        while end + 1 < count:
            next_low = min(low, bin_min[end + 1])
            next_high = max(high, bin_max[end + 1])
            center = 0.5 * (next_low + next_high)
            if next_high - next_low > 2 * max(FLAT_TOLERANCE * abs(center), FLAT_FLOOR):
                break
            low, high, end = next_low, next_high, end + 1
        if bin_end[end] - bin_start[start] >= FLAT_MIN:
            stretches.append((bin_start[start], bin_end[end]))
            start = end + 1
        else:
            start += 1
    return stretches


def stretch_levels(time, load, stretches):
    """Median load of each stretch, and the time of its last sample still at that level."""
    levels, ends = [], []
    for start, end in stretches:
        inside = np.nonzero((time >= start) & (time <= end))[0]
        level = float(np.median(load[inside]))
        # The window ends where the load starts to move, not where it leaves the 1% band,
        # so the first nanoseconds of the next ramp stay out of it.
        still = inside[np.abs(load[inside] - level) <= STILL_TOLERANCE * abs(level) + FLAT_FLOOR]
        levels.append(level)
        ends.append(float(time[still[-1]]))
    return levels, ends


def match_loads(found, expected, start_load):
    """Each flat stretch against its expected load. TRIP is a load that the deck chose itself
    (just under SAT's trip), reached from below: it must lie above the load expected before it
    (the load the waveform starts at, if it comes first) and below the one after it, if any."""
    listing = ", ".join(f"{value * 1e3:.4g} mA" for value in found) or "none"
    if len(found) != len(expected):
        raise WaveformError(f"found {len(found)} flat load stretches ({listing}), "
                            f"expected {len(expected)} windows")
    for number, (value, target) in enumerate(zip(found, expected), 1):
        if target == TRIP:
            before = expected[number - 2] if number > 1 else start_load
            after = expected[number] if number < len(expected) else None
            if not before < value or (after is not None and not value < after):
                bounds = f"above {before * 1e3:.4g} mA" + \
                    (f" and below {after * 1e3:.4g} mA" if after is not None else "")
                raise WaveformError(f"flat stretch {number} sits at {value * 1e3:.4g} mA, "
                                    f"not between the loads either side of the trip window "
                                    f"({bounds}; found {listing})")
        elif abs(value - target) > FLAT_TOLERANCE * abs(target):
            raise WaveformError(f"flat stretch {number} sits at {value * 1e3:.4g} mA, "
                                f"expected {target * 1e3:.4g} mA (found {listing})")


def measure_window(time, vreg, nunits, end):
    inside = (time >= end - WINDOW) & (time <= end)
    if np.count_nonzero(inside) < WINDOW_SAMPLES_MIN:
        raise WaveformError(f"window ending at {end * 1e6:.3f} us holds fewer than "
                            f"{WINDOW_SAMPLES_MIN} samples")
    v = vreg[inside]
    # Shifts are counted in half units, so a half-unit step counts as one
    half_units = np.rint(2 * nunits[inside])
    low = (VTARGET - v.min()) * 1e3
    high = (v.max() - VTARGET) * 1e3
    error = max(low, high)
    ripple = (v.max() - v.min()) * 1e3
    shifts = int(np.count_nonzero(np.diff(half_units)))
    return error, ripple, shifts, low, high, float(half_units.max()) / 2


def parse_loads(text):
    try:
        loads = [item.strip() if item.strip() == TRIP else float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of currents: {text!r}")
    if not loads or any(value != TRIP and value <= 0 for value in loads):
        raise argparse.ArgumentTypeError(f"loads must be positive currents: {text!r}")
    if loads.count(TRIP) > 1:
        raise argparse.ArgumentTypeError(f"one trip window at most: {text!r}")
    return loads


def deck_mode(trip_loads, loads):
    """The deck's trip parameter, from signoff's SIGNOFF_TRIP: 1 holds the trip load alone
    (trip_loads), 0 or unset (the deck's default) the fixed loads."""
    value = os.environ.get("SIGNOFF_TRIP", "0")
    try:
        trip = float(value)
    except ValueError:
        raise WaveformError(f"SIGNOFF_TRIP is {value!r}, not 0 or 1")
    if trip not in (0, 1):
        raise WaveformError(f"SIGNOFF_TRIP is {value!r}, not 0 or 1")
    if trip == 1:
        if trip_loads is None:
            raise WaveformError("the deck ran with trip = 1 but no --trip-loads were given")
        return trip_loads
    return loads


def main():
    parser = argparse.ArgumentParser(description="Static error, ripple and shifts at steady loads")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/steady.txt)")
    parser.add_argument("--loads", type=parse_loads, required=True,
                        help="expected flat loads in order, in A, comma separated; 'trip' for the "
                             "load that the deck sets just under SAT's trip")
    parser.add_argument("--trip-loads", type=parse_loads,
                        help="the same, for the deck's trip = 1 runs ($SIGNOFF_TRIP)")
    arguments = parser.parse_args()
    try:
        path = arguments.file or default_path("steady.txt")
        waveform = read_waveform(path, ["time", "vreg", "iload", "nunits"])
        time, load = waveform["time"], waveform["iload"]
        nunits = waveform["nunits"]
        if nunits.min() < -0.25 or nunits.max() > UNITS_MAX + 0.25:
            raise WaveformError(f"nunits runs from {nunits.min():.3g} to {nunits.max():.3g}, "
                                f"outside 0 to {UNITS_MAX:g}")
        loads = deck_mode(arguments.trip_loads, arguments.loads)
        levels, ends = stretch_levels(time, load, flat_stretches(time, load))
        match_loads(levels, loads, float(load[0]))
        fixed, trip = [], []
        for number, (end, target, level) in enumerate(zip(ends, loads, levels), 1):
            error, ripple, shifts, low, high, units = measure_window(time, waveform["vreg"],
                                                                     nunits, end)
            print(f"steady: window {number} at {level * 1e3:.4g} mA"
                  f"{' (trip)' if target == TRIP else ''}, {(end - WINDOW) * 1e6:.3f} "
                  f"to {end * 1e6:.3f} us: static_error_mv = {error:.4g} ({low:.4g} low, "
                  f"{high:.4g} high), ripple_mv = {ripple:.4g}, shifts = {shifts}, "
                  f"units up to {units:g}", file=sys.stderr)
            (trip if target == TRIP else fixed).append((error, ripple, shifts, low, high, units,
                                                        level))
    except WaveformError as error:
        fail(str(error))
    figures = []
    if fixed:
        figures += [("static_error_mv", max(item[0] for item in fixed)),
                    ("ripple_mv", max(item[1] for item in fixed)),
                    ("shifts", max(item[2] for item in fixed))]
    if trip:
        error, ripple, shifts, low, high, units, level = trip[0]
        figures += [("static_error_trip_mv", error), ("trip_ripple_mv", ripple),
                    ("trip_shifts", shifts), ("trip_units", units),
                    ("trip_load_ma", level * 1e3)]
    windows = fixed + trip
    figures += [("static_error_low_mv", max(item[3] for item in windows)),
                ("static_error_high_mv", max(item[4] for item in windows))]
    report(figures)

if __name__ == "__main__":
    main()
