# =============================================================================
# plot.py
# Layer plot of a drawn block from its GDS
# =============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

# Drawing order and colours, lowest layer first
STYLE = [
    ((1, 0),  "#2e8b57", 0.45),
    ((14, 0), "#d2b48c", 0.15),
    ((5, 0),  "#d62728", 0.70),
    ((6, 0),  "#000000", 0.80),
    ((8, 0),  "#1f77b4", 0.35),
    ((19, 0), "#17becf", 0.80),
    ((10, 0), "#9467bd", 0.30),
    ((29, 0), "#8c564b", 0.80),
    ((30, 0), "#ff7f0e", 0.25),
]


def plot_gds(gds, cell_name, png, width_in=6.0):
    cell = next(cell for cell in gdstk.read_gds(gds).cells if cell.name == cell_name)
    flat = cell.copy(cell_name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(width_in, width_in * (y1 - y0) / (x1 - x0) + 0.6))
    for (layer, datatype), colour, alpha in STYLE:
        for polygon in flat.get_polygons(layer=layer, datatype=datatype):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                   edgecolor="none", alpha=alpha))
    for label in flat.get_labels():
        axes.annotate(label.text, label.origin, ha="center", va="center", fontsize=8,
                      weight="bold")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell_name)
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    plt.close(figure)


if __name__ == "__main__":
    plot_gds(*sys.argv[1:4])
