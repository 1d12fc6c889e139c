import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def default_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError(f"no file given and SIGNOFF_DIR is not set (looked for {name})")
    return os.path.join(folder, name)


def read_waveform(path, columns):
    """Columns by name from an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")

    # Leading '#' lines carry a generator's note and are skipped
    first = 0
    while first < len(lines) and lines[first].lstrip().startswith("#"):
        first += 1
    while lines and not lines[-1].strip():
        lines.pop()
    if first >= len(lines):
        raise WaveformError(f"{path}: empty, no header line")

    names = lines[first].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise WaveformError(f"{path}: first line is data, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names in the header: {' '.join(names)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing column {', '.join(missing)} (header: {' '.join(names)})")

    rows = lines[first + 1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")
    values = np.empty((len(rows), len(names)))
    for number, row in enumerate(rows):
        fields = row.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {first + number + 2} has {len(fields)} fields, "
                                f"the header has {len(names)}")
        try:
            values[number] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {first + number + 2} is not numeric: {row.strip()!r}")
    if not np.all(np.isfinite(values)):
        bad = int(np.argwhere(~np.isfinite(values))[0][0])
        raise WaveformError(f"{path}: line {first + bad + 2} holds nan or inf")

    waveform = {name: values[:, names.index(name)] for name in columns}
    if "time" in waveform and np.any(np.diff(waveform["time"]) < 0):
        bad = int(np.argmax(np.diff(waveform["time"]) < 0))
        raise WaveformError(f"{path}: time runs backwards at line {first + bad + 3}")
    return waveform


def crossings(time, values, level, direction):
    """Interpolated times where values cross level; direction +1 rising, -1 falling."""
    above = values >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def time_mean(time, values):
    span = time[-1] - time[0]
    if span <= 0:
        return float(np.mean(values))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / span)


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
