import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
FINISH_COUNTS = ("max slew violation count", "max fanout violation count", "max cap violation count")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error


def one(pattern, text, name):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{name}: {len(found)} lines match '{pattern}', expected 1")
    return found[0]


def corner_slacks(text, name):
    """Worst slack of each corner and check, over the path groups of report_checks -format slack_only."""
    slacks = {}
    key = None
    for line in text.splitlines():
        heading = re.match(r"^corner (\S+) (\S+)$", line)
        if heading:
            key = heading.groups()
            if key in slacks:
                raise ReportError(f"{name}: corner {' '.join(key)} appears twice")
            slacks[key] = []
            continue
        if key is None or not line.strip() or line.startswith(("Group", "---")):
            continue
        if line.startswith(("antenna ", "logic ", "die ")):
            key = None
            continue
        group = re.match(rf"^\S.*?\s+({NUMBER})$", line)
        if not group:
            raise ReportError(f"{name}: unread line '{line}'")
        slacks[key].append(float(group.group(1)))
    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise ReportError(f"{name}: no {check} slack at corner {corner}")
            result[(corner, check)] = min(values)
    return result


def route_violations(text, name):
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise ReportError(f"{name}: no 'violation type' entry in a report that is not empty")
    return count


def figures(reports):
    reports = Path(reports)
    checks_name = reports / "6_final_checks.rpt"
    finish_name = reports / "6_finish.rpt"
    drc_name = reports / "5_route_drc.rpt"
    checks = read(checks_name)
    finish = read(finish_name)
    drc = read(drc_name)

    slacks = corner_slacks(checks, checks_name)
    values = {
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
    }
    for (corner, check), slack in slacks.items():
        values[f"{check}_slack_{corner}_ns"] = slack

    antennas = int(one(r"^antenna violations (\d+)$", checks, checks_name))
    electrical = sum(int(one(rf"^{label} (\d+)$", finish, finish_name)) for label in FINISH_COUNTS)
    values["violations"] = route_violations(drc, drc_name) + antennas + electrical

    values["cells"] = int(one(r"^logic cells (\d+)$", checks, checks_name))
    values["cell_area_um2"] = float(one(rf"^logic cell area ({NUMBER}) um2$", checks, checks_name))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("reports", help="the flow's reports folder")
    args = parser.parse_args()
    try:
        values = figures(args.reports)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
