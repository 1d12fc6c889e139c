"""Writes doc/static_error_estimate.md: a 3-sigma static-error estimate from block benches.

Reads the OTA bench's input offset (ota_offset_mv) and the fine comparator's offset at 1.22 V
common mode (fine_vos_1220_mv, HI's cell) from the mismatch samples of `signoff sim ... --samples N`
runs, and takes the steady bench's nominal (no mismatch) worst low-side and high-side static
errors per corner from the command line. Outside CI (make static-estimate); design review U1.

Generated file: the page it writes says so and names this script."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OTA_FIGURE = "ota_offset_mv"
HI_FIGURE = "fine_vos_1220_mv"
# HI's tap, T122, sits 20 mV above 1.2 V by design
HI_TAP_MV = 20.0
LIMIT_MV = 36.0
# The comparator bench ramps its input over -15 to +15 mV; an offset at the ramp's end is clipped
RAMP_END_MV = 14.75
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_samples(runs, bench, figure):
    """Figure of every mismatch sample under RUN/spec/BENCH/CORNER_sample_N/run.log, per corner.

    Returns {corner: [(sample, value or None)]}; None where the log has no such figure."""
    found = {}
    for run in runs:
        folder = Path(run) / "spec" / bench
        if not folder.is_dir():
            print(f"error: no {folder}", file=sys.stderr)
            sys.exit(1)
        for sample_dir in sorted(folder.iterdir()):
            match = re.fullmatch(r"(.+)_sample_(\d+)", sample_dir.name)
            if not match or match.group(1) not in CORNERS:
                continue
            value = None
            log = sample_dir / "run.log"
            if log.is_file():
                for line in log.read_text(errors="replace").splitlines():
                    hit = FIGURE_LINE.match(line)
                    if hit and hit.group(1) == figure:
                        try:
                            value = float(hit.group(2))
                        except ValueError:
                            value = None
            found.setdefault(match.group(1), []).append((int(match.group(2)), value))
    for corner in found:
        found[corner].sort()
    return found


def summary(samples, clip=None):
    """n, failed, clipped, mean, sigma (n - 1), least, greatest of one corner's samples."""
    values = [value for _, value in samples if value is not None and math.isfinite(value)]
    failed = len(samples) - len(values)
    clipped = sum(1 for value in values if clip is not None and abs(value) >= clip)
    if len(values) < 2:
        return {"n": len(values), "failed": failed, "clipped": clipped}
    return {"n": len(values), "failed": failed, "clipped": clipped,
            "mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "least": min(values), "greatest": max(values)}


def parse_nominal(items):
    nominal = {}
    for item in items:
        try:
            corner, figures = item.split("=", 1)
            low, high = (float(part) for part in figures.split(","))
        except ValueError:
            print(f"error: --nominal {item}: expected CORNER=LOW_MV,HIGH_MV", file=sys.stderr)
            sys.exit(2)
        if corner not in CORNERS:
            print(f"error: --nominal {item}: unknown corner {corner}", file=sys.stderr)
            sys.exit(2)
        nominal[corner] = (low, high)
    return nominal


def number(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--ota", nargs="+", required=True, metavar="RUN",
                        help="--out folders of signoff sim ... ota --samples N")
    parser.add_argument("--comparator", nargs="+", required=True, metavar="RUN",
                        help="--out folders of signoff sim ... comparator --samples N")
    parser.add_argument("--nominal", action="append", default=[], metavar="CORNER=LOW,HIGH",
                        help="steady bench at nominal: worst static_error_low_mv and "
                             "static_error_high_mv at the corner, in mV")
    parser.add_argument("--nominal-source", default="",
                        help="where the nominal figures come from (commit, command, folders)")
    parser.add_argument("--tap-error-mv", type=float, default=2.0,
                        help="T122's error allowed for in HI's trip (architecture: 2 mV)")
    parser.add_argument("--command", action="append", default=[],
                        help="a command that made the runs, quoted in the page")
    parser.add_argument("--min-samples", type=int, default=30)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    ota = read_samples(arguments.ota, "ota", OTA_FIGURE)
    hi = read_samples(arguments.comparator, "comparator", HI_FIGURE)
    nominal = parse_nominal(arguments.nominal)
    corners = [corner for corner in CORNERS if corner in ota or corner in hi]
    if not corners:
        print("error: no mismatch samples found in the runs given", file=sys.stderr)
        sys.exit(1)
    stats = {corner: (summary(ota.get(corner, [])), summary(hi.get(corner, []), RAMP_END_MV))
             for corner in corners}

    problems = []
    for corner, (ota_stats, hi_stats) in stats.items():
        for name, item in (("OTA", ota_stats), ("HI", hi_stats)):
            if item["n"] < arguments.min_samples:
                problems.append(f"{corner}: {item['n']} {name} samples with a figure, "
                                f"fewer than {arguments.min_samples}")
            if item["failed"]:
                problems.append(f"{corner}: {item['failed']} {name} samples without a figure")
            if item["clipped"]:
                problems.append(f"{corner}: {item['clipped']} HI samples at the bench's ramp end "
                                f"(+-{RAMP_END_MV} mV), so its sigma is low")
    missing = [corner for corner in CORNERS if corner not in corners]

    tap = arguments.tap_error_mv
    lines = ["# Static error: a 3-sigma estimate from block benches\n\n",
             "Generated by `tools/offset_estimate.py` (`make static-estimate`, outside CI); do not "
             "edit. This is an **estimate from block benches, not a sign-off row**: the rows that "
             "judge the static error are `static_error_corners` and `ramp` (steady and ramp "
             "benches, whole circuit). It answers design review U1 and the third revision of "
             "`architecture.md`: a 3-sigma estimate from the OTA's and HI's offsets with at least "
             "30 samples.\n\n",
             "## Formula\n\n",
             "The OTA compares VREG with T120F, so its input offset moves VREG one to one wherever "
             "the analog loop regulates, which covers the low side (the share's span up to SAT's "
             "trip, U1) and the analog band's upper end. HI fires when VREG exceeds T122 (1.22 V) "
             "by its own offset, which bounds the high side wherever units are shed. Per corner:\n\n",
             "- low side = nominal worst low-side error + 3 sigma(OTA)\n",
             f"- high side = max(nominal worst high-side error + 3 sigma(OTA), "
             f"{HI_TAP_MV:g} mV + tap error + mean(HI) + 3 sigma(HI))\n",
             "- estimate = max(low side, high side), against the 36 mV limit\n\n",
             "Only the OTA's sigma enters: its mean over samples is its systematic offset (the "
             "mirror's 7:5 output side is designed in), which the nominal steady figure already "
             "contains. HI's branch starts from the tap, not from a steady figure, so HI's mean "
             "(its systematic offset in the comparator bench) is added to its 3 sigma; "
             f"`architecture.md` writes the branch as 20 mV + 3 sigma(HI) + 2 mV of tap error, "
             f"taking the mean as zero. Tap error used here: {tap:g} mV (T122's error and "
             "ladder mismatch; the ladder bench's `t122_error_1220_mv` is the nominal part).\n\n",
             "Left out: the ladder's own mismatch on T120F (about 0.5 mV sigma by the ladder's "
             "design note, about +0.2 mV on 3 sigma in quadrature with the OTA), the unit's and "
             "buffer's mismatch except as the OTA bench's load, and the OTA bench's definition of "
             "offset (OUT meets OBAL) against the loop's real operating point, which differs by "
             "the systematic part only. The comparator bench resolves offsets in its ramp's "
             "0.5 mV steps (about 0.14 mV rms, negligible in quadrature).\n\n",
             "## Offsets, mismatch samples (fixed seeds)\n\n",
             f"OTA: `ota.{OTA_FIGURE}` (INP at balance less INN, 1.2 V). HI: "
             f"`comparator.{HI_FIGURE}` (kumrel_comparator_fine, 1.22 V common mode; positive "
             "raises HI's trip). mV.\n\n",
             "| Corner | OTA n | OTA mean | OTA sigma | OTA range | HI n | HI mean | HI sigma | "
             "HI range |\n",
             "|---|---|---|---|---|---|---|---|---|\n"]
    for corner in corners:
        ota_stats, hi_stats = stats[corner]
        cells = [corner]
        for item in (ota_stats, hi_stats):
            count = f"{item['n']}" + (f" ({item['failed']} failed)" if item["failed"] else "")
            spread = (f"{item['least']:.2f} to {item['greatest']:.2f}" if "least" in item else "-")
            cells += [count, number(item.get("mean")), number(item.get("sigma")), spread]
        lines.append("| " + " | ".join(cells) + " |\n")

    lines += ["\n## Estimate\n\n",
              "mV from 1.2 V. Nominal: the steady bench without mismatch at the corner's own VIN"
              + (f" ({arguments.nominal_source})" if arguments.nominal_source else "") + ".\n\n",
              "| Corner | Nominal low | Nominal high | 3 sigma OTA | Low side | High side via OTA | "
              "High side via HI | Estimate | Margin to 36 mV |\n",
              "|---|---|---|---|---|---|---|---|---|\n"]
    not_given = []
    worst = None  # (estimate, corner, low side, high side)
    for corner in corners:
        ota_stats, hi_stats = stats[corner]
        three_ota = 3 * ota_stats["sigma"] if "sigma" in ota_stats else None
        via_hi = (HI_TAP_MV + tap + hi_stats["mean"] + 3 * hi_stats["sigma"]
                  if "sigma" in hi_stats else None)
        low = high_ota = estimate = margin = None
        if corner in nominal and three_ota is not None:
            low = nominal[corner][0] + three_ota
            high_ota = nominal[corner][1] + three_ota
            if via_hi is not None:
                estimate = max(low, high_ota, via_hi)
                margin = LIMIT_MV - estimate
                if worst is None or estimate > worst[0]:
                    worst = (estimate, corner, low, max(high_ota, via_hi))
        elif corner not in nominal:
            not_given.append(corner)
        nominal_low, nominal_high = nominal.get(corner, (None, None))
        lines.append(f"| {corner} | {number(nominal_low)} | {number(nominal_high)} | "
                     f"{number(three_ota)} | {number(low)} | {number(high_ota)} | "
                     f"{number(via_hi)} | {number(estimate)} | {number(margin)} |\n")
    # The one line that tools/datasheet.py --estimate quotes
    if worst is None:
        lines.append("\nSummary: no corner had both its offsets and its nominal steady figures, "
                     "so no estimate was made.\n")
    else:
        lines.append(f"\nSummary: 3 sigma static error, estimated from block benches, at most "
                     f"{worst[0]:.1f} mV against 36 mV (worst at {worst[1]}: low side "
                     f"{worst[2]:.1f} mV, high side {worst[3]:.1f} mV), over "
                     f"{', '.join(c for c in corners if c in nominal)}.\n")
    notes = []
    if not_given:
        notes.append("No nominal steady figures were given for " + ", ".join(not_given)
                     + ": there only the 3 sigma adders and HI's branch are shown.")
    if missing:
        notes.append("Not run: " + ", ".join(missing) + ".")
    notes += problems
    if notes:
        lines.append("\n" + "\n".join(f"- {note}" for note in notes) + "\n")

    lines.append("\n## Runs\n\n")
    if arguments.command:
        lines += ["```\n"] + [f"{command}\n" for command in arguments.command] + ["```\n\n"]
    for name, runs in (("OTA", arguments.ota), ("Comparator", arguments.comparator)):
        lines.append(f"- {name}: " + ", ".join(f"`{run}`" for run in runs) + "\n")

    Path(arguments.output).write_text("".join(lines))
    for corner in corners:
        ota_stats, hi_stats = stats[corner]
        print(f"static-estimate: {corner}: sigma OTA {number(ota_stats.get('sigma'), 3)} mV "
              f"(n {ota_stats['n']}), HI mean {number(hi_stats.get('mean'), 3)} sigma "
              f"{number(hi_stats.get('sigma'), 3)} mV (n {hi_stats['n']})")
    for problem in problems:
        print(f"static-estimate: {problem}", file=sys.stderr)
    print(f"static-estimate: written to {arguments.output}")
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
