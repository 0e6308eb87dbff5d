#!/usr/bin/env python3
"""Plots of both drawn gain stages from the GDS that make layout writes."""

# Generated figures: doc/figures/vg_stage1_layout.png and vg_stage2_layout.png are
# redrawn from build/gds by `make layout-plots` and committed as they come out.
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [  # GDS layer, datatype, colour, opacity, name
    (64, 20, "#c8e6c9", 0.5, "nwell"),
    (65, 20, "#43a047", 0.8, "diff"),
    (65, 44, "#1b5e20", 0.8, "tap"),
    (66, 20, "#e53935", 0.8, "poly"),
    (66, 13, "#880e4f", 0.6, "poly resistor"),
    (68, 20, "#1e88e5", 0.35, "met1"),
    (69, 20, "#8e24aa", 0.35, "met2"),
    (70, 20, "#fb8c00", 0.35, "met3"),
    (89, 44, "#6d4c41", 0.5, "capm"),
]


def plot(gds, png):
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = 6.0
    width = min(7.0, max(3.2, height * (x1 - x0) / (y1 - y0) + 1.6))
    figure, axes = plt.subplots(figsize=(width, height), dpi=100)
    for layer, datatype, colour, alpha, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    source = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = pathlib.Path("doc/figures")
    for name in ("vg_stage1", "vg_stage2"):
        plot(source / f"{name}.gds", target / f"{name}_layout.png")


if __name__ == "__main__":
    main()
