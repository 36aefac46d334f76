#!/usr/bin/env python3
"""Datasheet records from the run folders of one whole sign-off run of the channel.
Usage: records.py SPEC_FOLDER RUN_NAME RECORDS"""

import csv
import pathlib
import re
import sys

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
ESTIMATE = re.compile(r"^estimate: (\s*)(.+?)\s+([0-9.]+) e rms$")


def line_fit(xs, ys):
    count = len(xs)
    sx, sy = sum(xs), sum(ys)
    sxx = sum(x * x for x in xs)
    sxy = sum(x * y for x, y in zip(xs, ys))
    slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
    return slope, (sy - slope * sx) / count


def linearity(spec, run, records):
    lines = [f"# Residual nonlinearity of the first range on transistors, linearity bench of {run}.",
             "corner,charge_pc,out_v,deviation_fc"]
    for corner in CORNERS:
        log = spec / "linearity" / corner / "run.log"
        points = [POINT.match(line.strip()) for line in log.read_text().splitlines()]
        points = [(float(m[1]), float(m[2])) for m in points if m]
        if len(points) != 12:
            raise SystemExit(f"{log}: {len(points)} points, expected 12")
        slope, intercept = line_fit([p[0] for p in points], [p[1] for p in points])
        for charge, out in points:
            deviation = (out - slope * charge - intercept) / slope * 1e3
            lines.append(f"{corner},{charge:.3f},{out:.6f},{deviation:.3f}")
    (records / "linearity.csv").write_text("\n".join(lines) + "\n")


def noise(spec, run, records):
    """The terms of the total, and the groups of the front end above 10 e."""
    log = spec / "noise" / "slow_hot" / "command.log"
    rows = []
    in_front_end = True
    for text in log.read_text().splitlines():
        match = ESTIMATE.match(text)
        if not match:
            continue
        indented, label, value = bool(match[1]), match[2], float(match[3])
        if not indented:
            rows.append((label, value))
            in_front_end = False
        elif in_front_end and value >= 10.0:
            rows.append((f"  {label}", value))
    if sum(1 for label, _ in rows if not label.startswith(" ")) < 5:
        raise SystemExit(f"{log}: too few noise terms")
    with open(records / "noise.csv", "w", newline="") as handle:
        handle.write(f"# Noise estimate at slow_hot from .noise, noise bench of {run}.\n")
        writer = csv.writer(handle)
        writer.writerow(["source", "enc_e"])
        for label, value in rows:
            writer.writerow([label, f"{value:.1f}"])


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, run, records = pathlib.Path(sys.argv[1]), sys.argv[2], pathlib.Path(sys.argv[3])
    records.mkdir(parents=True, exist_ok=True)
    linearity(spec, run, records)
    noise(spec, run, records)
    return 0


if __name__ == "__main__":
    sys.exit(main())
