import argparse
import os
import sys

# One BLAS thread: the arrays are small and the cores are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from waveform import WaveformError, crossings, default_path, fail, read_waveform, report, time_mean

VTARGET = 1.2
ZONE_LOW = 1.14
ZONE_HIGH = 1.22
LOAD_BEFORE = 0.2e-3
LOAD_AFTER = 5e-3
BEFORE_TOLERANCE = 0.10
AFTER_TOLERANCE = 0.05
EDGE_MAX = 2e-9
BEFORE_MIN = 10e-9
# The settling limit (600 ns) plus the flat span that the final value is taken from
RUN_MIN = 0.8e-6
FINAL_SPAN = 200e-9
SETTLE_BAND = 12e-3
NEVER = 1e9


def find_step(time, load):
    """Mid-edge time of the 0.2 to 5 mA step, after checking both levels and the edge."""
    midpoint = 0.5 * (LOAD_BEFORE + LOAD_AFTER)
    rising = crossings(time, load, midpoint, +1)
    if len(rising) == 0:
        if len(crossings(time, load, midpoint, -1)):
            raise WaveformError(f"the load falls through {midpoint * 1e3:.2f} mA and never rises: "
                                f"a falling edge, not the 0.2 to 5 mA step")
        raise WaveformError(f"no rising load step through {midpoint * 1e3:.2f} mA "
                            f"(load from {load.min() * 1e3:.3f} to {load.max() * 1e3:.3f} mA)")
    step = rising[0]

    before_high = LOAD_BEFORE * (1 + BEFORE_TOLERANCE)
    after_low = LOAD_AFTER * (1 - AFTER_TOLERANCE)
    leave = crossings(time, load, before_high, +1)
    leave = leave[leave <= step]
    enter = crossings(time, load, after_low, +1)
    enter = enter[enter >= step]
    if len(leave) == 0 or len(enter) == 0:
        raise WaveformError("load step does not run from the 0.2 mA band to the 5 mA band")
    leave, enter = leave[-1], enter[0]

    before = time <= leave
    if time[0] > leave - BEFORE_MIN:
        raise WaveformError(f"less than {BEFORE_MIN * 1e9:.0f} ns of load before the step")
    error = np.abs(load[before] / LOAD_BEFORE - 1)
    if error.max() > BEFORE_TOLERANCE:
        raise WaveformError(f"load before the step is {load[before][error.argmax()] * 1e3:.4f} mA, "
                            f"not 0.2 mA within {BEFORE_TOLERANCE:.0%}")
    after = time >= enter
    error = np.abs(load[after] / LOAD_AFTER - 1)
    if error.max() > AFTER_TOLERANCE:
        raise WaveformError(f"load after the step reaches {load[after][error.argmax()] * 1e3:.4f} mA, "
                            f"not 5 mA within {AFTER_TOLERANCE:.0%}")
    if enter - leave > EDGE_MAX:
        raise WaveformError(f"load edge takes {(enter - leave) * 1e9:.2f} ns, "
                            f"more than {EDGE_MAX * 1e9:.0f} ns")
    return step


def measure(time, vreg, step):
    after = time >= step
    t, v = time[after], vreg[after]

    droop = (VTARGET - v.min()) * 1e3

    # RECOVERY
    if v.min() >= ZONE_LOW:
        recover = 0.0
    elif v[-1] < ZONE_LOW:
        print("droop: VREG ends below 1.14 V, so it never recovers", file=sys.stderr)
        recover = NEVER
    else:
        recover = (crossings(t, v, ZONE_LOW, +1)[-1] - step) * 1e9

    # SETTLING
    if time[-1] - step < RUN_MIN:
        raise WaveformError(f"run ends {(time[-1] - step) * 1e6:.3f} us after the step, "
                            f"less than {RUN_MIN * 1e6:.1f} us")
    final_window = time >= time[-1] - FINAL_SPAN
    final = time_mean(time[final_window], vreg[final_window])
    print(f"droop: final value {final:.5f} V", file=sys.stderr)
    outside = np.abs(v - final) > SETTLE_BAND
    if np.any(outside[t >= time[-1] - FINAL_SPAN]):
        print(f"droop: VREG leaves {final:.4f} V +-12 mV in the last 200 ns", file=sys.stderr)
        settle = NEVER
    elif not np.any(outside):
        settle = 0.0
    else:
        last = int(np.nonzero(outside)[0][-1])
        level = final + SETTLE_BAND if v[last] > final else final - SETTLE_BAND
        t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
        settle = (t0 + (level - v0) * (t1 - t0) / (v1 - v0) - step) * 1e9

    # ZONE EXITS
    inside = (v >= ZONE_LOW) & (v <= ZONE_HIGH)
    exits = int(np.count_nonzero(inside[:-1] & ~inside[1:])) + int(not inside[0])

    return [("droop_mv", droop), ("t_recover_ns", recover), ("t_settle_ns", settle),
            ("zone_exits", exits)]


def main():
    parser = argparse.ArgumentParser(description="Droop, recovery and settling after the load step")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/droop.txt)")
    arguments = parser.parse_args()
    try:
        path = arguments.file or default_path("droop.txt")
        waveform = read_waveform(path, ["time", "vreg", "iload"])
        step = find_step(waveform["time"], waveform["iload"])
        figures = measure(waveform["time"], waveform["vreg"], step)
    except WaveformError as error:
        fail(str(error))
    report(figures)


if __name__ == "__main__":
    main()
