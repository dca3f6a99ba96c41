import os
import sys
import tempfile
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path.insert(0, str(KLAYOUT_PYTHON))
sys.path.insert(0, str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python"))

# the kit's library writes and deletes preprocessed PCell sources in the temporary folder,
# so a private one keeps layout scripts run side by side from reading each other's copies
PRIVATE_TEMP = Path("build/tmp/stage1_core")
PRIVATE_TEMP.mkdir(parents=True, exist_ok=True)
tempfile.tempdir = str(PRIVATE_TEMP)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

from emitter_mesh import STAGE1 as MESH, via_grid  # noqa: E402

LAYERS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
    "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125,
}

PITCH = MESH.pitch
RF_ROW = MESH.row_y
MIRROR_ROW = 12.0
CAP_SIDE = 12.0
CAP_GAP = 46.6
CAP_BOTTOM = -13.0
FEED_BAR = (-14.0, -11.0)

BASE_BUS = (-1.5, -1.02)
BASE_DROP = -1.26
BASE_STUB = -6.1
BALLAST_LENGTH = 2.62
FEED_LENGTH = 1.0
MIRROR_RESISTOR = (1.0, 200.0)
EMITTER_LENGTH = 60.0


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name)).insert(box)

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        transform = db.DTrans(rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        pins = db.Region(cell.begin_shapes_rec(self.layout.layer(8, 2)))
        return [box.to_dtype(self.layout.dbu).transformed(transform)
                for box in (polygon.bbox() for polygon in pins.each())]

    def stack(self, bottom, top, x, y, columns=2, rows=2):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        self.place("via_stack", params, x, y)

    def port(self, name, layer, x, y, half=0.3):
        self.top.shapes(self.layer(layer, 2)).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layer(layer, 25)).insert(db.DText(name, db.DTrans(x, y)))


def centre(box):
    return box.center().x, box.center().y


def draw_stage1_core(layout):
    layout.technology_name = "sg13g2"
    top = layout.create_cell("stage1_core")
    draw = Drawing(layout, top)

    # rf row, with the mirror row above sharing its centroid
    rf = MESH.device_x()
    mirror = [PITCH * (index - 1) for index in range(3)]
    for x in rf:
        draw.place("npn13G2", {"Nx": 1}, x, RF_ROW)
        draw.rect("Metal1", x - 0.925, 1.01, x + 0.925, 2.9)
        draw.stack("Metal1", "Metal3", x, 2.5, 3, 2)
    for x in mirror:
        draw.place("npn13G2", {"Nx": 1}, x, MIRROR_ROW)
        draw.rect("Metal1", x - 0.925, MIRROR_ROW + 1.01, x + 0.925, MIRROR_ROW + 3.7)
        draw.stack("Metal1", "Metal2", x, MIRROR_ROW + 3.35, 3, 1)
        draw.rect("Metal1", x - 0.975, MIRROR_ROW - 3.35, x + 0.975, MIRROR_ROW - 1.02)
        draw.stack("Metal1", "Metal2", x, MIRROR_ROW - 3.0, 3, 1)

    # collector bus on metal3 above the row, base bus on metal1 along the base contacts
    edge = rf[-1] + 0.975
    draw.rect("Metal3", -edge, 1.5, edge, 3.5)
    draw.rect("Metal1", -edge, BASE_BUS[0], edge, BASE_BUS[1])
    draw.rect("Metal3", -1.0, 3.5, 1.0, 6.0)
    draw.rect("Metal1", -0.35, BASE_STUB, 0.35, BASE_BUS[1])
    draw.port("c", "Metal3", 0.0, 5.5)
    draw.port("b", "Metal1", 0.0, -5.5)

    # feedback capacitor between the buses, its bottom plate dropped onto the base bus
    draw.place("cmim", {"w": "1.15u", "l": "1.15u"}, -0.575, -0.575)
    draw.stack("Metal1", "Metal5", 0.0, BASE_DROP, 2, 2)
    draw.rect("Metal5", -0.5, BASE_DROP - 0.35, 0.5, -0.5)
    draw.rect("TopMetal1", -0.82, -0.82, 0.82, 3.32)
    draw.stack("Metal3", "TopMetal1", 0.0, 2.5)

    # emitters straight into the ground mesh, its rail tied to the substrate rows at both ends
    for layer, box in MESH.shapes():
        draw.rect(layer, *box)
    rail = MESH.rail()
    for x in (-15.0, 15.0):
        draw.rect("Metal2", x - 0.5, rail[1], x + 0.5, rail[3])
        for via in ("Via1", "Via2"):
            for cut in via_grid(x - 0.5, rail[1], x + 0.5, rail[3], via):
                draw.rect(via, *cut)
        draw.rect("Metal1", x - 0.5, -16.0, x + 0.5, 19.0)

    # substrate ties below the rf row and above the mirror row
    draw.place("ptap1", {"w": "31u", "l": "1u"}, -15.5, -16.5)
    draw.place("ptap1", {"w": "72u", "l": "1u"}, -36.0, 18.0)
    draw.port("vss", "Metal3", 0.0, (rail[1] + rail[3]) / 2)
    draw.top.shapes(draw.layer("Metal3", 2)).insert(db.DBox(*rail))

    # mirror bars: bias on the collectors, mirror on the bases, tail on the emitters
    y = MIRROR_ROW
    draw.rect("Metal2", -12.5, y + 3.0, mirror[-1] + 0.925, y + 3.7)
    draw.rect("Metal2", mirror[0] - 0.975, y - 3.35, 12.5, y - 2.65)
    draw.rect("Metal2", -35.85, y - 0.785, mirror[-1] + 0.925, y + 0.77)
    draw.stack("Metal2", "Metal4", -12.0, y + 3.35)
    draw.stack("Metal2", "Metal4", 12.0, y - 3.0)

    # feed bypass capacitors on either side, bias on top plates, feed on bottom plates
    plate_top = CAP_BOTTOM + CAP_SIDE
    for x in (-CAP_GAP - CAP_SIDE, CAP_GAP):
        draw.place("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}, x, CAP_BOTTOM)
        draw.rect("TopMetal1", x - 0.04, plate_top - 1.0, x + CAP_SIDE + 0.04, 38.5)
    right = CAP_GAP + CAP_SIDE + 0.6
    draw.rect("Metal5", -right, FEED_BAR[0], right, FEED_BAR[1])

    # bias line from the mirror to the top plates
    draw.rect("Metal4", -12.5, y + 3.35, -11.5, 39.5)
    draw.stack("Metal4", "TopMetal1", -12.0, 39.5)

    # emitter resistor above the mirror, its tail end kept at the end of the tail bar
    pins = draw.place("rsil", {"w": "2u", "l": f"{EMITTER_LENGTH:g}u"}, EMITTER_LENGTH - 35.0, 29.0, 1)
    vss_end, tail_end = sorted(pins, key=lambda box: -box.center().x)
    x, y = centre(tail_end)
    draw.rect("Metal1", x - 0.35, y - 0.98, x + 0.35, y + 0.98)
    draw.stack("Metal1", "Metal2", x, y)
    draw.rect("Metal2", -35.85, MIRROR_ROW, x + 0.35, y + 0.3)
    x, y = centre(vss_end)
    draw.rect("Metal1", x - 0.1, y - 0.98, 36.0, y + 0.98)
    draw.rect("Metal1", 35.0, 18.0, 36.0, y)

    # mirror resistor along the top edge, the bias bar run out to its far end
    width, length = MIRROR_RESISTOR
    pins = draw.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, length / 2 + 1.0, 43.5, 1)
    mirror_end, bias_end = sorted(pins, key=lambda box: -box.center().x)
    far = min(-right, bias_end.left - 0.6)
    draw.rect("TopMetal1", far, 38.0, right, 41.0)
    draw.port("bias", "TopMetal1", 0.0, 39.5)
    x, y = centre(mirror_end)
    draw.rect("Metal1", x - 0.35, y - 0.48, x + 0.35, y + 0.48)
    draw.stack("Metal1", "Metal4", x, y)
    draw.rect("Metal4", 11.5, MIRROR_ROW - 3.0, 12.5, y + 0.3)
    draw.rect("Metal4", 11.5, y - 0.3, x + 0.35, y + 0.3)
    x, y = centre(bias_end)
    draw.rect("Metal1", x - 0.35, 39.0, x + 0.35, y + 0.48)
    draw.stack("Metal1", "TopMetal1", x, 39.5)

    # base ballast below the base stub, its feed end dropped onto the feed bar
    pins = draw.place("rppd", {"w": "1.5u", "l": f"{BALLAST_LENGTH}u"}, -0.75, BASE_STUB - 0.6 - BALLAST_LENGTH)
    feed_end, base_end = sorted(pins, key=lambda box: box.center().y)
    x, y = centre(base_end)
    draw.rect("Metal1", x - 0.35, y - 0.15, x + 0.35, BASE_STUB + 0.1)
    x, y = centre(feed_end)
    draw.rect("Metal1", x - 0.35, y - 0.46, x + 0.35, y + 0.15)
    draw.stack("Metal1", "Metal5", x, y - 0.15)
    draw.rect("Metal5", x - 0.5, FEED_BAR[0] + 0.5, x + 0.5, y - 0.15)

    # feed resistor beside the mirror, its feed end dropped onto the feed bar
    pins = draw.place("rppd", {"w": "1u", "l": f"{FEED_LENGTH}u"}, -42.0, 20.0)
    feed_end, bias_end = sorted(pins, key=lambda box: box.center().y)
    x, y = centre(bias_end)
    draw.rect("Metal1", x - 0.35, y - 0.15, x + 0.35, 39.8)
    draw.stack("Metal1", "TopMetal1", x, 39.5)
    x, y = centre(feed_end)
    draw.rect("Metal1", x - 0.35, y - 0.46, x + 0.35, y + 0.15)
    draw.stack("Metal1", "Metal5", x, y - 0.15)
    draw.rect("Metal5", x - 0.5, FEED_BAR[0] + 0.5, x + 0.5, y + 0.4)

    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_stage1_core(layout)
    target = Path("build/gds/stage1_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(target))


if __name__ == "__main__":
    main()
