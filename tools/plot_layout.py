#!/usr/bin/env python3
"""Draw GDS cells side by side into a small PNG, a few layers each, for the datasheet.

    plot_layout.py OUT_PNG GDS [GDS ...]
"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom to top
SHOWN = [
    ((64, 20), "n-well", "#d8c8a0", 0.5),
    ((65, 20), "diffusion", "#3c9a3c", 0.7),
    ((65, 44), "tap", "#2f6f2f", 0.7),
    ((66, 20), "poly", "#c8323c", 0.7),
    ((68, 20), "metal 1", "#3c64c8", 0.35),
    ((69, 20), "metal 2", "#c864c8", 0.35),
    ((70, 20), "metal 3", "#50b4b4", 0.35),
    ((89, 44), "MIM", "#e09030", 0.45),
]


def top_cell(path):
    lib = gdstk.read_gds(path)
    tops = lib.top_level()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {path} has {len(tops)} top cells, not one")
    return tops[0].flatten()


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    out, paths = argv[1], argv[2:]
    cells = [top_cell(p) for p in paths]
    # one scale for every cell
    widths = [c.bounding_box()[1][0] - c.bounding_box()[0][0] for c in cells]
    fig, axes = plt.subplots(1, len(cells), figsize=(10, 4.6), width_ratios=widths)
    axes = [axes] if len(cells) == 1 else axes
    for ax, cell in zip(axes, cells):
        (x0, y0), (x1, y1) = cell.bounding_box()
        for (layer, datatype), name, colour, alpha in SHOWN:
            polys = [p.points for p in cell.polygons if p.layer == layer and p.datatype == datatype]
            if polys:
                ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                                 alpha=alpha, label=name))
        ax.set_xlim(x0, x1)
        ax.set_ylim(y0, y1)
        ax.set_aspect("equal")
        ax.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=10)
        ax.set_xlabel("um")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=4, fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(sys.argv)
