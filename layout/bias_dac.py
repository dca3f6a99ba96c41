import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python"))
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/bias_dac.sp"
PORTS = ["iref", "code4", "code3", "code2", "code1", "code0", "out1", "out2", "vdd", "vss"]
POWER = ("vdd", "vss")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
          "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
          "metal3_pin": (30, 2), "metal3_text": (30, 25)}

# fingers of a unit cell: one lsb of output 1, one lsb of output 2, and the gate lines' diodes
UNIT_FINGERS = {1: 4, 2: 13, "line": 20}
CELL_GAP = 1.0
HBT_Y = 3.4
TRACK_SPACE = 0.4
SIGNAL_TRACK = 0.4
POWER_TRACK = 2.0
STUB = 0.28
VIA = 0.19


def nm(value):
    return int(round(value * 200)) * 5


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


class Drawing:
    """Shapes, instances and pins of one row, in the row's own coordinates."""

    def __init__(self):
        self.shapes, self.instances, self.pins = [], [], []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, box(x0, y0, x1, y1)))

    def via(self, layer, x, y):
        self.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pad(self, x, y, width=0.5, height=0.3):
        self.rect("metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, x, y, net, direction):
        self.pins.append((x, y, net, direction))


# schematic

def read_devices():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split(";")[0].split()
        if not line or not line[0].startswith("x"):
            continue
        params = dict(item.split("=") for item in line if "=" in item)
        model = next(item for item in line if item.startswith(("sg13", "npn", "rppd")))
        devices[line[0][1:]] = {"nets": line[1:5], "model": model, **params}
    return devices


def um(text):
    return float(re.sub(r"u$", "", text))


def mos_chunks(device, unit):
    """Splits a fingered device into cells of at most `unit` fingers, as even as possible."""
    fingers = int(device["ng"])
    finger = round(um(device["w"]) / fingers / 0.005) * 0.005
    count = -(-fingers // unit)
    sizes = [fingers // count + (1 if n < fingers % count else 0) for n in range(count)]
    drain, gate, source, _ = device["nets"]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    return [{"kind": kind, "finger": finger, "l": um(device["l"]), "ng": size,
             "gate": gate, "drain": drain, "source": source} for size in sizes]


def interleave(groups):
    """Spreads each group's cells evenly over one sequence, largest group first."""
    slots = [None] * sum(len(cells) for cells in groups)
    for cells in sorted(groups, key=len, reverse=True):
        free = [n for n, slot in enumerate(slots) if slot is None]
        for k, cell in enumerate(cells):
            slots[free[int((k + 0.5) * len(free) / len(cells))]] = cell
    return slots


def fold(sequence, rows):
    per_row = -(-len(sequence) // rows)
    return [sequence[n * per_row:(n + 1) * per_row] for n in range(rows)]


# devices

class Kit:
    def __init__(self, layout):
        self.layout, self.cells = layout, {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def rects(self, cell, layer):
        found = {(s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)
                 for s in cell.shapes(self.layout.layer(*LAYERS[layer])).each()}
        return sorted(found)


def place_mos(kit, drawing, x, item, supply, tap_y):
    """One MOS cell at x, activ from y = 0 up to its finger width; returns its right edge."""
    finger, fingers = item["finger"], item["ng"]
    cell = kit.pcell(item["kind"], w=f"{finger * fingers:.4f}u", l=f"{item['l']:g}u", ng=str(fingers))
    drawing.instances.append((cell, x))
    strips = sorted({(left + right) / 2000 for left, bottom, right, top in kit.rects(cell, "metal1")
                     if top - bottom == nm(finger) and right - left == 160})
    gates = sorted({(left / 1000, right / 1000) for left, bottom, right, top in kit.rects(cell, "poly")})
    assert len(strips) == fingers + 1 and len(gates) == fingers, (item, strips, gates)
    strips = [x + s for s in strips]
    gates = [(x + left, x + right) for left, right in gates]
    middle = fingers // 2

    # sources on even strips, drains on odd ones
    for role, first in (("source", 0), ("drain", 1)):
        net, chosen = item[role], strips[first::2]
        if net == supply:
            for s in chosen:
                drawing.rect("metal1", s - 0.08, finger - 0.1, s + 0.08, tap_y + 0.5)
            continue
        if role == "source":
            assert finger >= 0.9, item
            rail_y = 0.3
        else:
            rail_y = finger + 0.5
            for s in chosen:
                drawing.rect("metal1", s - 0.08, finger - 0.1, s + 0.08, rail_y + 0.145)
        for s in chosen:
            drawing.rect("metal1", s - 0.145, rail_y - 0.145, s + 0.145, rail_y + 0.145)
            drawing.via("via1", s, rail_y)
        drawing.rect("metal2", chosen[0] - 0.25, rail_y - 0.15, chosen[-1] + 0.25, rail_y + 0.15)
        pick = min(chosen, key=lambda s: abs(s - strips[middle]))
        drawing.pin(pick, rail_y, net, "up")

    # gate bar below the activ
    centres = [(left + right) / 2 for left, right in gates]
    drawing.rect("poly", min(gates[0][0], centres[0] - 0.15), -0.5, max(gates[-1][1], centres[-1] + 0.15), -0.18)
    for c in centres:
        drawing.rect("cont", c - 0.08, -0.42, c + 0.08, -0.26)
    drawing.rect("metal1", centres[0] - 0.25, -0.47, centres[-1] + 0.25, -0.21)
    gate_x = centres[middle]
    drawing.via("via1", gate_x, -0.34)
    drawing.pad(gate_x, -0.34)
    drawing.pin(gate_x, -0.34, item["gate"], "down")
    return strips[-1] + 0.23


def place_npn(kit, drawing, x, item):
    """One npn13G2 with its emitter centre at height HBT_Y; returns its right edge."""
    cell = kit.pcell("npn13G2", Nx=str(item["nx"]))
    origin = x + 3.35
    drawing.instances.append((cell, origin, HBT_Y))
    strips = kit.rects(cell, "metal1")
    collector = max(strips, key=lambda r: r[3])
    base = min(strips, key=lambda r: r[1])
    collector_y = HBT_Y + (collector[1] + collector[3]) / 2000
    base_y = HBT_Y + (base[1] + base[3]) / 2000
    drawing.via("via1", origin - 0.45, collector_y)
    drawing.pad(origin - 0.45, collector_y, width=0.6, height=0.26)
    drawing.pin(origin - 0.45, collector_y, item["collector"], "up")
    drawing.via("via1", origin, base_y)
    drawing.rect("metal2", origin - 0.3, base_y - 0.15, origin + 0.3, base_y + 0.11)
    drawing.pin(origin, base_y, item["base"], "down")
    drawing.pin(origin + 0.45, HBT_Y, item["emitter"], "up")
    return origin + 3.35 + (item["nx"] - 1) * 1.85


def place_rppd(kit, drawing, x, item):
    cell = kit.pcell("rppd", w=f"{item['w']:g}u", l=f"{item['l']:g}u")
    origin_x, origin_y = x + 0.2, 1.0
    drawing.instances.append((cell, origin_x, origin_y))
    middle = origin_x + item["w"] / 2
    for y, net, direction in ((origin_y - 0.28, item["bottom"], "down"),
                              (origin_y + item["l"] + 0.28, item["top"], "up")):
        drawing.via("via1", middle, y)
        drawing.pad(middle, y)
        drawing.pin(middle, y, net, direction)
    return origin_x + item["w"] + 0.2


def build_row(kit, items, kind):
    """Places a row of devices with a substrate or well tie strip above them."""
    drawing = Drawing()
    supply = "vdd" if kind == "pmos" else "vss"
    if kind == "hbt":
        tap_y = 8.0
    else:
        tap_y = max(item["finger"] for item in items) + 1.0
    x, gaps = 0.0, []
    for item in items:
        if item.get("type") == "npn":
            right = place_npn(kit, drawing, x, item)
        elif item.get("type") == "rppd":
            right = place_rppd(kit, drawing, x, item)
        else:
            right = place_mos(kit, drawing, x, item, supply, tap_y)
        gaps.append(right + CELL_GAP / 2)
        x = right + CELL_GAP
    end = gaps.pop() - CELL_GAP / 2

    # tie strip, fed at every gap
    tap = kit.pcell("ntap1" if kind == "pmos" else "ptap1", w=f"{end + 3:.3f}u", l="1u")
    drawing.instances.append((tap, -1.5, tap_y))
    for gap in [-0.9] + gaps + [end + 0.9]:
        drawing.via("via1", gap, tap_y + 0.5)
        drawing.pad(gap, tap_y + 0.5)
        drawing.pin(gap, tap_y + 0.5, supply, "up")
    if kind == "pmos":
        drawing.rect("nwell", -2.0, -0.8, end + 2.0, tap_y + 1.3)

    drawing.end = end
    drawing.top = tap_y + 1.7
    return drawing


def track_width(net):
    return POWER_TRACK if net in POWER else SIGNAL_TRACK


def channel(nets, edge, upward):
    """Track centres of a channel that starts at `edge` and grows up or down."""
    tracks, y = {}, edge
    for net in sorted(nets, key=lambda n: (n not in POWER, n)):
        width = track_width(net)
        tracks[net] = y + width / 2 if upward else y - width / 2
        y += (width + TRACK_SPACE) * (1 if upward else -1)
    return tracks, y


def draw_bias_dac(layout):
    layout.technology_name = "sg13g2"
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    top = layout.create_cell("bias_dac")
    kit = Kit(layout)
    devices = read_devices()

    def mos(name, unit=None):
        device = devices[name]
        return mos_chunks(device, unit or int(device["ng"]))

    def dummy(unit, finger):
        return {"kind": "pmos", "finger": finger, "l": 1.0, "ng": unit,
                "gate": "vdd", "drain": "vdd", "source": "vdd"}

    def npn(name):
        collector, base, emitter, _ = devices[name]["nets"]
        return {"type": "npn", "nx": int(devices[name]["Nx"]), "collector": collector,
                "base": base, "emitter": emitter}

    # rows, bottom to top
    rows = []
    references = [[npn(f"reference{n}")] for n in range(12)]
    widlars = [[npn(f"widlar{n}")] for n in range(12)]
    ptat_cell = fold(interleave([sum(references, []), sum(widlars, [])]), 2)
    resistor = devices["rptat"]
    ptat_cell[0].append(npn("diode1"))
    ptat_cell[1] += [{"type": "rppd", "w": um(resistor["w"]), "l": um(resistor["l"]),
                      "top": resistor["nets"][0], "bottom": resistor["nets"][1]}, npn("diode2")]
    rows += [(ptat_cell[0], "hbt"), (ptat_cell[1], "hbt")]

    sinks = mos("sink", 16)
    drivers_n = sum((mos(f"{side}{bit}n") for bit in range(5) for side in ("on", "off")), [])
    rows.append((sinks[:2] + mos("sense") + sinks[2:] + drivers_n, "nmos"))
    feeds = mos("feed", 12)
    rows.append((feeds[:2] + mos("ref") + mos("copy") + feeds[2:], "pmos"))

    drivers_p = sum((mos(f"{side}{bit}p") for bit in range(5) for side in ("on", "off")), [])
    switches = []
    for output in (1, 2):
        switches += mos(f"on{output}o")
        for bit in range(5):
            switches += mos(f"on{output}_{bit}") + mos(f"off{output}_{bit}")
    rows.append((switches + drivers_p, "pmos"))

    # output arrays with dummies at the row ends, the gate lines' diodes between them
    arrays = {output: [f"offset{output}_bias", f"offset{output}_ptat", f"keep{output}"] +
              [f"bit{output}_{bit}" for bit in range(5)] for output in (1, 2)}
    arrays["line"] = ["bias", "ptat"]
    for array, count in ((1, 2), ("line", 5), (2, 4)):
        unit = UNIT_FINGERS[array]
        groups = [mos(name, unit) for name in arrays[array]]
        ends = [dummy(unit, groups[-1][0]["finger"])] if array != "line" else []
        for cells in fold(interleave(groups), count):
            rows.append((ends + cells + ends, "pmos"))

    # rows stacked with their channels. Every pin rises or falls on a metal3 stub to its net's
    # metal2 track in the channel above or below its row, and the tracks end on metal3 trunks
    # beside the rows, so no wire crosses another on its own layer.
    drawings, y, tracks = [], 0.0, {}
    for items, kind in rows:
        drawing = build_row(kit, items, kind)
        lower = {net for _, _, net, direction in drawing.pins if direction == "down"}
        upper = {net for _, _, net, direction in drawing.pins if direction == "up"}
        lower_tracks, bottom = channel(lower, -1.0, False)
        upper_tracks, roof = channel(upper, drawing.top, True)
        offset = y - bottom
        drawings.append((drawing, offset, lower_tracks, upper_tracks))
        for net, centre in list(lower_tracks.items()) + list(upper_tracks.items()):
            tracks.setdefault(net, []).append(centre + offset)
        y = offset + roof + 0.6 - TRACK_SPACE

    edge = max(drawing.end for drawing, *_ in drawings)
    trunks, x = {}, edge + 4.0
    for net in sorted(tracks, key=lambda n: (n not in POWER, n)):
        width = 3.0 if net in POWER else 1.0
        trunks[net] = (x, x + width)
        x += width + 0.8
    left_trunks = {"vss": (-5.5, -2.5), "vdd": (-9.0, -6.0)}

    def add(layer, shape):
        top.shapes(layers[layer]).insert(shape)

    def via_array(layer, x0, y0, x1, y1):
        columns = max(1, int((x1 - x0 - 0.2 + 0.31) // 0.5))
        rows_count = max(1, int((y1 - y0 - 0.2 + 0.31) // 0.5))
        for i in range(columns):
            for j in range(rows_count):
                cx = (x0 + x1) / 2 + (i - (columns - 1) / 2) * 0.5
                cy = (y0 + y1) / 2 + (j - (rows_count - 1) / 2) * 0.5
                add(layer, box(cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2))

    # rows flush right, so the tracks of short rows stay short
    for drawing, offset, lower_tracks, upper_tracks in drawings:
        slide = edge - drawing.end
        shift = db.Trans(nm(slide), nm(offset))
        for layer, shape in drawing.shapes:
            add(layer, shape.transformed(shift))
        for cell, *place in drawing.instances:
            px, py = place if len(place) == 2 else (place[0], 0.0)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(px + slide), nm(py + offset))))
        for px, py, net, direction in drawing.pins:
            target = (lower_tracks if direction == "down" else upper_tracks)[net] + offset
            px, py = px + slide, py + offset
            for cy in (py, target):
                add("via2", box(px - VIA / 2, cy - VIA / 2, px + VIA / 2, cy + VIA / 2))
            add("metal3", box(px - STUB / 2, min(py, target) - 0.145, px + STUB / 2, max(py, target) + 0.145))
        for tracks_of, direction in ((lower_tracks, "down"), (upper_tracks, "up")):
            for net, centre in tracks_of.items():
                half = track_width(net) / 2
                start = slide - 0.5 + min(px for px, _, pin_net, way in drawing.pins
                                          if pin_net == net and way == direction)
                start = left_trunks[net][0] if net in left_trunks else start
                add("metal2", box(start, centre + offset - half, trunks[net][1], centre + offset + half))

    for net, centres in tracks.items():
        spans = [trunks[net]] + ([left_trunks[net]] if net in left_trunks else [])
        half = track_width(net) / 2
        for x0, x1 in spans:
            add("metal3", box(x0, min(centres) - half, x1, max(centres) + half))
            for centre in centres:
                via_array("via2", x0, centre - half, x1, centre + half)

    # port labels on the trunks
    for net in PORTS:
        x0, x1 = trunks[net]
        centres = tracks[net]
        label_y = (min(centres) + max(centres)) / 2
        add("metal3_pin", box(x0, min(centres), x1, max(centres)))
        top.shapes(layers["metal3_text"]).insert(db.Text(net, db.Trans(nm((x0 + x1) / 2), nm(label_y))))
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_bias_dac(layout)
    target = ROOT / "build/gds/bias_dac.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    bounds = top.dbbox()
    print(f"bias_dac {bounds.width():.1f} x {bounds.height():.1f} um, {target}")


if __name__ == "__main__":
    main()
