"""Figures read from the OpenROAD flow's reports"""
import json
import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK_HEADER = re.compile(r"^check (\w+) corner (\w+)$")
SLACK_ROW = re.compile(r"^(\S+)\s+(\S+)$")
POWER_SECTION = "finish report_power"
POWER_CORNER = re.compile(r"^Corner: (\w+)$")
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%$")


class ReportError(Exception):
    """A report is missing, incomplete or unreadable."""


def number(text, where):
    """Return a finite float, or raise ReportError naming where it was."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


def route_violations(metrics_text, drc_text):
    """Return (drc, antenna) violations after detailed routing.

    metrics_text is the detailed route stage's metrics (JSON) and drc_text
    the router's DRC report, which lists one 'violation type' entry a
    violation and is empty when there are none. The two counts must agree.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics: not a table of metrics")

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ReportError(f"route metrics: {key} missing")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics: {key} is {value!r}, not a count")
        counts[key] = value

    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type"))
    drc = counts["detailedroute__route__drc_errors"]
    if listed != drc:
        raise ReportError(f"DRC report lists {listed} violations, route metrics {drc}")
    return drc, counts["detailedroute__antenna__violating__nets"]


def corner_slack(text):
    """Return {(check, corner): worst slack in ns} from 6_corner_slack.rpt.

    Each section starts with 'check CHECK corner CORNER' and holds
    OpenSTA's slack_only table, one path group a row; the worst row counts.
    Every check at every corner must be there exactly once, with a group.
    """
    slacks = {}
    current = None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        header = SLACK_HEADER.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in slacks:
                raise ReportError(f"slack report line {line_number}: {current} repeated")
            slacks[current] = []
            continue
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        row = SLACK_ROW.match(line)
        if current is None or not row:
            raise ReportError(f"slack report line {line_number}: unexpected {line!r}")
        slacks[current].append(number(row.group(2), f"slack report line {line_number}"))

    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            values = slacks.get((check, corner))
            if not values:
                raise ReportError(f"slack report: no {check} slack at the {corner} corner")
            worst[(check, corner)] = min(values)
    extra = set(slacks) - set(worst)
    if extra:
        raise ReportError(f"slack report: unknown sections {sorted(extra)}")
    return worst


def corner_power(text):
    """Return {corner: total power in W} from the finish report's power section."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == POWER_SECTION)
    except StopIteration:
        raise ReportError(f"finish report: no '{POWER_SECTION}' section") from None

    power = {}
    corner = None
    for line in lines[start + 1:]:
        line = line.strip()
        if line.startswith("====="):
            break
        heading = POWER_CORNER.match(line)
        if heading:
            corner = heading.group(1)
            continue
        total = POWER_TOTAL.match(line)
        if total:
            if corner is None or corner in power:
                raise ReportError(f"finish report: power total without its own corner: {line!r}")
            columns = total.group(1).split()
            internal, switching, leakage, whole = (number(value, f"{corner} power") for value in columns)
            if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - whole) > 0.02 * whole:
                raise ReportError(f"finish report: {corner} power columns do not add up: {line!r}")
            power[corner] = whole

    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise ReportError(f"finish report: no power total at {', '.join(missing)}")
    return power
