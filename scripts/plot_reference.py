#!/usr/bin/python3
"""Histograms of our Liberty against the kit's tables of one corner, one panel per kind of table."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from csv_rows import read_rows  # noqa: E402

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "setup", "hold"]


def kind_of(row):
    if row["timing_type"].startswith("setup"):
        return "setup"
    if row["timing_type"].startswith("hold"):
        return "hold"
    return row["table"]


def read_errors(path):
    rows = read_rows(path, COLUMNS)
    errors = {kind: [] for kind in KINDS}
    for number, row in enumerate(rows, start=2):
        kind = kind_of(row)
        if kind not in errors:
            sys.exit(f"{path}:{number}: unknown table {row['table']} of {row['timing_type']}")
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError as error:
            sys.exit(f"{path}:{number}: {error}")
        # constraints near zero have no useful relative error, so they are compared in picoseconds
        errors[kind].append(own - kit if kind in ("setup", "hold") else 100 * (own - kit) / abs(kit))
    if not any(errors.values()):
        sys.exit(f"{path}: no rows")
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csv", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args()
    if not arguments.csv.exists():
        sys.exit(f"{arguments.csv} is missing: run signoff on the library first")
    errors = read_errors(arguments.csv)

    figure, axes = plt.subplots(1, len(KINDS), figsize=(18, 3.6))
    for axis, kind in zip(axes, KINDS):
        values = np.array(errors[kind])
        unit = "ps" if kind in ("setup", "hold") else "%"
        if len(values):
            clipped = np.clip(values, -50, 50)
            axis.hist(clipped, bins=np.arange(-50, 51, 2.5), color="tab:blue", edgecolor="black")
            median = np.median(np.abs(values))
            print(f"{kind}: {len(values)} entries, median |error| {median:.2f} {unit}, largest {np.abs(values).max():.1f} {unit}")
            axis.set_title(f"{kind} ({len(values)}), median |e| {median:.1f} {unit}", fontsize=9)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_xlabel(f"ours - kit ({unit}, clipped at 50)")
    axes[0].set_ylabel("entries")
    figure.suptitle(f"circuitsettle_{arguments.corner} against the kit's tables")
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()
