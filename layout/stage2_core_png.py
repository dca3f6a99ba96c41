import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

GDS = "build/gds/stage2_core.gds"
PNG = "doc/layout_stage2_core.png"

# drawn bottom to top
LAYERS = [
    ("Activ", (1, 0), "#2e8b57", 0.35),
    ("GatPoly", (5, 0), "#c0392b", 0.45),
    ("PolyRes", (128, 0), "#c0392b", 0.45),
    ("Metal1", (8, 0), "#1f4e9c", 0.35),
    ("Metal2", (10, 0), "#8e44ad", 0.35),
    ("Metal3", (30, 0), "#d35400", 0.35),
    ("Metal5", (67, 0), "#7f8c8d", 0.35),
    ("MIM", (36, 0), "#f1c40f", 0.8),
    ("TopMetal1", (126, 0), "#16a085", 0.3),
]
TEXTS = [(8, 25), (10, 25), (30, 25), (126, 25)]


def main():
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(7.0, 5.0), dpi=110)
    for name, (number, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor=colour, alpha=alpha,
                                           linewidth=0.3, label=name))
    for number, datatype in TEXTS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                position = shapes.trans() * shape.text_trans.disp
                axes.annotate(shape.text_string, (position.x * layout.dbu, position.y * layout.dbu),
                              fontsize=8, fontweight="bold", ha="center", va="center")
            shapes.next()
    box = top.dbbox()
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("stage2_core")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(PNG)


if __name__ == "__main__":
    main()
