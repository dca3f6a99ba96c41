"""Ground mesh under each RF array, shared by the layout scripts and tools/emitter_return.py.

Interconnect figures are the typical ones of the IHP SG13G2 open PDK's interconnect technology
file (conductor and via tables). Heights are of each layer's bottom above Metal1's bottom, in um.
"""

import math
from dataclasses import dataclass

# name: bottom, thickness, sheet resistance (ohm/sq)
METALS = {
    "Metal1": (0.0, 0.42, 0.110),
    "Metal2": (0.92, 0.49, 0.088),
    "Metal3": (1.95, 0.49, 0.088),
    "Metal4": (2.98, 0.49, 0.088),
    "Metal5": (4.01, 0.49, 0.088),
    "TopMetal1": (5.35, 2.0, 0.018),
    "TopMetal2": (10.15, 3.0, 0.011),
}

# name: lower metal, upper metal, side, space, enclosure kept in the arrays, ohm per cut
VIAS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.29, 0.06, 9.0),
    "Via2": ("Metal2", "Metal3", 0.19, 0.29, 0.06, 9.0),
    "Via3": ("Metal3", "Metal4", 0.19, 0.29, 0.06, 9.0),
    "Via4": ("Metal4", "Metal5", 0.19, 0.29, 0.06, 9.0),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.1, 2.2),
}

# emitter of an npn13G2 with Nx=1, about the device origin: its metal2 pad and the eight
# via1 cuts that the pcell draws down to the emitter's metal1
EMITTER_PAD = (-0.925, -0.785, 0.925, 0.77)
EMITTER_VIA1 = 8
EMITTER_VIA1_SPAN = (0.6, 1.42)


def via_grid(x1, y1, x2, y2, via):
    """Cut boxes of the largest regular array of a via inside a rectangle, centred in it."""
    side, space, margin = VIAS[via][2:5]
    pitch = side + space
    columns = max(1, int(math.floor((x2 - x1 - 2 * margin + space) / pitch + 1e-6)))
    rows = max(1, int(math.floor((y2 - y1 - 2 * margin + space) / pitch + 1e-6)))
    x0 = (x1 + x2) / 2 - (columns * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (rows * pitch - space) / 2
    cuts = []
    for i in range(columns):
        for j in range(rows):
            x = round((x0 + i * pitch) * 200) / 200
            y = round((y0 + j * pitch) * 200) / 200
            cuts.append((x, y, x + side, y + side))
    return cuts


@dataclass(frozen=True)
class Mesh:
    """One row of RF devices whose emitters drop through via2 into metal3 and metal4 ribs,
    which run straight to a rail below the row. The vss pin covers the rail."""

    devices: int
    pitch: float
    rail_top: float
    rail_bottom: float
    rail_half: float
    row_y: float = 0.0
    rib_layers: tuple = ("Metal3", "Metal4")
    rib_width: float = EMITTER_PAD[2] - EMITTER_PAD[0]

    def device_x(self):
        return [self.pitch * (index - (self.devices - 1) / 2) for index in range(self.devices)]

    def pad(self, x):
        return (x + EMITTER_PAD[0], self.row_y + EMITTER_PAD[1],
                x + EMITTER_PAD[2], self.row_y + EMITTER_PAD[3])

    def rib(self, x):
        return (x - self.rib_width / 2, self.rail_top, x + self.rib_width / 2, self.row_y + EMITTER_PAD[3])

    def rib_cuts(self, x):
        # the rib's cuts stop one via space short of the rail, so that they keep their
        # spacing to the rail's own array
        x1, y1, x2, y2 = self.rib(x)
        return (x1, y1 + VIAS[self.between()][3], x2, y2)

    def between(self):
        return next(name for name, spec in VIAS.items() if spec[:2] == tuple(self.rib_layers))

    def into(self):
        return next(name for name, spec in VIAS.items() if spec[1] == self.rib_layers[0])

    def rail(self):
        return (-self.rail_half, self.rail_bottom, self.rail_half, self.rail_top)

    def shapes(self):
        """(layer, box) for every metal and cut of the mesh."""
        drawn = []
        between, into = self.between(), self.into()
        for x in self.device_x():
            drawn += [(into, cut) for cut in via_grid(*self.pad(x), into)]
            for layer in self.rib_layers:
                drawn.append((layer, self.rib(x)))
            drawn += [(between, cut) for cut in via_grid(*self.rib_cuts(x), between)]
        for layer in self.rib_layers:
            drawn.append((layer, self.rail()))
        drawn += [(between, cut) for cut in via_grid(*self.rail(), between)]
        return drawn


# stage 1: four devices at the pitch of the old row
STAGE1 = Mesh(devices=4, pitch=7.2, rail_top=-2.0, rail_bottom=-4.4, rail_half=15.5)

# stage 2: six devices abutted on their substrate rings
STAGE2 = Mesh(devices=6, pitch=6.7, rail_top=-2.4, rail_bottom=-4.4, rail_half=21.7)

# stage 3 is planned as stage 2's mesh with more devices in the one row
STAGE3_DEVICES = 6
STAGE3 = Mesh(devices=STAGE3_DEVICES, pitch=STAGE2.pitch, rail_top=STAGE2.rail_top,
              rail_bottom=STAGE2.rail_bottom,
              rail_half=STAGE2.rail_half + STAGE2.pitch * (STAGE3_DEVICES - STAGE2.devices) / 2)

MESHES = {1: STAGE1, 2: STAGE2, 3: STAGE3}
