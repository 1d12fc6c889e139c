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


def match_loads(found, expected):
    listing = ", ".join(f"{value * 1e3:.4g} mA" for value in found) or "none"
    if len(found) != len(expected):
        raise WaveformError(f"found {len(found)} flat load stretches ({listing}), "
                            f"expected {len(expected)} windows")
    for number, (value, target) in enumerate(zip(found, expected), 1):
        if abs(value - target) > FLAT_TOLERANCE * abs(target):
            raise WaveformError(f"flat stretch {number} sits at {value * 1e3:.4g} mA, "
                                f"expected {target * 1e3:.4g} mA (found {listing})")


def measure_window(time, vreg, nunits, end):
    inside = (time >= end - WINDOW) & (time <= end)
    if np.count_nonzero(inside) < WINDOW_SAMPLES_MIN:
        raise WaveformError(f"window ending at {end * 1e6:.3f} us holds fewer than "
                            f"{WINDOW_SAMPLES_MIN} samples")
    v = vreg[inside]
    units = np.rint(nunits[inside])
    error = np.max(np.abs(v - VTARGET)) * 1e3
    ripple = (v.max() - v.min()) * 1e3
    shifts = int(np.count_nonzero(np.diff(units)))
    return error, ripple, shifts


def parse_loads(text):
    try:
        loads = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of currents: {text!r}")
    if not loads or any(value <= 0 for value in loads):
        raise argparse.ArgumentTypeError(f"loads must be positive currents: {text!r}")
    return loads


def main():
    parser = argparse.ArgumentParser(description="Static error, ripple and shifts at steady loads")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/steady.txt)")
    parser.add_argument("--loads", type=parse_loads, required=True,
                        help="expected flat loads in order, in A, comma separated")
    arguments = parser.parse_args()
    try:
        path = arguments.file or default_path("steady.txt")
        waveform = read_waveform(path, ["time", "vreg", "iload", "nunits"])
        time, load = waveform["time"], waveform["iload"]
        nunits = waveform["nunits"]
        if nunits.min() < -0.5 or nunits.max() > 16.5:
            raise WaveformError(f"nunits runs from {nunits.min():.3g} to {nunits.max():.3g}, "
                                f"outside 0 to 16")
        levels, ends = stretch_levels(time, load, flat_stretches(time, load))
        match_loads(levels, arguments.loads)
        results = []
        for number, (end, target) in enumerate(zip(ends, arguments.loads), 1):
            error, ripple, shifts = measure_window(time, waveform["vreg"], nunits, end)
            print(f"steady: window {number} at {target * 1e3:.4g} mA, {(end - WINDOW) * 1e6:.3f} "
                  f"to {end * 1e6:.3f} us: static_error_mv = {error:.4g}, ripple_mv = {ripple:.4g}, "
                  f"shifts = {shifts}", file=sys.stderr)
            results.append((error, ripple, shifts))
    except WaveformError as error:
        fail(str(error))
    report([("static_error_mv", max(item[0] for item in results)),
            ("ripple_mv", max(item[1] for item in results)),
            ("shifts", max(item[2] for item in results))])


if __name__ == "__main__":
    main()
