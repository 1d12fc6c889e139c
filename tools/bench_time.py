#!/usr/bin/env python3
"""Core-minutes per bench of a finished signoff run, for the README's simulation-time table.

Each run folder that signoff writes (build/signoff/CONFIG/spec/BENCH/RUN/) holds run.log.cmd,
written as the run starts, and run.log, last written as it ends (a command bench's, command.log.cmd
and command.log). A run is one ngspice thread (or
one command), so the time between the two is about that run's CPU time; the sum over a bench's
runs is its core-minutes. Cell configurations' DRC, LVS and extraction are not in spec/ and are
counted only in the total that `make test` prints.

    python3 tools/bench_time.py build/signoff            # every configuration under it
    python3 tools/bench_time.py build/signoff/kumrel     # one

A run folder without both files is an error, not a zero.
"""
import argparse
import pathlib
import sys


def run_seconds(folder):
    for name in ("run.log", "command.log"):
        command = folder / f"{name}.cmd"
        log = folder / name
        if command.is_file() and log.is_file():
            break
    else:
        raise SystemExit(f"bench_time: {folder} lacks run.log.cmd and run.log (or command.log.cmd and "
                         "command.log)")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise SystemExit(f"bench_time: {folder}: {name} is older than {name}.cmd")
    return seconds


def configurations(root):
    if (root / "spec").is_dir():
        return [root]
    found = sorted(path for path in root.iterdir() if (path / "spec").is_dir())
    if not found:
        raise SystemExit(f"bench_time: no signoff run folder (with spec/) under {root}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", type=pathlib.Path)
    args = parser.parse_args()
    found = configurations(args.root)
    total = 0.0
    print("| Configuration | Bench | Runs | Core-minutes |")
    print("|---|---|---|---|")
    for config in found:
        for bench in sorted(path for path in (config / "spec").iterdir() if path.is_dir()):
            runs = sorted(path for path in bench.iterdir() if path.is_dir())
            if not runs:
                raise SystemExit(f"bench_time: {bench} holds no run folder")
            seconds = sum(run_seconds(run) for run in runs)
            total += seconds
            print(f"| {config.name} | {bench.name} | {len(runs)} | {seconds / 60:.1f} |")
    print(f"| all | | | {total / 60:.1f} |")


if __name__ == "__main__":
    sys.exit(main())
