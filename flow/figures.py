# Flow figures from the timing and routing reports

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

HEADER = re.compile(r"^(max|min)_delay/(setup|hold) group \S.*$")
COLUMNS = re.compile(r"^\s*Required\s+Actual$|^Endpoint\s+Delay\s+Delay\s+Slack$")
RULE = re.compile(r"^-+$")
ENDPOINT = re.compile(
    r"^\S.*?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$"
)
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\t(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+|comment: .*)$")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report is missing")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise ReportError(f"{path}: report is not UTF-8 text")


def worst_slack(path, check):
    """Least slack over every path end of an OpenSTA 'report_checks -format end'."""
    text = read_text(path)
    delay = "max" if check == "setup" else "min"
    slacks = []
    groups = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or RULE.match(line) or COLUMNS.match(line):
            continue
        header = HEADER.match(line)
        if header:
            if header.group(1) != delay or header.group(2) != check:
                raise ReportError(f"{path}:{number}: a {header.group(2)} group in a {check} report")
            groups += 1
            continue
        endpoint = ENDPOINT.match(line)
        if not endpoint or not groups:
            raise ReportError(f"{path}:{number}: unread line: {line!r}")
        required, actual, slack, verdict = endpoint.groups()
        slack = float(slack)
        # Cross-check the slack against its own columns
        expected = float(required) - float(actual) if check == "setup" else float(actual) - float(required)
        if abs(expected - slack) > 2e-4 or (verdict == "MET") != (slack >= 0):
            raise ReportError(f"{path}:{number}: slack disagrees with its columns: {line!r}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{path}: no path ends")
    return min(slacks)


def route_violations(path):
    """Number of violations in the detailed router's final DRC report."""
    text = read_text(path)
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip("\n")
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not (count and VIOLATION_DETAIL.match(line)):
            raise ReportError(f"{path}:{number}: unread line: {line!r}")
    return count


def figures(timing, route):
    """Every figure as name and value, and the errors of those that are missing."""
    values = {}
    errors = []
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            try:
                values[name] = worst_slack(Path(timing) / corner / f"{check}.rpt", check)
            except ReportError as error:
                errors.append(f"{name}: {error}")
    try:
        values["route_violations"] = route_violations(route)
    except ReportError as error:
        errors.append(f"route_violations: {error}")
    return values, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's slacks and route violations")
    parser.add_argument("--timing", required=True, help="folder with slow/ and fast/ setup.rpt and hold.rpt")
    parser.add_argument("--route", required=True, help="detailed router's DRC report")
    args = parser.parse_args(argv)

    values, errors = figures(args.timing, args.route)
    for name, value in values.items():
        if name == "route_violations":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
