#!/usr/bin/env python3
"""Plot a drawn cell from its GDS: python3 layout/plot_layout.py build/layout/edge_combiner.gds doc/edge_combiner_layout.png"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# (layer, datatype): (colour, opacity, name), drawn in this order
STYLE = {
    (31, 0): ("#c9b458", 0.25, "NWell"), (14, 0): ("#e0a0e0", 0.25, "pSD"), (1, 0): ("#2ca02c", 0.55, "Activ"),
    (5, 0): ("#d62728", 0.7, "GatPoly"), (6, 0): ("#000000", 1.0, "Cont"), (8, 0): ("#1f77b4", 0.35, "Metal1"),
    (19, 0): ("#17becf", 1.0, "Via1"), (10, 0): ("#ff7f0e", 0.35, "Metal2"), (29, 0): ("#8c564b", 1.0, "Via2"),
    (30, 0): ("#9467bd", 0.45, "Metal3"),
}


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    (x1, y1), (x2, y2) = cell.bounding_box()
    fig, ax = plt.subplots(figsize=(12, 12 * (y2 - y1 + 1) / (x2 - x1 + 1) + 0.6), dpi=130)
    for key, (colour, alpha, name) in STYLE.items():
        shapes = [p for p in cell.get_polygons() if (p.layer, p.datatype) == key]
        for n, p in enumerate(shapes):
            ax.fill(*p.points.T, color=colour, alpha=alpha, lw=0, label=name if n == 0 else None)
    for label in cell.labels:
        ax.text(*label.origin, label.text, fontsize=6, ha="center", va="center", fontweight="bold")
    ax.set_xlim(x1 - 0.3, x2 + 0.3)
    ax.set_ylim(y1 - 0.3, y2 + 0.3)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell.name}: {x2 - x1:.2f} x {y2 - y1:.2f} um")
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=10, fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
