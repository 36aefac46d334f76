#!/usr/bin/env python3
"""Datasheet plots from the records in doc/records. Usage: plots.py RECORDS OUTPUT"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 110


def rows(path):
    """Data rows of a record, skipping its comment lines."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def transfer(records, output):
    data = rows(records / "transfer.csv")
    charge = [float(row["charge_pc"]) for row in data]
    out = [float(row["out_v"]) for row in data]
    code = [int(row["code"]) for row in data]
    error = [float(row["error_fc"]) for row in data]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.8), sharex=True)
    top.plot(charge, out, lw=1.0, label="out at the read tick")
    top.set_ylabel("out (V)")
    twin = top.twinx()
    twin.step(charge, code, where="post", color="tab:orange", lw=1.0, label="code")
    twin.set_ylabel("code")
    twin.set_ylim(-0.5, 7.5)
    top.set_title("Transfer, model at typ")
    bottom.plot(charge, error, lw=1.0)
    bottom.set_xlabel("charge (pC)")
    bottom.set_ylabel("read-back error (fC)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "transfer.png", dpi=DPI)
    plt.close(figure)


def linearity(records, output):
    data = rows(records / "linearity.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in sorted({row["corner"] for row in data}):
        points = [row for row in data if row["corner"] == corner]
        charge = [float(row["charge_pc"]) for row in points]
        deviation = [float(row["deviation_fc"]) for row in points]
        axis.plot(charge, deviation, marker="o", ms=3, lw=1.0, label=corner)
    axis.set_xlabel("charge (pC)")
    axis.set_ylabel("deviation from the line (fC)")
    axis.set_title("Residual nonlinearity, first range, transistors")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "linearity.png", dpi=DPI)
    plt.close(figure)


def noise(records, output):
    data = rows(records / "noise.csv")
    # groups inside the front-end term are indented in the record
    parts = [row["source"].startswith(" ") for row in data]
    labels = [("front end: " if part else "") + row["source"].strip() for row, part in zip(data, parts)]
    values = [float(row["enc_e"]) for row in data]
    colors = ["tab:gray" if part else "tab:blue" for part in parts]
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    axis.barh(labels[::-1], values[::-1], color=colors[::-1])
    axis.set_xlabel("ENC (e rms)")
    axis.set_title("Noise estimate at slow_hot")
    for index, value in enumerate(values[::-1]):
        axis.text(value, index, f" {value:.0f}", va="center", fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "noise.png", dpi=DPI)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    records, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    transfer(records, output)
    linearity(records, output)
    noise(records, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
