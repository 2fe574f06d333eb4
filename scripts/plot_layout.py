"""Draws doc/array_layout.png, one bitcell and the lower-left corner of the array, from build/gds/array.gds.

Needs the klayout and matplotlib modules: make gds, then python3 scripts/plot_layout.py
"""
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "array.gds"
OUT = ROOT / "doc" / "array_layout.png"

# name, GDS layer, colour, opacity
LAYERS = [
    ("n-well", (64, 20), "#c8c8a0", 0.5),
    ("diffusion", (65, 20), "#3a9a3a", 0.6),
    ("tap", (65, 44), "#7a4aa0", 0.6),
    ("poly", (66, 20), "#d03030", 0.6),
    ("licon", (66, 44), "#000000", 0.8),
    ("li", (67, 20), "#4060e0", 0.35),
    ("mcon", (67, 44), "#202060", 0.8),
    ("metal 1", (68, 20), "#20a0c0", 0.3),
    ("via 1", (68, 44), "#604000", 0.8),
    ("metal 2", (69, 20), "#e09020", 0.3),
]
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5)]


def shapes(layout, cell, layer, window):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec_touching(index, window.to_itype(layout.dbu)))
    region = region.merged() & db.Region(window.to_itype(layout.dbu))
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]


def labels(layout, cell, window, top_only):
    found = []
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec_touching(index, window.to_itype(layout.dbu))
        if top_only:
            iterator.max_depth = 0
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                where = iterator.trans() * shape.text.trans.disp
                found.append((shape.text.string, where.x * layout.dbu, where.y * layout.dbu))
            iterator.next()
    return found


def panel(axis, layout, cell, window, title, top_only):
    for _, layer, colour, alpha in LAYERS:
        polygons = shapes(layout, cell, layer, window)
        if polygons:
            axis.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor=colour, alpha=alpha,
                                               linewidth=0.3))
    for text, x, y in labels(layout, cell, window, top_only):
        axis.text(x, y, text, fontsize=6, ha="center", va="center")
    axis.set_xlim(window.left, window.right)
    axis.set_ylim(window.bottom, window.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(title, fontsize=9)


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS}: no such file; run make gds first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("array")
    bitcell = layout.cell("bitcell")
    if top is None or bitcell is None:
        sys.exit(f"{GDS}: cells array and bitcell expected")
    box = bitcell.dbbox()
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 5), gridspec_kw={"width_ratios": [1, 1.35]})
    panel(left, layout, bitcell, db.DBox(0, 0, box.right, 4.0),
          "bitcell (xr0c0 orientation), 4.5 x 4.0 um", False)
    panel(right, layout, top, db.DBox(-2.4, -1.0, 15.0, 12.5),
          "lower-left corner of the 16 x 16 array, with supply straps and port stubs", True)
    figure.legend(handles=[Patch(facecolor=colour, alpha=alpha, label=name) for name, _, colour, alpha in LAYERS],
                  loc="lower center", ncol=len(LAYERS), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(OUT, dpi=90)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
