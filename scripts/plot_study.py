#!/usr/bin/python3
"""Histograms of the small-signal tau errors against the transient reference, one panel per method."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from csv_rows import read_rows  # noqa: E402

COLUMNS = ["cell", "corner", "loop", "method", "tau", "reference", "error"]
METHODS = ["kit", "linearised_strong", "charge_sheet_strong", "linearised_balance", "charge_sheet_balance"]


def read_errors(path):
    rows = read_rows(path, COLUMNS)
    errors = {method: [] for method in METHODS}
    for number, row in enumerate(rows, start=2):
        if row["method"] not in errors:
            sys.exit(f"{path}:{number}: unknown method {row['method']}")
        # the panels hold the master and latch rows; slave rows are tabulated in study_results.rst
        if row["error"] == "" or row["loop"] == "slave":
            continue
        try:
            errors[row["method"]].append(100 * float(row["error"]))
        except ValueError as error:
            sys.exit(f"{path}:{number}: {error}")
    if not any(errors.values()):
        sys.exit(f"{path}: no row has a transient reference")
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csv", default="build/study/study.csv", type=pathlib.Path)
    parser.add_argument("--out", default="build/plots/study_errors.png", type=pathlib.Path)
    arguments = parser.parse_args()
    if not arguments.csv.exists():
        sys.exit(f"{arguments.csv} is missing: run circuitsettle study first")
    errors = read_errors(arguments.csv)

    # one bin width for every panel so the spreads compare by eye
    every = np.concatenate([np.array(values) for values in errors.values() if values])
    low, high = np.floor(every.min() / 5) * 5, np.ceil(every.max() / 5) * 5
    bins = np.arange(low, high + 1, 1.0)

    figure, axes = plt.subplots(1, len(METHODS), figsize=(16, 3.6), sharey=True)
    for axis, method in zip(axes, METHODS):
        values = errors[method]
        axis.hist(values, bins=bins, color="tab:blue", edgecolor="black")
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"{method} ({len(values)} rows)", fontsize=9)
        axis.set_xlabel("tau_ss error against transient (%)")
    axes[0].set_ylabel("cell and corner rows")
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=80, metadata={"Software": "scripts/plot_study.py from build/study/study.csv"})
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
