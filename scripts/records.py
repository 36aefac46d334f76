#!/usr/bin/env python3
"""Datasheet records from the run folders of one whole sign-off run of the channel.
Usage: records.py SPEC_FOLDER RUN_NAME RECORDS"""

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
    log = spec / "noise" / "slow_hot" / "command.log"
    lines = [f"# Noise estimate at slow_hot from .noise, noise bench of {run}.", "source,enc_e"]
    found = 0
    for text in log.read_text().splitlines():
        match = ESTIMATE.match(text)
        if not match or match[1]:
            continue
        lines.append(f"{match[2]},{float(match[3]):.1f}")
        found += 1
    if found < 5:
        raise SystemExit(f"{log}: {found} noise terms")
    (records / "noise.csv").write_text("\n".join(lines) + "\n")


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
