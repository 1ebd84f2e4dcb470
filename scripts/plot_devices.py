#!/usr/bin/python3
"""Fitted against kit currents for every device fit of one corner, one PNG per device."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from csv_rows import read_rows  # noqa: E402

COLUMNS = ["curve", "kind", "body", "held", "vg", "vd", "vs", "vb", "id_kit", "id_linearised", "id_charge_sheet"]


def read_fit(path):
    rows = read_rows(path, COLUMNS)
    if not rows:
        sys.exit(f"{path}: no points")
    table = {name: np.array([row[name] for row in rows]) for name in ("kind",)}
    for name in COLUMNS:
        if name == "kind":
            continue
        try:
            table[name] = np.array([float(row[name]) for row in rows])
        except ValueError as error:
            sys.exit(f"{path}: {error}")
    return table


def plot_device(path, out_dir):
    table = read_fit(path)
    device = path.name.removesuffix(".fit.csv")
    figure, (transfer, output) = plt.subplots(1, 2, figsize=(12, 5))

    for curve in np.unique(table["curve"]):
        rows = table["curve"] == curve
        kind = table["kind"][rows][0]
        body = table["body"][rows][0]
        held = table["held"][rows][0]
        axis = transfer if kind == "transfer" else output
        swept = np.abs(table["vg"] - table["vs"])[rows] if kind == "transfer" else np.abs(table["vd"] - table["vs"])[rows]
        style = "-" if body == 0 else "-."
        label = f"{'|Vds|' if kind == 'transfer' else '|Vgs|'} {held:.2f} V, |Vsb| {body:.1f} V"
        line, = axis.plot(swept, np.abs(table["id_kit"][rows]), style, label=label)
        axis.plot(swept, np.abs(table["id_linearised"][rows]), "--", color=line.get_color(), linewidth=0.8)
        axis.plot(swept, np.abs(table["id_charge_sheet"][rows]), ":", color=line.get_color(), linewidth=0.8)

    transfer.set_yscale("log")
    transfer.set_xlabel("|Vgs| (V)")
    transfer.set_ylabel("|Id| (A)")
    transfer.set_title(f"{device}: kit (solid), linearised (dashed), charge sheet (dotted)")
    output.set_xlabel("|Vds| (V)")
    output.set_ylabel("|Id| (A)")
    for axis in (transfer, output):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=6)

    target = out_dir / f"{path.parent.name}_{device}.png"
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args()

    fit_dir = pathlib.Path(arguments.build) / "devices" / arguments.corner
    files = sorted(fit_dir.glob("*.fit.csv"))
    if not files:
        sys.exit(f"{fit_dir}: no *.fit.csv, run circuitsettle devices --corner {arguments.corner} first")

    out_dir = pathlib.Path(arguments.build) / "plots"
    out_dir.mkdir(parents=True, exist_ok=True)
    for path in files:
        print(plot_device(path, out_dir))


if __name__ == "__main__":
    main()
