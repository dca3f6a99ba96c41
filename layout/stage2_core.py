import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

from emitter_mesh import STAGE2 as MESH, via_grid  # noqa: E402

LIBRARY = "SG13_dev"

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}

# rf array, devices abutted on their substrate rings
RF_X = MESH.device_x()

# the base bus is metal1 along the base contacts, under the ground mesh's ribs, because
# every femtofarad on b costs about 0.06 dB of S21 at 60 GHz. The collector bus is
# topmetal1 above the devices, thick enough for the 18 mA of the stage, and its stubs
# load only c, which costs a sixth as much.
COLLECTOR_BUS = (3.9, 5.6)
COLLECTOR_PAD = (4.15, 5.35)
BASE_BUS = (-1.5, -1.02)
BUS_HALF = RF_X[-1] + 1.0

# ballast stub between the substrate rings of the middle devices
STUB = 0.15

# feedback capacitor at the array centre on the base side, so that only its topmetal1
# lead reaches across to the collector bus
CAP_Y = -0.7

# mirror row below the array, centred under it
MIRROR_Y = -8.0
MIRROR_X = (-5.5, 5.5)

# substrate ties
TIE_TOP = 6.0
TIE_BOTTOM = MIRROR_Y - 24.0
TIE_SIDE = 21.2


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, layer, x1, y1, x2, y2, via="Via1"):
    for cut in via_grid(x1, y1, x2, y2, via):
        box(cell, layer, *cut)


def place(layout, top, name, params, x, y, rotation=0):
    pcell = layout.create_cell(name, LIBRARY, params)
    if pcell is None:
        raise RuntimeError(f"{LIBRARY} has no pcell {name}")
    top.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(rotation, False, x, y)))
    return pcell


def label(layout, top, metal, text, x, y, half=0.1):
    x, y = round(x * 200) / 200, round(y * 200) / 200
    top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(x, y)))
    box(top, layout.layer(*PINS[metal]), x - half, y - half, x + half, y + half)


def draw_stage2_core(layout):
    layout.technology_name = "sg13g2"
    top = layout.create_cell("stage2_core")
    m = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    # rf array
    for x in RF_X:
        place(layout, top, "npn13G2", {"Nx": 1}, x, 0.0)

        # collector up to its bus
        box(top, m["Metal1"], x - 0.925, 1.01, x + 0.925, COLLECTOR_PAD[1])
        for level in range(1, 5):
            if level > 1:
                box(top, m[f"Metal{level}"], x - 0.925, COLLECTOR_PAD[0], x + 0.925, COLLECTOR_PAD[1])
            vias(top, m[f"Via{level}"], x - 0.925, COLLECTOR_PAD[0], x + 0.925, COLLECTOR_PAD[1], f"Via{level}")
        box(top, m["Metal5"], x - 0.925, COLLECTOR_PAD[0], x + 0.925, COLLECTOR_PAD[1])
        vias(top, m["TopVia1"], x - 0.925, COLLECTOR_PAD[0], x + 0.925, COLLECTOR_PAD[1], "TopVia1")

    box(top, m["TopMetal1"], -BUS_HALF - 0.1, COLLECTOR_BUS[0], BUS_HALF + 0.1, COLLECTOR_BUS[1])
    box(top, m["Metal1"], -BUS_HALF, BASE_BUS[0], BUS_HALF, BASE_BUS[1])

    # emitters straight into the ground mesh, its rail tied to the side ties
    for layer, shape in MESH.shapes():
        box(top, m[layer], *shape)
    rail = MESH.rail()
    for side in (-1, 1):
        x1, x2 = side * (TIE_SIDE - 0.5), side * (TIE_SIDE + 0.5)
        box(top, m["Metal2"], x1, rail[1], x2, rail[3])
        for via in ("Via1", "Via2"):
            vias(top, m[via], x1, rail[1], x2, rail[3], via)

    # feedback capacitor
    mim = 1.15
    place(layout, top, "cmim", {"w": f"{mim}u", "l": f"{mim}u"}, -mim / 2, CAP_Y - mim / 2)

    # top plate up into the collector bus, widened to the topmetal1 minimum (TM1.a)
    box(top, m["TopMetal1"], -0.82, CAP_Y - 0.63, 0.82, COLLECTOR_BUS[0])

    # bottom plate down to the base bus
    box(top, m["Metal5"], -0.4, BASE_BUS[0], 0.4, CAP_Y)
    for level in range(1, 5):
        if level > 1:
            box(top, m[f"Metal{level}"], -0.4, BASE_BUS[0], 0.4, BASE_BUS[1])
        vias(top, m[f"Via{level}"], -0.4, BASE_BUS[0], 0.4, BASE_BUS[1], f"Via{level}")

    # mirror pair, same orientation as the array and on its centre line
    for x in MIRROR_X:
        place(layout, top, "npn13G2", {"Nx": 1}, x, MIRROR_Y)

        # base down to the mirror line
        box(top, m["Metal1"], x - 0.975, MIRROR_Y - 4.4, x + 0.975, MIRROR_Y - 1.02)
        vias(top, m["Via1"], x - 0.975, MIRROR_Y - 4.4, x + 0.975, MIRROR_Y - 3.6)

    # collectors and the ballast's lower end on one bias bar
    bias_bar = (MIRROR_Y + 1.01, MIRROR_Y + 1.25)
    box(top, m["Metal1"], -11.5, bias_bar[0], MIRROR_X[1] + 0.925, bias_bar[1])

    # emitters joined on metal2 above the tail resistor
    tail = (MIRROR_Y - 0.5, MIRROR_Y + 0.5)
    box(top, m["Metal2"], MIRROR_X[0] - 0.925, tail[0], MIRROR_X[1] + 0.925, tail[1])

    # mirror line below the pair
    mirror = (MIRROR_Y - 4.4, MIRROR_Y - 3.6)
    box(top, m["Metal2"], -11.5, mirror[0], MIRROR_X[1] + 0.975, mirror[1])

    # base ballast from the base bus to the bias bar, under the mesh's rail
    rb_w, rb_l = 1.0, 1.8
    rb_y = bias_bar[1] + 0.55
    place(layout, top, "rppd", {"w": f"{rb_w}u", "l": f"{rb_l}u"}, -rb_w / 2, rb_y)
    box(top, m["Metal1"], -STUB, rb_y + rb_l + 0.13, STUB, BASE_BUS[1])
    box(top, m["Metal1"], -0.98, bias_bar[0], 0.98, rb_y - 0.13)

    # emitter resistor from the tail to the bottom ties
    re_w, re_l = 2.0, 11.03
    re_y = tail[1] - 0.5 - re_l
    place(layout, top, "rsil", {"w": f"{re_w}u", "l": f"{re_l}u"}, -re_w / 2, re_y)
    vias(top, m["Via1"], -0.98, re_y + re_l + 0.07, 0.98, re_y + re_l + 0.33)
    box(top, m["Metal1"], -0.98, TIE_BOTTOM, 0.98, re_y - 0.07)

    # mirror resistor beside the pair, from the bias bar down to the mirror line
    rm_w, rm_l = 1.0, 22.0
    rm_x = -11.5
    rm_y = bias_bar[1] - 0.43 - rm_l
    place(layout, top, "rppd", {"w": f"{rm_w}u", "l": f"{rm_l}u"}, rm_x, rm_y)
    box(top, m["Metal2"], rm_x, rm_y - 0.43, rm_x + 1.0, mirror[1])
    vias(top, m["Via1"], rm_x + 0.02, rm_y - 0.43, rm_x + 0.98, rm_y - 0.13)

    # substrate ties around the cell
    width = 2 * TIE_SIDE + 1.0
    for y in (TIE_TOP, TIE_BOTTOM - 0.5):
        place(layout, top, "ptap1", {"w": f"{width - 2.8:.2f}u", "l": "1u"}, -width / 2 + 1.4, y)
    for side in (-1, 1):
        place(layout, top, "ptap1", {"w": "1u", "l": f"{TIE_TOP - TIE_BOTTOM + 1.5:.2f}u"},
              side * TIE_SIDE - 0.5, TIE_BOTTOM - 0.5)
    for y in (TIE_TOP + 0.03, TIE_BOTTOM - 0.47):
        box(top, m["Metal1"], -TIE_SIDE - 0.34, y, TIE_SIDE + 0.34, y + 0.94)

    # collector feed out over the top ties
    box(top, m["TopMetal1"], -0.82, COLLECTOR_BUS[1], 0.82, TIE_TOP + 1.0)

    # ports
    label(layout, top, "TopMetal1", "c", 0.0, sum(COLLECTOR_BUS) / 2)
    label(layout, top, "Metal1", "b", RF_X[0], sum(BASE_BUS) / 2)
    label(layout, top, "Metal1", "bias", -11.0, sum(bias_bar) / 2)
    label(layout, top, "Metal3", "vss", 0.0, (rail[1] + rail[3]) / 2)
    box(top, layout.layer(*PINS["Metal3"]), *rail)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_stage2_core(layout)
    os.makedirs("build/gds", exist_ok=True)
    top.write("build/gds/stage2_core.gds")


if __name__ == "__main__":
    main()
