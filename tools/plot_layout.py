import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS DRAWN, BOTTOM FIRST
# Cuts are left out: at this scale they only darken the picture.
SHOWN = [
    ("nwell", (64, 20), "#c8e6c9"),
    ("diff", (65, 20), "#4caf50"),
    ("tap", (65, 44), "#8d6e63"),
    ("poly", (66, 20), "#e53935"),
    ("met1", (68, 20), "#1e88e5"),
    ("met2", (69, 20), "#ab47bc"),
    ("met3", (70, 20), "#ffb300"),
    ("met4", (71, 20), "#00acc1"),
    ("capm", (89, 44), "#4e342e"),
]


def main(gds, picture):
    library = gdstk.read_gds(gds)
    cell = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(6.4, 6.4))
    for name, (layer, datatype), colour in SHOWN:
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        alpha = 0.6 if name in ("nwell", "met3") else 0.25 if name == "met4" else 0.45
        # capm as an outline, so that the plates under it still show
        faces, edges = ("none", colour) if name == "capm" else (colour, "none")
        axes.add_collection(PolyCollection(shapes, facecolors=faces, edgecolors=edges, alpha=alpha,
                                           label=name, antialiased=False))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center", weight="bold")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"ab_core drawn layout, {x1 - x0:.1f} um by {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
