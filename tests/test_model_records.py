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
    "TEMP_FIT_C": 27.0, "GAIN_TOP_DB": 19.77, "CODE_ZERO": 13.56, "CODE_KNEE": 10.98,
    "TOP_DB_PER_K": -0.0245, "ZERO_PER_K": 0.0056, "KNEE_PER_K": -0.0139,
    "SLOPE_DB_PER_GHZ": 0.026, "CURVE_DB_PER_GHZ2": -0.0071, "TARGET_DB": 14.02, "OFFSET_DB": 0.0,
}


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
    assert np.std(first, axis=0) == pytest.approx([0.24, 0.087, 0.054], rel=0.05)


def test_mirror_sigma_from_code0(monkeypatch):
    monkeypatch.setattr(records, "read_fit", lambda corner: PARAMETERS)
    points = [{"code": 0, "temp_c": 27.0, "transistor_db": 9.49}, {"code": 0, "temp_c": 85.0, "transistor_db": 8.0}]
    assert records.mirror_sigma("tt", points) == pytest.approx(0.2333, abs=1e-4)
    with pytest.raises(records.RecordError):
        records.mirror_sigma("tt", points[1:])


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
def test_search_lands_on_the_highest_code_below_target(tmp_path):
    trims = records.run_trims(PARAMETERS, [(0.0, 0.0, 0.0), (0.0, -1.0, 0.0), (0.5, 0.0, 0.0)], tmp_path, "trims")
    gains = records.bench.law(np.arange(32), 19.77, 13.56, 10.98)
    expected = int(np.max(np.nonzero(gains <= 14.02)[0]))
    assert trims[0]["code"] == expected
    assert trims[0]["gain_db"] == pytest.approx(gains[expected], abs=1e-5)
    assert trims[1]["code"] > expected
    assert trims[2]["code"] < expected
    assert all(trim["cycles"] == 11 for trim in trims)
