import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import flow_report  # noqa: E402
from flow_report import DESIGN_PATH, ReportError, corner_slacks, worst  # noqa: E402

CORNERS = """slow setup slack 0.4530
slow hold slack 0.2914
fast setup slack 0.7759
fast hold slack 0.1221
"""

RULE = "=" * 74
DASHES = "-" * 74


def section(title, line):
    return f"\n{RULE}\nfinish {title}\n{DASHES}\n{line}\n"


FINISH = "".join([
    section("report_worst_slack", "worst slack max 0.45"),
    section("max_slew_violation_count", "max slew violation count 0"),
    section("max_fanout_violation_count", "max fanout violation count 0"),
    section("max_cap_violation_count", "max cap violation count 2"),
    section("setup_violation_count", "setup violation count 0"),
    section("hold_violation_count", "hold violation count 1"),
])

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 10.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

REPORT_LOG = """Cell type report:                       Count       Area
  Fill cell                               649    2289.77
  Clock buffer                              5      45.36
  Sequential cell                          18     881.80
  Multi-Input combinational cell           58     526.18
  Total                                   730    3743.11
Report metrics stage 6, finish...
"""


def work_folder(tmp_path, corners=CORNERS, finish=FINISH, route=ROUTE_LOG, report=REPORT_LOG):
    reports = tmp_path / "reports" / DESIGN_PATH
    logs = tmp_path / "logs" / DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for folder, name, text in [(reports, "6_corners.rpt", corners), (reports, "6_finish.rpt", finish),
                               (logs, "5_2_route.log", route), (logs, "6_report.log", report)]:
        if text is not None:
            (folder / name).write_text(text)
    return tmp_path


def test_known_reports_give_known_figures(tmp_path, capsys):
    assert flow_report.main(["flow_report.py", str(work_folder(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if not line.startswith("#"))
    assert printed == {"setup_slack_ns": "0.4530", "hold_slack_ns": "0.1221", "violations": "7",
                       "cell_count": "81", "area_um2": "1453.34"}


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.3), (0.3, -0.2)])
def test_worst_corner_is_picked_in_either_order(slow, fast):
    text = f"slow setup slack {slow}\nfast setup slack {fast}\nslow hold slack 0.1\nfast hold slack 0.1\n"
    assert worst(corner_slacks(text)["setup"]) == -0.2


@pytest.mark.parametrize("missing", ["corners", "finish", "route", "report"])
def test_missing_report_fails(tmp_path, capsys, missing):
    folder = work_folder(tmp_path, **{missing: None})
    assert flow_report.main(["flow_report.py", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is missing" in captured.err


def test_missing_section_fails():
    with pytest.raises(ReportError, match="hold_violation_count"):
        flow_report.repair_counts(FINISH.split(RULE + "\nfinish hold")[0])


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="hold slack at fast"):
        corner_slacks(CORNERS.replace("fast hold slack 0.1221\n", ""))


@pytest.mark.parametrize("name, text", [
    ("corners", CORNERS + "fast setup slack INF\n"),
    ("finish", FINISH.replace("hold violation count 1", "hold violation count n/a")),
    ("report", REPORT_LOG.replace("45.36", "-")),
])
def test_unparsed_line_fails(tmp_path, capsys, name, text):
    folder = work_folder(tmp_path, **{name: text})
    assert flow_report.main(["flow_report.py", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not understood" in captured.err


def test_route_log_without_antenna_check_fails():
    with pytest.raises(ReportError, match="antenna"):
        flow_report.route_counts(ROUTE_LOG.split("[INFO ANT")[0])
