#!/usr/bin/env python3
"""Phase noise by source"""

import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND = (10e3, 40e6)


def read(path):
    """Columns of the budget's spectra table, with every density finite and not negative."""
    try:
        with path.open() as table:
            names = table.readline().strip().split(",")
            values = np.loadtxt(table, delimiter=",", ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    if names[0] != "frequency_hz" or values.shape[1] != len(names) or values.shape[0] < 2:
        sys.exit(f"{path}: not a spectra table of the noise budget")
    if not np.all(np.isfinite(values)) or np.any(values[:, 1:] < 0):
        sys.exit(f"{path}: holds a density that is negative or not finite")
    return names, values


def main():
    parser = argparse.ArgumentParser(description="plot the noise budget's phase noise by source")
    parser.add_argument("spectra_csv", type=Path, help="noise_spectra.csv written by python3 -m model.noise")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="Phase noise at 4.0 GHz by source, tt, estimate (extracted core)")
    args = parser.parse_args()
    names, values = read(args.spectra_csv)
    frequency = values[:, 0]
    keep = (frequency >= 1e3) & (frequency <= 1e9)

    # draw the closed-loop sources, then the free-running oscillator and the reference
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    colours = iter(["tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown", "tab:pink", "tab:olive", "tab:cyan",
                    "tab:gray"])
    for index, name in enumerate(names[1:], start=1):
        level = 10 * np.log10(np.maximum(values[keep, index], 1e-30) / 2)
        if name == "free-running oscillator":
            axes.semilogx(frequency[keep], level, color="black", linestyle="--", linewidth=1, label=name)
        elif name == "reference":
            axes.semilogx(frequency[keep], level, color="grey", linestyle=":", linewidth=1.2,
                          label="reference, -150 dBc/Hz taken (apart)")
        else:
            axes.semilogx(frequency[keep], level, linewidth=1.2, color=next(colours, "black"), label=name.replace(";", ","))
    total = sum(values[:, index] for index, name in enumerate(names) if index
                and name not in ("free-running oscillator", "reference"))
    axes.semilogx(frequency[keep], 10 * np.log10(total[keep] / 2), color="tab:red", linewidth=2, label="sum, closed loop")
    axes.axvspan(*BAND, color="tab:green", alpha=0.08)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
