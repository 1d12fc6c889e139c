"""Controller flow figures: worst slacks over the slow and fast corners, routed violations."""

import re
import sys

from waveform import fail, report

CORNERS = ("slow", "fast")
SINGLE = ("setup_slack_ns", "hold_slack_ns")
RANGES = ("clock_to_en_late_ns", "clock_to_en_early_ns")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


class ReportError(Exception):
    pass


def read_timing(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 3 or fields[0] not in CORNERS or fields[1] not in SINGLE + RANGES:
                raise ReportError(f"{path}:{number}: unexpected line: {line.strip()}")
            count = 1 if fields[1] in SINGLE else 2
            if len(fields) != 2 + count:
                raise ReportError(f"{path}:{number}: {fields[1]} takes {count} values")
            try:
                numbers = [float(field) for field in fields[2:]]
            except ValueError:
                raise ReportError(f"{path}:{number}: not a number: {line.strip()}")
            key = (fields[0], fields[1])
            if key in values:
                raise ReportError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
            values[key] = numbers
    for corner in CORNERS:
        for name in SINGLE + RANGES:
            if (corner, name) not in values:
                raise ReportError(f"{path}: no {name} at the {corner} corner")
    return values


# The detailed router's DRC report: a record a violation, "violation type: NAME", then its srcs
# (and comment or congestion) lines, then "bbox = ( X, Y ) - ( X, Y ) on Layer NAME", which ends it.
# A clean route leaves the file empty. Any other line, or a record cut short, is refused.
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
VIOLATION = re.compile(r"violation type: \S.*")
DETAIL = re.compile(r"(srcs|comment|congestion information):.*")
BBOX = re.compile(rf"bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) on Layer \S+")


def count_drc(path):
    count, open_record = 0, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if VIOLATION.fullmatch(text):
                if open_record:
                    raise ReportError(f"{path}:{open_record}: violation with no bbox line")
                open_record = number
            elif open_record and DETAIL.fullmatch(text):
                continue
            elif open_record and BBOX.fullmatch(text):
                count += 1
                open_record = None
            else:
                raise ReportError(f"{path}:{number}: unexpected line: {text}")
    if open_record:
        raise ReportError(f"{path}:{open_record}: violation with no bbox line")
    return count


def count_antenna(path):
    with open(path) as handle:
        counts = ANTENNA.findall(handle.read())
    if not counts:
        raise ReportError(f"{path}: no antenna check after detailed routing")
    return int(counts[-1])


def main():
    if len(sys.argv) != 4:
        fail("usage: ctrl_flow.py TIMING_REPORT DRC_REPORT ROUTE_LOG")
    try:
        timing = read_timing(sys.argv[1])
        drc = count_drc(sys.argv[2])
        antenna = count_antenna(sys.argv[3])
    except (OSError, ReportError) as error:
        fail(str(error))

    figures = [
        ("setup_slack_ns", min(timing[(corner, "setup_slack_ns")][0] for corner in CORNERS)),
        ("hold_slack_ns", min(timing[(corner, "hold_slack_ns")][0] for corner in CORNERS)),
        ("violations", drc + antenna),
        ("drc_violations", drc),
        ("antenna_violations", antenna),
    ]
    for corner in CORNERS:
        figures.append((f"setup_slack_{corner}_ns", timing[(corner, "setup_slack_ns")][0]))
        figures.append((f"hold_slack_{corner}_ns", timing[(corner, "hold_slack_ns")][0]))
    for corner in CORNERS:
        figures.append((f"clock_to_en_{corner}_min_ns", min(timing[(corner, "clock_to_en_early_ns")])))
        figures.append((f"clock_to_en_{corner}_max_ns", max(timing[(corner, "clock_to_en_late_ns")])))
    report(figures)


if __name__ == "__main__":
    main()
