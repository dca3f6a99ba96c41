"""Summary, readers and draws of the model-level trims."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_records as records  # noqa: E402

PARAMETERS = {
    "TEMP_FIT_C": 27.0, "GAIN_TOP_DB": 17.90, "TOP_DB_PER_K": -0.0084, "TOP_DB_PER_K2": -7.4e-5,
    "CODE_ZERO": 41.13, "ZERO_PER_K": -0.151, "ZERO_PER_K2": 1.3e-3,
    "LAW_DB_PER_DECADE": 32.80, "LAW_PER_K": -0.192, "LAW_PER_K2": 1.27e-3,
    "SLOPE_DB_PER_GHZ": 0.031, "CURVE_DB_PER_GHZ2": -0.0132, "TARGET_DB": 14.03, "OFFSET_DB": 0.0,
}


def sweep_points(temp, codes, code0_db):
    return [{"code": code, "temp_c": temp, "transistor_db": code0_db + 0.25 * code} for code in codes]


@pytest.mark.parametrize("gains", [[12.0, 14.0, 15.0, 16.2], [16.2, 15.0, 14.0, 12.0]])
def test_summary_finds_the_worst_above(gains):
    summary = records.summarise(gains)
    assert summary["share"] == pytest.approx(0.5)
    assert summary["lowest"] == 12.0
    assert summary["highest"] == 16.2
    assert summary["worst"] == 16.2


@pytest.mark.parametrize("gains", [[11.7, 14.0, 15.0, 16.2], [16.2, 15.0, 14.0, 11.7]])
def test_summary_finds_the_worst_below(gains):
    assert records.summarise(gains)["worst"] == 11.7


def test_summary_counts_the_window_edges_inside():
    assert records.summarise([12.5, 15.5])["share"] == 1.0


def test_summary_needs_trims():
    with pytest.raises(records.RecordError):
        records.summarise([])


def test_trim_reader():
    text = "trim 0 15 11 13.91\ntrim 1 16 11 14.12\nsilgam_model_trims.sv:74: $finish called\n"
    trims = records.read_trims(text, 2)
    assert [trim["code"] for trim in trims] == [15, 16]
    assert trims[1]["gain_db"] == pytest.approx(14.12)


@pytest.mark.parametrize("text", ["trim 0 15 11 13.91\n", "trim 0 15 11 13.91\ntrim 2 16 11 14.12\n",
                                  "trim 0 15 11 13.91\ntrim 1 16 11 x\n", "trim 0 15 11\ntrim 1 16 11 14.1\n"])
def test_trim_reader_fails_on_missing_or_garbled_trims(text):
    with pytest.raises(records.RecordError):
        records.read_trims(text, 2)


def test_draws_are_seeded_and_sized():
    first = records.draws("tt", 4000, 0.24)
    assert np.array_equal(first, records.draws("tt", 4000, 0.24))
    assert not np.array_equal(first, records.draws("fast_hot", 4000, 0.24))
    assert np.std(first, axis=0) == pytest.approx([0.24, 0.085, 0.042], rel=0.05)


def test_corner_temperature_is_where_every_code_was_swept():
    points = sweep_points(-20.0, range(32), 8.47) + sweep_points(27.0, [0, 4, 10], 9.9)
    assert records.corner_temperature("slow_cold", points) == -20.0
    assert records.corner_temperature("slow_cold", points[::-1]) == -20.0
    with pytest.raises(records.RecordError):
        records.corner_temperature("slow_cold", points[1:])
    with pytest.raises(records.RecordError):
        records.corner_temperature("slow_cold", points + sweep_points(85.0, range(32), 10.7))


def test_mirror_sigma_from_code0():
    points = sweep_points(27.0, range(32), 9.49) + sweep_points(85.0, [0, 4], 8.0)
    assert records.mirror_sigma("tt", points) == pytest.approx(0.76, abs=1e-4)
    points = sweep_points(85.0, range(32), 9.49) + sweep_points(27.0, [0, 4], 8.0)
    assert records.mirror_sigma("fast_hot", points) == pytest.approx(0.9933, abs=1e-4)
    with pytest.raises(records.RecordError):
        records.mirror_sigma("tt", sweep_points(27.0, range(32), 12.5))


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
@pytest.mark.parametrize("temp", [27.0, -20.0])
def test_search_lands_on_the_highest_code_below_target(tmp_path, temp):
    trims = records.run_trims(PARAMETERS, temp, [(0.0, 0.0, 0.0), (0.0, -1.0, 0.0), (0.5, 0.0, 0.0)], tmp_path,
                              "trims")
    gains = np.array([records.bench.python_model(PARAMETERS, code, temp, 60.0) for code in range(32)])
    expected = int(np.max(np.nonzero(gains <= 14.03)[0]))
    assert 0 < expected < 31
    assert trims[0]["code"] == expected
    assert trims[0]["gain_db"] == pytest.approx(gains[expected], abs=1e-5)
    assert trims[1]["code"] > expected
    assert trims[2]["code"] < expected
    assert all(trim["cycles"] == 11 for trim in trims)
