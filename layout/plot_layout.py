#!/usr/bin/env python3
"""Layout picture of a GDS cell."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawing order and colours, bottom layer first
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 20), "diff", "#66bb6a"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#e53935"),
    ((67, 20), "li1", "#90caf9"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#8e24aa"),
    ((70, 20), "met3", "#fb8c00"),
    ((89, 44), "capm", "#6d4c41"),
    ((71, 20), "met4", "#fdd835"),
    ((72, 20), "met5", "#26c6da"),
]


def main(gds_path, png_path, cell_name="vco_core"):
    # Flatten the top cell
    library = gdstk.read_gds(gds_path)
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        sys.exit(f"plot_layout: no cell {cell_name} in {gds_path}")
    top = cells[cell_name].copy(cell_name + "_flat").flatten()
    print(f"plot_layout: {len(top.polygons)} polygons in {cell_name}")

    # Draw each layer as one collection
    figure, axes = plt.subplots(figsize=(8, 8), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in top.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    for label in top.labels:
        if label.layer in (68, 69, 70, 71, 72) and label.texttype in (5, 16):
            axes.annotate(label.text, label.origin, fontsize=6, ha="center")

    # Frame and save
    (x_low, y_low), (x_high, y_high) = top.bounding_box()
    axes.set_xlim(x_low, x_high)
    axes.set_ylim(y_low, y_high)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x_high - x_low:.0f} x {y_high - y_low:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_layout: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py GDS PNG [CELL]")
    main(*sys.argv[1:])
