"""Violations and worst slacks of the flow's result, printed as signoff figures."""

import json
import math
import re
import sys
from pathlib import Path

METRICS = "logs/ihp-sg13g2/sar_cal/base/5_2_route.json"
VIOLATION_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")


class ReportError(Exception):
    pass


def violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a JSON object")
    total = 0
    for key in VIOLATION_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics have no count {key}")
        total += value
    return total


def worst_slacks(report_text):
    """Worst setup (max) and hold (min) slack of an OpenSTA report_checks report."""
    worst = {"max": math.inf, "min": math.inf}
    path_type = None
    for line in report_text.splitlines():
        if line.startswith("Warning: There "):
            raise ReportError(f"check_setup: {line.strip()}")
        match = PATH_TYPE.match(line)
        if match:
            if path_type is not None:
                raise ReportError("a path without its slack")
            path_type = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match or path_type is None:
            raise ReportError(f"unread slack line: {line.strip()}")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree: {line.strip()}")
        worst[path_type] = min(worst[path_type], slack)
        path_type = None
    if path_type is not None:
        raise ReportError("the last path has no slack")
    for path_type, name in (("max", "setup"), ("min", "hold")):
        if not math.isfinite(worst[path_type]):
            raise ReportError(f"no {name} path in the report")
    return worst["max"], worst["min"]


def main(work):
    figures = {"violations": violations((work / METRICS).read_text())}
    for corner in ("slow", "fast"):
        setup, hold = worst_slacks((work / f"slack_{corner}.rpt").read_text())
        figures[f"slack_{corner}_ns"] = min(setup, hold)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (OSError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
