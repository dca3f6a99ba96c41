"""The logic bench reads its counts from the simulators' logs and stops on anything else."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LOG = """case datasheet_sequence: pass, code 14
checks made:
   152 made,    0 failed: done low at start and high within 16 cycles of it
cases = 77
checks = 621
failures = 3
tb/silgam_trim_tb.sv:583: $finish called at 38754500 (1ps)
"""


def test_counts_are_read():
    assert logic.figures(LOG, ["checks", "failures"], "icarus.log") == {"checks": 621, "failures": 3}


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("failures = 3\n", ""),
    LOG.replace("failures = 3", "failures = 3x"),
    LOG.replace("failures = 3", "failures = -1"),
    LOG.replace("failures = 3", "failures ="),
    LOG + "failures = 0\n",
    LOG[:LOG.index("failures")],
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, ["checks", "failures"], "icarus.log")


def test_failed_simulator_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exit 1"):
        logic.run(["false"], "false.log", tmp_path)
    assert (tmp_path / "false.log").exists()


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "verilator" else "/bin/true")
    with pytest.raises(logic.BenchError, match="verilator"):
        logic.main()


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError, match="SIGNOFF_DIR"):
        logic.main()
