#!/usr/bin/env python3
"""Runs a command and prints the user and system time of it and of every process it waited for."""

import os
import subprocess
import sys


def main(command):
    if not command:
        print("usage: cpu_time.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    process = subprocess.Popen(command)
    # wait4 reports this child's own tree alone, whatever else the calling shell runs beside it.
    _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    print(f"CPU {seconds / 60:.1f} min ({seconds:.1f} s): {' '.join(command)}", flush=True)
    return os.waitstatus_to_exitcode(status)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
