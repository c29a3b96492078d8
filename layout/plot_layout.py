"""Plot of a GDS top cell, drawn layers only, for the documents."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity
LAYERS = [
    ((64, 20), "#d8d8a0", 0.5),   # nwell
    ((65, 20), "#2e9e2e", 0.8),   # diffusion
    ((65, 44), "#7fbf3f", 0.8),   # taps
    ((66, 20), "#d03030", 0.8),   # poly
    ((68, 20), "#3050d0", 0.35),  # met1
    ((69, 20), "#c050c0", 0.35),  # met2
    ((70, 20), "#30a0a0", 0.35),  # met3
    ((89, 44), "#606060", 0.5),   # MIM
    ((71, 20), "#e0a020", 0.35),  # met4
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(12, 3.2), dpi=110)
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        shapes = [polygon.points for polygon in polygons]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(top.name, fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
