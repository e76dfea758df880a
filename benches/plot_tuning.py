#!/usr/bin/env python3
"""Tuning curves of every band from the vco bench's table."""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(table_path, png_path, title):
    # Read the table
    curves = defaultdict(list)
    with open(table_path) as table:
        for row in csv.DictReader(table):
            curves[int(row["band"])].append((float(row["vtune_v"]), float(row["frequency_hz"]) / 1e9))
    if len(curves) != 16 or any(len(points) < 2 for points in curves.values()):
        sys.exit(f"plot_tuning: {table_path} does not hold every band at two tuning voltages or more")
    print(f"plot_tuning: {sum(map(len, curves.values()))} points in 16 bands")

    # Draw one line a band
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=110)
    colours = plt.cm.viridis([band / 15 for band in range(16)])
    for band, points in sorted(curves.items()):
        vtune, frequency = zip(*sorted(points))
        axes.plot(vtune, frequency, marker="o", markersize=3, color=colours[band], label=f"{band}")
    axes.axhline(4.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="band", fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_tuning: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py TUNING_CSV PNG TITLE")
    main(*sys.argv[1:])
