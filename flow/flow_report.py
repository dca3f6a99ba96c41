"""Figures of the trim logic's routed layout, read from the flow's reports."""

import re
import sys
from pathlib import Path

DESIGN_PATH = Path("ihp-sg13g2") / "silgam_trim" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

CORNER_LINE = re.compile(r"(\w+) (setup|hold) slack (-?\d+(?:\.\d+)?)")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CELL_ROW = re.compile(r"(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)")

# section of the final report, and its one line
REPAIR_COUNTS = {
    "slew": ("finish max_slew_violation_count", r"max slew violation count (\d+)"),
    "fanout": ("finish max_fanout_violation_count", r"max fanout violation count (\d+)"),
    "capacitance": ("finish max_cap_violation_count", r"max cap violation count (\d+)"),
    "setup": ("finish setup_violation_count", r"setup violation count (\d+)"),
    "hold": ("finish hold_violation_count", r"hold violation count (\d+)"),
}


class ReportError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text):
    """{check: {corner: slack in ns}}, with every check at every corner."""
    slacks = {check: {} for check in CHECKS}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"corner report, line {number} not understood: {line.strip()!r}")
        corner, check, value = match.groups()
        slacks[check][corner] = float(value)
    for check in CHECKS:
        missing = [corner for corner in CORNERS if corner not in slacks[check]]
        if missing:
            raise ReportError(f"corner report has no {check} slack at {', '.join(missing)}")
    return slacks


def worst(slacks):
    if not slacks:
        raise ReportError("no slack to compare")
    return min(slacks.values())


def sections(text):
    """{title: body lines} of a report whose sections open with a ruled title."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            body = []
            for following in lines[index + 3:]:
                if following.startswith("====="):
                    break
                body.append(following)
            found[lines[index + 1].strip()] = body
    return found


def repair_counts(text):
    """Violations that timing and electrical repair left, by kind."""
    found = sections(text)
    counts = {}
    for kind, (title, pattern) in REPAIR_COUNTS.items():
        if title not in found:
            raise ReportError(f"final report has no section '{title}'")
        body = [line.strip() for line in found[title] if line.strip()]
        match = re.fullmatch(pattern, body[0]) if len(body) == 1 else None
        if not match:
            raise ReportError(f"final report, section '{title}' not understood: {body!r}")
        counts[kind] = int(match.group(1))
    return counts


def route_counts(text):
    """Router violations after the last detailed-route pass, and antenna nets after it."""
    routes = list(ROUTE_VIOLATIONS.finditer(text))
    if not routes:
        raise ReportError("route log has no detailed-route violation count")
    last = routes[-1]
    antennas = ANTENNA_NETS.findall(text, last.end())
    if not antennas:
        raise ReportError("route log has no antenna check after detailed routing")
    return {"route": int(last.group(1)), "antenna": int(antennas[-1])}


def cell_usage(text):
    """Count and area of the placed cells less the fill cells, from the last cell table."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError("report log has no cell type report")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        match = CELL_ROW.fullmatch(line.strip())
        if not match:
            raise ReportError(f"cell type report, line not understood: {line.strip()!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
        if match.group(1) == "Total":
            break
    else:
        raise ReportError("cell type report has no total")
    count, area = rows["Total"]
    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return count - fill_count, area - fill_area


def figures(work):
    reports = Path(work) / "reports" / DESIGN_PATH
    logs = Path(work) / "logs" / DESIGN_PATH
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    repairs = repair_counts(read(reports / "6_finish.rpt"))
    routes = route_counts(read(logs / "5_2_route.log"))
    cells, area = cell_usage(read(logs / "6_report.log"))
    return {
        "slacks": slacks,
        "counts": {**routes, **repairs},
        "setup_slack_ns": worst(slacks["setup"]),
        "hold_slack_ns": worst(slacks["hold"]),
        "violations": sum(routes.values()) + sum(repairs.values()),
        "cell_count": cells,
        "area_um2": area,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except (ReportError, OSError) as error:
        print(f"flow report error: {error}", file=sys.stderr)
        return 1
    for check in CHECKS:
        by_corner = ", ".join(f"{corner} {slack:.4f}" for corner, slack in found["slacks"][check].items())
        print(f"# {check} slack ns: {by_corner}")
    print("# violations: " + ", ".join(f"{kind} {count}" for kind, count in found["counts"].items()))
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    print(f"cell_count = {found['cell_count']}")
    print(f"area_um2 = {found['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
