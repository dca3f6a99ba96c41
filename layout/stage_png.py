import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

LAYERS = [
    ("Activ", (1, 0), "#3a9a3a"),
    ("GatPoly", (5, 0), "#c03030"),
    ("PolyRes", (128, 0), "#c03030"),
    ("Metal1", (8, 0), "#3050c0"),
    ("Metal2", (10, 0), "#b050b0"),
    ("Metal3", (30, 0), "#30a0a0"),
    ("Metal4", (50, 0), "#c08020"),
    ("Metal5", (67, 0), "#808080"),
    ("MIM", (36, 0), "#e0c000"),
    ("TopMetal1", (126, 0), "#603010"),
]
PORT_TEXTS = [(8, 25), (30, 25), (126, 25)]


def main(gds, target):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(9, 3.8), dpi=110)

    # layers, merged and flattened
    handles = []
    for name, (number, datatype), colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x, point.y) for point in polygon.to_simple_polygon().to_dtype(layout.dbu).each_point()]
                    for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour,
                                           linewidths=0.3, alpha=0.35))
        handles.append(Patch(color=colour, alpha=0.5, label=name))

    # port names
    for number, datatype in PORT_TEXTS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.trans.disp
                axes.annotate(shape.text_string, (position.x, position.y), fontsize=8,
                              color="black", ha="center", va="center", weight="bold")

    box = top.dbbox()
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: stage_png.py CELL.gds CELL.png", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
