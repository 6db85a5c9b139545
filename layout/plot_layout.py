#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py: small picture of a GDS cell
# ==============================================================================
"""Draws the wells, diffusion, poly and metals of a GDS top cell into a PNG."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up
LAYERS = [
    ((64, 18), "deep n-well", "#d8d8f4"),
    ((64, 20), "n-well", "#cfe8c8"),
    ((86, 20), "poly resistor", "#f2c48a"),
    ((65, 20), "diffusion", "#5aa55a"),
    ((65, 44), "tap", "#a08040"),
    ((66, 20), "poly", "#d04848"),
    ((68, 20), "metal 1", "#4050c0"),
    ((69, 20), "metal 2", "#c040c0"),
    ((70, 20), "metal 3", "#30b0b0"),
    ((71, 20), "metal 4", "#909090"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = 7.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 1.6, height))
    for key, name, colour in LAYERS:
        shapes = [p.points for p in cell.get_polygons(layer=key[0], datatype=key[1])]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none",
                                               alpha=0.75, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
