#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_cap_bank_layout.py    Bank layout drawing for cap_bank_layout.png
# ----------------------------------------------------------------------------
# Usage: python3 doc/plots/plot_cap_bank_layout.py build/gds/cap_bank.gds OUT.png
import sys
from pathlib import Path

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity, legend
WHOLE = [
    ((67, 0), "#9e9e9e", 0.5, "Metal5 (bottom plates)"),
    ((36, 0), "#e67e22", 0.9, "MIM (top plates)"),
    ((126, 0), "#2e86de", 0.45, "TopMetal1 (taps)"),
    ((30, 0), "#16a085", 0.6, "Metal3 (supplies, G)"),
]
DETAIL = [
    ((31, 0), "#f6e7b4", 0.6, "NWell"),
    ((1, 0), "#27ae60", 0.7, "Activ"),
    ((5, 0), "#c0392b", 0.7, "GatPoly"),
    ((128, 0), "#e74c3c", 0.5, "PolyRes (rhigh)"),
    ((8, 0), "#3d5afe", 0.45, "Metal1"),
    ((10, 0), "#8e44ad", 0.45, "Metal2"),
    ((30, 0), "#16a085", 0.45, "Metal3"),
    ((50, 0), "#b7950b", 0.45, "Metal4"),
    ((67, 0), "#9e9e9e", 0.35, "Metal5"),
    ((36, 0), "#e67e22", 0.8, "MIM"),
]
FINE_WINDOW = (-27.5, 13.5, 27.5, 29.0)


def polygons(layout, cell, layer, window):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    region &= db.Region(db.DBox(*window).to_itype(layout.dbu))
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def draw(axis, layout, cell, layers, window):
    for layer, colour, alpha, name in layers:
        shapes = polygons(layout, cell, layer, window)
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour,
                                           alpha=alpha, linewidths=0.3, label=name))
    axis.set_xlim(window[0], window[2])
    axis.set_ylim(window[1], window[3])
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_cap_bank_layout.py CAP_BANK.gds OUT.png")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"plot_cap_bank_layout: {path} is missing (make layout)")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("cap_bank")
    if cell is None:
        sys.exit(f"plot_cap_bank_layout: {path} holds no cap_bank cell")
    box = cell.dbbox()
    whole = (box.left - 1, box.bottom - 1, box.right + 1, box.top + 1)

    figure = plt.figure(figsize=(10, 8))
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 3.2], height_ratios=[1, 1.3])
    overview = figure.add_subplot(grid[:, 0])
    draw(overview, layout, cell, WHOLE, whole)
    overview.set_ylabel("y (um)")
    overview.set_title(f"cap_bank, {box.width():.0f} x {box.height():.0f} um", fontsize=9, pad=22)
    for text in cell.each_shape(layout.find_layer(126, 25)) if layout.find_layer(126, 25) is not None else []:
        label = text.dtext
        overview.annotate(label.string, (label.x, label.y), fontsize=6, ha="center", va="bottom",
                          rotation=90)

    detail = figure.add_subplot(grid[0, 1])
    draw(detail, layout, cell, DETAIL, FINE_WINDOW)
    detail.set_title("Fine groups: unit, switch, pull-down, turned inverter, rhigh pair, VSS shield", fontsize=9)
    detail.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=5, fontsize=7, frameon=False)

    coarse = figure.add_subplot(grid[1, 1])
    rows = (-27.5, box.top - 64, 27.5, box.top - 40)
    draw(coarse, layout, cell, DETAIL, rows)
    coarse.set_title("Unit rows and a substrate tie row of the 32-unit coarse group", fontsize=9)
    coarse.set_ylabel("y (um)")
    detail.set_ylabel("y (um)")

    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110, metadata={"Software": "doc/plots/plot_cap_bank_layout.py"})


if __name__ == "__main__":
    main()
