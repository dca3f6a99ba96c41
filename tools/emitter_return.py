#!/usr/bin/env python3
"""Emitter-return inductance and resistance of the drawn gain stages, and top/emitter_return.sp.

The return is a network of straight rectangular bars (metal runs and via arrays) from the
emitters, which the model joins into one node, to the vss pin. Each bar has the partial
self-inductance of Ruehli and Grover,

    L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l],

and each pair of parallel bars the mutual partial inductance of two parallel filaments
(Grover, Inductance Calculations, chapter on parallel straight filaments), taken between the
bars' centre lines, or at the geometric mean distance 0.2235 (w + t) of a bar's own section
where the two lines coincide. Perpendicular bars have none. The bars are combined by solving
the network's node equations with the full inductance matrix, which for bars joined at both
ends gives 1 / sum(inverse(L)). Resistance is the sheet resistance times l / w for a metal,
and the resistance of one cut over the number of cuts for a via array, from the kit's
typical interconnect figures (layout/emitter_mesh.py). The network is solved once for
inductance alone and once for resistance alone, which is close at 60 GHz because the via
arrays carry most of the resistance and are shared alike by every path.

The estimate ends at the rail, because the vss pin covers it, and leaves out the chip's own
connection from that pin to its ground plane.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from emitter_mesh import EMITTER_VIA1, EMITTER_VIA1_SPAN, MESHES, METALS, VIAS, via_grid  # noqa: E402

MU0 = 4e-7 * math.pi
TARGET = ROOT / "top" / "emitter_return.sp"


class ReturnError(Exception):
    pass


@dataclass(frozen=True)
class Bar:
    """A straight conductor from node a to node b, along one axis, all lengths in um."""

    a: str
    b: str
    start: tuple
    end: tuple
    width: float
    thickness: float
    resistance: float

    def axis(self):
        steps = [abs(q - p) for p, q in zip(self.start, self.end)]
        moving = [index for index, step in enumerate(steps) if step > 1e-9]
        if len(moving) != 1:
            raise ReturnError(f"bar {self.a}-{self.b} is not along one axis")
        return moving[0]

    def length(self):
        return abs(self.end[self.axis()] - self.start[self.axis()])


def self_inductance(length, width, thickness):
    """Partial self-inductance in henry of a bar with its sizes in um."""
    if min(length, width, thickness) <= 0:
        raise ReturnError("a bar needs a positive length, width and thickness")
    section = width + thickness
    metre = length * 1e-6
    return MU0 * metre / (2 * math.pi) * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def filament_mutual(first, second, distance):
    """Mutual inductance in henry of two parallel filaments, each given by the interval it
    covers along the common axis, distance between them, all in um."""
    if distance <= 0:
        raise ReturnError("parallel filaments need a positive distance")

    def primitive(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)

    (a1, a2), (b1, b2) = sorted(first), sorted(second)
    total = primitive(a2 - b1) + primitive(a1 - b2) - primitive(a2 - b2) - primitive(a1 - b1)
    return MU0 / (4 * math.pi) * total * 1e-6


def mutual_inductance(first, second):
    """Mutual partial inductance in henry of two bars, signed by their directions."""
    axis = first.axis()
    if second.axis() != axis:
        return 0.0
    across = [index for index in range(3) if index != axis]
    distance = math.hypot(*(first.start[index] - second.start[index] for index in across))
    if distance < 1e-9:
        distance = 0.2235 * (first.width + first.thickness)
    sign = np.sign(first.end[axis] - first.start[axis]) * np.sign(second.end[axis] - second.start[axis])
    span = (first.start[axis], first.end[axis]), (second.start[axis], second.end[axis])
    return sign * filament_mutual(*span, distance)


def inductance_matrix(bars):
    size = len(bars)
    matrix = np.zeros((size, size))
    for i, first in enumerate(bars):
        matrix[i, i] = self_inductance(first.length(), first.width, first.thickness)
        for j in range(i + 1, size):
            matrix[i, j] = matrix[j, i] = mutual_inductance(first, bars[j])
    return matrix


def parallel(matrix):
    """Inductance of branches joined at both ends, from their inductance matrix."""
    return 1.0 / np.linalg.inv(np.asarray(matrix, dtype=float)).sum()


def equivalent(bars, matrix, source, sink):
    """Impedance from source to sink of a network whose branches have the given matrix."""
    nodes = sorted(({bar.a for bar in bars} | {bar.b for bar in bars}) - {sink})
    if source not in nodes:
        raise ReturnError(f"no bar reaches node {source}")
    index = {node: position for position, node in enumerate(nodes)}
    incidence = np.zeros((len(nodes), len(bars)))
    for column, bar in enumerate(bars):
        if bar.a != sink:
            incidence[index[bar.a], column] += 1
        if bar.b != sink:
            incidence[index[bar.b], column] -= 1
    admittance = incidence @ np.linalg.inv(matrix) @ incidence.T
    injected = np.zeros(len(nodes))
    injected[index[source]] = 1.0
    try:
        potential = np.linalg.solve(admittance, injected)
    except np.linalg.LinAlgError as error:
        raise ReturnError(f"the return network does not connect every node to {sink}") from error
    return potential[index[source]]


def return_path(bars, source="e", sink="vss"):
    """(inductance in henry, resistance in ohm) of a bar network from source to sink."""
    if not bars:
        raise ReturnError("the return has no bars")
    inductance = equivalent(bars, inductance_matrix(bars), source, sink)
    resistance = equivalent(bars, np.diag([bar.resistance for bar in bars]), source, sink)
    return inductance, resistance


def middle(metal):
    bottom, thickness, _ = METALS[metal]
    return bottom + thickness / 2


def metal_bar(a, b, metal, start, end, width):
    thickness, sheet = METALS[metal][1:]
    z = middle(metal)
    length = math.dist(start, end)
    return Bar(a, b, (*start, z), (*end, z), width, thickness, sheet * length / width)


def via_bar(a, b, via, x, y, span, cuts):
    lower, upper = VIAS[via][:2]
    if cuts < 1:
        raise ReturnError(f"a {via} array needs at least one cut")
    return Bar(a, b, (x, y, middle(lower)), (x, y, middle(upper)), span[0], span[1], VIAS[via][5] / cuts)


def extent(cuts):
    return (max(c[2] for c in cuts) - min(c[0] for c in cuts),
            max(c[3] for c in cuts) - min(c[1] for c in cuts))


def mesh_bars(mesh):
    """Bars of one stage's ground mesh, from the numbers that its layout script draws."""
    bars = []
    lower, upper = mesh.rib_layers
    for k, x in enumerate(mesh.device_x()):
        pad = mesh.pad(x)
        y = (pad[1] + pad[3]) / 2
        bars.append(via_bar("e", f"pad{k}", "Via1", x, y, EMITTER_VIA1_SPAN, EMITTER_VIA1))

        cuts = via_grid(*pad, mesh.into())
        bars.append(via_bar(f"pad{k}", f"low{k}", mesh.into(), x, y, extent(cuts), len(cuts)))

        over_pad = [cut for cut in via_grid(*mesh.rib_cuts(x), mesh.between()) if cut[1] >= pad[1]]
        bars.append(via_bar(f"low{k}", f"high{k}", mesh.between(), x, y, extent(over_pad), len(over_pad)))

        for metal, node in ((lower, f"low{k}"), (upper, f"high{k}")):
            bars.append(metal_bar(node, "vss", metal, (x, y), (x, mesh.rail_top), mesh.rib_width))
    return bars


def stage_return(stage):
    if stage not in MESHES:
        raise ReturnError(f"no mesh for stage {stage}")
    return return_path(mesh_bars(MESHES[stage]))


def deck():
    lines = ["* generated by tools/emitter_return.py from layout/emitter_mesh.py; edit those, not this file"]
    for stage, mesh in sorted(MESHES.items()):
        inductance, resistance = stage_return(stage)
        lines += [
            "",
            f".subckt emitter_return{stage} e vss",
            f"lreturn e mid {inductance * 1e12:.3f}p  ; {mesh.devices} emitters on metal3 and metal4 ribs to the rail",
            f"rreturn mid vss {resistance:.4f}",
            f".ends emitter_return{stage}",
        ]
    return "\n".join(lines) + "\n"


def main():
    text = deck()
    TARGET.write_text(text)
    for stage in sorted(MESHES):
        inductance, resistance = stage_return(stage)
        print(f"stage {stage}: {inductance * 1e12:.3f} pH, {resistance:.4f} ohm")


if __name__ == "__main__":
    try:
        main()
    except (ReturnError, OSError) as error:
        print(f"emitter_return: {error}", file=sys.stderr)
        sys.exit(1)
