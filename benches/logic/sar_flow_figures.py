#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_flow_figures.py   violations and worst slack from the flow reports
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "trim_sar" / "base"
CORNERS = ("slow", "fast")
GROUP_ROW = re.compile(r"^\s*([A-Za-z_]\w*(?: [A-Za-z_]\w*)*)\s+(\S+)\s*$")

ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)


class ReportError(Exception):
    pass


# ============================================================================
# Violations
# ============================================================================

def read_counts(path, keys):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    counts = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: {key} missing or not a number")
        if value < 0 or value != int(value):
            raise ReportError(f"{path}: {key} = {value} is not a count")
        counts[key] = int(value)
    return counts


def count_drc_report(path):
    """Markers in the detailed router's DRC report, which is empty when clean."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def violations(work):
    route = read_counts(work / "logs" / STAGE / "5_2_route.json", ROUTE_COUNTS)
    finish = read_counts(work / "logs" / STAGE / "6_report.json", FINISH_COUNTS)

    # the JSON count and the report must agree, or one of them is stale
    drc_listed = count_drc_report(work / "reports" / STAGE / "5_route_drc.rpt")
    if drc_listed != route["detailedroute__route__drc_errors"]:
        raise ReportError(
            f"DRC report lists {drc_listed}, metrics count "
            f"{route['detailedroute__route__drc_errors']}")

    return sum(route.values()) + sum(finish.values())


# ============================================================================
# Slack
# ============================================================================

def parse_slack(text):
    """Worst (setup, hold) slack over the corners of sar_slack.tcl's report."""
    sections = {}
    current = None
    for line in text.splitlines():
        marker = re.match(r"^== (\w+) (max|min)\s*$", line)
        if marker:
            current = (marker.group(1), marker.group(2))
            if current in sections:
                raise ReportError(f"section {current} appears twice")
            sections[current] = []
            continue
        if current is None or not line.strip():
            continue
        if line.startswith("Group") or set(line.strip()) == {"-"}:
            continue

        # a group name can hold spaces ("path delay" for set_max_delay)
        row = GROUP_ROW.match(line)
        if not row:
            raise ReportError(f"unreadable slack line: {line!r}")
        try:
            slack = float(row.group(2))
        except ValueError as error:
            raise ReportError(f"unreadable slack line: {line!r}") from error
        if not math.isfinite(slack):
            raise ReportError(f"slack not finite: {line!r}")
        sections[current].append(slack)

    worst = {}
    for delay in ("max", "min"):
        values = []
        for corner in CORNERS:
            found = sections.get((corner, delay))
            if not found:
                raise ReportError(f"no {delay} slack at the {corner} corner")
            values.extend(found)
        worst[delay] = min(values)
    return worst["max"], worst["min"]


# ============================================================================
# Main
# ============================================================================

def main(argv):
    if len(argv) != 2:
        print("usage: sar_flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(argv[1])
    try:
        count = violations(work)
        slack_path = work / "slack.rpt"
        try:
            slack_text = slack_path.read_text()
        except OSError as error:
            raise ReportError(f"{slack_path}: {error}") from error
        setup, hold = parse_slack(slack_text)
    except ReportError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
