"""Slack and violation figures from the OpenROAD flow's own reports."""
import json
import re
from pathlib import Path

DESIGN = Path("sky130hd") / "cal_sar" / "base"

# Reports print slack to 0.01 ns, the metrics to more digits
AGREEMENT_NS = 0.006

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:.*$"),
    re.compile(r"^\s+bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+\s*$"),
)
ANTENNA_LINES = (
    re.compile(r"^Net: \S+\s*$"),
    re.compile(r"^\s+Pin: +\S+ \(\S+\)\s*$"),
    re.compile(r"^\s+Layer: \S+\s*$"),
    re.compile(r"^\s+(Partial|Cumulative) area ratio: +-?[\d.]+\s*$"),
    re.compile(r"^\s+Required ratio: +-?[\d.]+ \([A-Za-z ]+\) ?(\(VIOLATED\))?\s*$"),
)


class FlowReportError(ValueError):
    """A report that is missing or cannot be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def section(text, title):
    """Body of one titled section of a report_metrics file."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            break
    else:
        raise FlowReportError(f"no section '{title}'")
    if index + 1 >= len(lines) or not lines[index + 1].startswith("-----"):
        raise FlowReportError(f"section '{title}' has no rule under its title")
    body = []
    for line in lines[index + 2:]:
        if line.startswith("====="):
            break
        body.append(line)
    return "\n".join(body)


def path_slacks(text):
    """Slack of every path in a report_checks listing, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowReportError(f"unreadable slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowReportError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise FlowReportError("no path slack in the listing")
    return slacks


def worst_slack(text, delay):
    """Worst path slack of the final report, setup side (max) or hold side (min)."""
    if delay not in ("max", "min"):
        raise ValueError(f"delay is max or min, not {delay}")
    return min(path_slacks(section(text, f"finish report_checks -path_delay {delay}")))


def corners(text):
    """Timing corners that a report names."""
    return {match.group(1) for match in map(CORNER.match, text.splitlines()) if match}


def _check_lines(text, patterns, what):
    for line in text.splitlines():
        if line.strip() and not any(pattern.match(line) for pattern in patterns):
            raise FlowReportError(f"unreadable {what} line: {line.strip()}")


def drc_violations(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    _check_lines(text, DRC_LINES, "DRC")
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def antenna_violations(text):
    """Nets that check_antennas reports with at least one violated ratio."""
    _check_lines(text, ANTENNA_LINES, "antenna")
    nets = 0
    violated = False
    for line in text.splitlines():
        if line.startswith("Net:"):
            nets += violated
            violated = False
        elif line.rstrip().endswith("(VIOLATED)"):
            violated = True
    return nets + violated


def metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None


def metric(values, key):
    if key not in values:
        raise FlowReportError(f"no metric {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"metric {key} is not a number: {value!r}")
    return value


def _agree(name, reported, measured, tolerance):
    if abs(reported - measured) > tolerance:
        raise FlowReportError(f"{name}: the report says {reported}, the metrics {measured}")


def figures(work, expected_corners=("slow", "fast")):
    """setup_slack_ns, hold_slack_ns and violations of a finished run under work."""
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN

    # Timing at both corners
    final = read(reports / "6_finish.rpt")
    missing = set(expected_corners) - corners(final)
    if missing:
        raise FlowReportError(f"the final report has no corner {', '.join(sorted(missing))}")
    final_metrics = metrics(logs / "6_report.json")
    setup = metric(final_metrics, "finish__timing__setup__ws")
    hold = metric(final_metrics, "finish__timing__hold__ws")
    _agree("setup slack", worst_slack(final, "max"), setup, AGREEMENT_NS)
    _agree("hold slack", worst_slack(final, "min"), hold, AGREEMENT_NS)

    # Routing DRC and antennas
    route_metrics = metrics(logs / "5_2_route.json")
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(read(reports / "drt_antennas.log"))
    _agree("DRC violations", drc, metric(route_metrics, "detailedroute__route__drc_errors"), 0)
    _agree("antenna nets", antennas,
           metric(route_metrics, "detailedroute__antenna__violating__nets"), 0)

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antennas}
