import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import measure_rules  # noqa: E402


def box(top, layout, layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def write(tmp_path, shapes, name="tiny"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, coordinates in shapes:
        box(top, layout, layer, *coordinates)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


M1 = measure_rules.METALS["Metal1"]
M2 = measure_rules.METALS["Metal2"]
ACTIV, PSD, NWELL = measure_rules.ACTIV, measure_rules.PSD, measure_rules.NWELL
TIE = [(ACTIV, (11, 0, 12, 1)), (PSD, (10.9, -0.1, 12.1, 1.1))]
ANCHOR = [(M1, (-20, -20, -19.8, -19.8))]


def lines_of(path):
    return {line.split()[1]: line for line in measure_rules.measure(path)}


def value(line):
    return float(line.split(": ")[1].split()[0])


def test_tie_distance_is_the_far_edge_of_the_n_plus_area(tmp_path):
    path = write(tmp_path, ANCHOR + TIE + [(ACTIV, (0, 0, 1, 1))])
    assert value(lines_of(path)["LU.b"]) == pytest.approx(11.0, abs=0.02)


def test_tie_distance_takes_the_farthest_area_in_either_order(tmp_path):
    near, far = (ACTIV, (8, 0, 9, 1)), (ACTIV, (-9, 0, -8, 1))
    for order in ([near, far], [far, near]):
        path = write(tmp_path, ANCHOR + TIE + order)
        assert value(lines_of(path)["LU.b"]) == pytest.approx(20.0, abs=0.02)


def test_n_plus_inside_a_well_is_not_counted(tmp_path):
    shapes = ANCHOR + TIE + [(ACTIV, (0, 0, 1, 1)), (ACTIV, (-30, 0, -29, 1)), (NWELL, (-31, -1, -28, 2))]
    assert value(lines_of(write(tmp_path, shapes))["LU.b"]) == pytest.approx(11.0, abs=0.02)


def test_n_plus_without_a_tie_fails(tmp_path):
    path = write(tmp_path, ANCHOR + [(ACTIV, (0, 0, 1, 1))])
    with pytest.raises(measure_rules.RuleError, match="no p\\+ tie"):
        measure_rules.measure(path)


def test_space_beside_a_wide_metal1_line(tmp_path):
    shapes = TIE + [(M1, (0, 0, 1, 5)), (M1, (1.25, 0, 1.45, 5))]
    line = lines_of(write(tmp_path, shapes))["M1.e"]
    assert value(line) == pytest.approx(0.25, abs=1e-3)


def test_nearest_neighbour_is_taken_in_either_order(tmp_path):
    left, right = (M2, (-0.5, 0, -0.3, 5)), (M2, (1.3, 0, 1.5, 5))
    for order in ([left, right], [right, left]):
        shapes = ANCHOR + TIE + [(M2, (0, 0, 1, 5))] + order
        assert value(lines_of(write(tmp_path, shapes))["M2.e"]) == pytest.approx(0.3, abs=1e-3)


def test_short_run_and_narrow_lines_are_not_measured(tmp_path):
    short = ANCHOR + TIE + [(M2, (0, 0, 1, 5)), (M2, (1.25, 0, 1.45, 0.8))]
    assert lines_of(write(tmp_path, short))["M2.e"].endswith("no neighbour within reach (kit 0.24 um)")
    narrow = ANCHOR + TIE + [(M2, (0, 0, 0.3, 5)), (M2, (0.5, 0, 0.8, 5))]
    assert "no line wider" in lines_of(write(tmp_path, narrow))["M2.e"]


def test_layer_that_is_not_drawn_is_said_so(tmp_path):
    line = lines_of(write(tmp_path, ANCHOR + TIE))["TM2.bR"]
    assert "not drawn" in line


def test_missing_metal1_fails(tmp_path):
    with pytest.raises(measure_rules.RuleError, match="no Metal1"):
        measure_rules.measure(write(tmp_path, TIE))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure_rules.RuleError, match="no such file"):
        measure_rules.measure(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 4)
    with pytest.raises(measure_rules.RuleError):
        measure_rules.measure(garbled)


def test_command_exits_non_zero_on_a_missing_file(tmp_path, capsys):
    sys.argv = ["measure_rules.py", str(tmp_path / "absent.gds")]
    assert measure_rules.main() == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("layer, rule, width, run, space", [
    ("Metal3", "M3.f", 12.0, 12.0, 0.7),
    ("Metal5", "M5.e", 0.5, 2.0, 0.3),
    ("TopMetal2", "TM2.bR", 6.0, 60.0, 5.5),
])
def test_space_for_each_kind_of_wide_rule(tmp_path, layer, rule, width, run, space):
    metal = measure_rules.METALS[layer]
    shapes = ANCHOR + TIE + [(metal, (0, 0, width, run)), (metal, (width + space, 0, width + space + 1, run))]
    assert value(lines_of(write(tmp_path, shapes))[rule]) == pytest.approx(space, abs=1e-3)
