#!/usr/bin/env python3
"""Time of each bench in a finished signoff run, from the files of its run folders."""

import pathlib
import sys


def run_seconds(folder):
    """From the deck or command line written at the start to the log written at the end."""
    pairs = [("run.sp", "run.log"), ("command.log.cmd", "command.log")]
    for start, end in pairs:
        first, last = folder / start, folder / end
        if first.exists() and last.exists():
            return last.stat().st_mtime - first.stat().st_mtime
    return None


def main(spec):
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        print(f"no bench folders under {spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<14} {'runs':>5} {'CPU s':>9} {'longest s':>10}")
    total = 0.0
    for bench in benches:
        times = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        times = [t for t in times if t is not None]
        if not times:
            print(f"{bench.name:<14} {'-':>5} {'no timed run':>20}")
            continue
        total += sum(times)
        print(f"{bench.name:<14} {len(times):>5} {sum(times):>9.0f} {max(times):>10.0f}")
    print(f"{'all':<14} {'':>5} {total:>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(pathlib.Path(sys.argv[1])))
