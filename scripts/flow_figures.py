"""Routing violations and worst slack from the OpenROAD flow's final reports"""

import json
import math
import re
import sys
from pathlib import Path

FINISH = "6_finish.rpt"
ROUTE_DRC = "5_route_drc.rpt"
ANTENNAS = "drt_antennas.log"
ROUTE_LOG = "5_2_route.log"
METRICS = "6_report.json"
SETUP_METRIC = "finish__timing__setup__ws"
HOLD_METRIC = "finish__timing__hold__ws"

# the text report rounds slack to 10 ps
ROUNDING = 0.005 + 1e-9

SECTION = re.compile(r"^finish (report_\S+.*)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_MAX = re.compile(r"^worst slack max (\S+)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise ReportError(f"{path}: no report")
    return path.read_text()


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text}") from None


def sections(text):
    """{section title: [lines]} of a final report"""
    found = {}
    title = None
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            title = match[1].strip()
            found.setdefault(title, [])
        elif title is not None:
            found[title].append(line)
    return found


def path_slacks(lines, where):
    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if match:
            slack = number(match[1], where)
            if (slack < 0) != (match[2] == "VIOLATED"):
                raise ReportError(f"{where}: slack {slack} marked {match[2]}")
            slacks.append(slack)
        elif "slack (" in line:
            raise ReportError(f"{where}: unreadable slack line: {line.strip()}")
    if not slacks:
        raise ReportError(f"{where}: no path slack")
    return slacks


def slacks(text):
    """(setup, hold) worst slack in ns over every corner that the final report holds"""
    found = sections(text)
    worst = [WORST_MAX.match(line.strip()) for line in found.get("report_worst_slack", [])]
    worst = [match for match in worst if match]
    if len(worst) != 1:
        raise ReportError(f"{FINISH}: {len(worst)} 'worst slack max' lines, expected 1")
    setup = number(worst[0][1], FINISH)
    maximum = found.get("report_checks -path_delay max")
    minimum = found.get("report_checks -path_delay min")
    if maximum is None or minimum is None:
        raise ReportError(f"{FINISH}: no report_checks section for setup and hold")
    setup = min([setup] + path_slacks(maximum, f"{FINISH}, setup paths"))
    hold = min(path_slacks(minimum, f"{FINISH}, hold paths"))
    return setup, hold


def metric_slacks(text):
    """(setup, hold) worst slack in ns from the final metrics, unrounded"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{METRICS}: not JSON: {error}") from None
    values = []
    for key in (SETUP_METRIC, HOLD_METRIC):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{METRICS}: no number under {key}")
        values.append(float(value))
    return tuple(values)


def worst(reported, metric, name):
    """The worse of the rounded report and the metric, which must agree"""
    if abs(reported - metric) > ROUNDING:
        raise ReportError(f"{name} slack {reported} ns in {FINISH} against {metric} ns in {METRICS}")
    return min(reported, metric)


def route_violations(drc_text, route_log):
    """DRC markers left by the detailed router, and nets that break the antenna rule"""
    markers = sum(line.startswith("violation type:") for line in drc_text.splitlines())
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ReportError(f"{ROUTE_LOG}: no violation count from the detailed router")
    if int(counts[-1]) != markers:
        raise ReportError(f"{ROUTE_DRC} lists {markers} violations, {ROUTE_LOG} ends with {counts[-1]}")
    # The last antenna check of the log is the one after routing.
    antennas = ANTENNA_COUNT.findall(route_log)
    if not antennas:
        raise ReportError(f"{ROUTE_LOG}: no antenna net count")
    return markers, int(antennas[-1])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flow_figures.py REPORTS_FOLDER LOGS_FOLDER")
    reports, logs = sys.argv[1:]
    try:
        setup, hold = slacks(read(reports, FINISH))
        setup_metric, hold_metric = metric_slacks(read(logs, METRICS))
        setup = worst(setup, setup_metric, "setup")
        hold = worst(hold, hold_metric, "hold")
        read(reports, ANTENNAS)
        markers, antennas = route_violations(read(reports, ROUTE_DRC), read(logs, ROUTE_LOG))
    except ReportError as error:
        sys.exit(f"flow_figures.py: {error}")
    print(f"{markers} DRC markers after detailed routing, {antennas} antenna nets", file=sys.stderr)
    print(f"route_violations = {markers + antennas}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
