import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "layout"))

import emitter_mesh  # noqa: E402
from emitter_return import (MU0, Bar, ReturnError, deck, filament_mutual, inductance_matrix,  # noqa: E402
                            mesh_bars, metal_bar, mutual_inductance, parallel, return_path,
                            self_inductance, stage_return, via_bar)


def bar_along_x(a, b, x1, x2, y=0.0, z=0.0, width=1.0, thickness=0.5, resistance=1.0):
    return Bar(a, b, (x1, y, z), (x2, y, z), width, thickness, resistance)


# self-inductance

def test_long_bar_matches_rosa_round_wire_of_equal_mean_distance():
    # a round wire of radius r and a bar have the same long-wire inductance when their
    # geometric mean distances (0.7788 r and 0.2235 (w + t)) agree
    length, radius = 1000.0, 1.0
    section = 0.7788 * radius / 0.2235
    rosa = MU0 * length * 1e-6 / (2 * math.pi) * (math.log(2 * length / radius) - 0.75)
    assert self_inductance(length, section / 2, section / 2) == pytest.approx(rosa, rel=2e-3)


def test_self_inductance_matches_neumann_integral_over_the_section():
    length, width, thickness = 100.0, 2.0, 0.5
    points = 12
    ys = (np.arange(points) + 0.5) / points * width
    zs = (np.arange(points) + 0.5) / points * thickness
    grid = [(y, z) for y in ys for z in zs]
    total = 0.0
    for y1, z1 in grid:
        for y2, z2 in grid:
            distance = max(math.hypot(y1 - y2, z1 - z2), 0.2235 * (width + thickness) / points)
            total += filament_mutual((0, length), (0, length), distance)
    assert self_inductance(length, width, thickness) == pytest.approx(total / len(grid) ** 2, rel=0.02)


def test_self_inductance_is_near_one_nanohenry_a_millimetre():
    assert self_inductance(1000.0, 10.0, 1.0) == pytest.approx(1.141e-9, rel=1e-3)


def test_self_inductance_rejects_zero_sizes():
    with pytest.raises(ReturnError):
        self_inductance(10.0, 0.0, 1.0)


# mutual inductance

def test_grover_parallel_filaments_of_equal_length():
    length, distance = 20.0, 3.0
    grover = MU0 * length * 1e-6 / (2 * math.pi) * (
        math.asinh(length / distance) - math.sqrt(1 + (distance / length) ** 2) + distance / length)
    assert filament_mutual((0, length), (0, length), distance) == pytest.approx(grover, rel=1e-9)


def test_mutual_vanishes_far_apart_and_for_perpendicular_bars():
    near = bar_along_x("a", "b", 0, 10)
    far = bar_along_x("c", "d", 0, 10, y=1e5)
    across = Bar("c", "d", (0, 0, 1), (0, 10, 1), 1.0, 0.5, 1.0)
    assert abs(mutual_inductance(near, far)) < 1e-4 * self_inductance(10, 1, 0.5)
    assert mutual_inductance(near, across) == 0.0


def test_mutual_changes_sign_with_direction():
    first = bar_along_x("a", "b", 0, 10)
    second = bar_along_x("c", "d", 0, 10, y=2)
    reverse = bar_along_x("d", "c", 10, 0, y=2)
    assert mutual_inductance(first, reverse) == pytest.approx(-mutual_inductance(first, second))


def test_collinear_halves_add_up_to_the_whole_bar():
    halves = [bar_along_x("a", "m", 0, 50), bar_along_x("m", "b", 50, 100)]
    inductance, _ = return_path(halves, "a", "b")
    assert inductance == pytest.approx(self_inductance(100, 1.0, 0.5), rel=0.01)


# combination

def test_identical_bars_far_apart_give_one_nth():
    count = 5
    bars = [bar_along_x("e", "vss", 0, 10, y=1e6 * k) for k in range(count)]
    inductance, resistance = return_path(bars)
    assert inductance == pytest.approx(self_inductance(10, 1.0, 0.5) / count, rel=1e-4)
    assert resistance == pytest.approx(1.0 / count)


def test_close_bars_give_more_than_one_nth():
    bars = [bar_along_x("e", "vss", 0, 10, y=2.0 * k) for k in range(4)]
    inductance, _ = return_path(bars)
    assert inductance > self_inductance(10, 1.0, 0.5) / 4


def test_parallel_of_two_coupled_bars():
    self_l, mutual = 10e-12, 4e-12
    assert parallel([[self_l, mutual], [mutual, self_l]]) == pytest.approx((self_l + mutual) / 2)


def test_open_network_is_an_error():
    bars = [bar_along_x("e", "island", 0, 10), bar_along_x("vss", "other", 20, 30)]
    with pytest.raises(ReturnError):
        return_path(bars)


def test_bar_must_follow_one_axis():
    with pytest.raises(ReturnError):
        Bar("a", "b", (0, 0, 0), (1, 1, 0), 1, 1, 1).axis()


# resistance

def test_metal_resistance_is_sheet_times_squares():
    bar = metal_bar("a", "b", "Metal3", (0, 0), (0, 20), 2.0)
    assert bar.resistance == pytest.approx(0.088 * 20 / 2.0)


def test_via_array_resistance_is_one_cut_over_count():
    assert via_bar("a", "b", "Via2", 0, 0, (1, 1), 12).resistance == pytest.approx(9.0 / 12)
    with pytest.raises(ReturnError):
        via_bar("a", "b", "Via2", 0, 0, (1, 1), 0)


# the drawn meshes

@pytest.mark.parametrize("stage", sorted(emitter_mesh.MESHES))
def test_mesh_bars_use_the_drawn_cuts(stage):
    mesh = emitter_mesh.MESHES[stage]
    drawn = [layer for layer, _ in mesh.shapes()]
    into = [bar for bar in mesh_bars(mesh) if bar.a.startswith("pad")]
    assert len(into) == mesh.devices
    cuts = round(sum(emitter_mesh.VIAS[mesh.into()][5] / bar.resistance for bar in into))
    assert cuts == drawn.count(mesh.into())


def test_more_devices_lower_the_return():
    wider = dataclasses.replace(emitter_mesh.STAGE2, devices=emitter_mesh.STAGE2.devices + 2,
                                rail_half=emitter_mesh.STAGE2.rail_half + emitter_mesh.STAGE2.pitch)
    assert return_path(mesh_bars(wider))[0] < return_path(mesh_bars(emitter_mesh.STAGE2))[0]
    assert all(0 < stage_return(stage)[0] < 2e-12 for stage in (1, 2, 3))


def test_stage3_count_is_one_constant():
    assert emitter_mesh.STAGE3.devices == emitter_mesh.STAGE3_DEVICES
    assert len(mesh_bars(emitter_mesh.STAGE3)) == 5 * emitter_mesh.STAGE3_DEVICES


def test_deck_has_one_subcircuit_a_stage():
    text = deck()
    assert text.startswith("* generated by tools/emitter_return.py")
    for stage in emitter_mesh.MESHES:
        assert f".subckt emitter_return{stage} e vss" in text
    assert len(inductance_matrix(mesh_bars(emitter_mesh.STAGE1))) == 20


def test_committed_deck_matches_the_mesh():
    assert (ROOT / "top" / "emitter_return.sp").read_text() == deck()
