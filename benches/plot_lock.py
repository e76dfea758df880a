#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot phase error and vctrl against reference cycles")
    parser.add_argument("cycles_csv", type=Path, help="loop_cycles.csv written by benches/loop.py")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="Lock transient, whole loop on transistors, tt (extracted core)")
    args = parser.parse_args()

    # Read the bench's cycle table
    with args.cycles_csv.open() as table:
        rows = list(csv.DictReader(table))
    if not rows:
        sys.exit(f"{args.cycles_csv} holds no cycles")
    cycle = [int(float(row["cycle"])) for row in rows]
    error = [float(row["error_s"]) * 1e12 for row in rows]
    vctrl = [float(row["vctrl_v"]) * 1e3 for row in rows]

    # Draw both traces on one cycle axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(cycle, error, marker=".", linewidth=1)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axvspan(90, 99, color="tab:green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_title(args.title, fontsize=9)
    bottom.plot(cycle, vctrl, color="tab:orange", linewidth=1)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
