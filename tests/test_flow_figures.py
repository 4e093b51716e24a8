"""Figures of the OpenROAD flow's final reports"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402
from post_script import CASES  # noqa: E402


def read_reports(case):
    """Runs scripts/flow_figures.py on the reports and logs of tests/cases/CASE"""
    print(f"reading the flow reports of {case}")
    folder = CASES / case
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"),
                           str(folder / "reports"), str(folder / "logs")],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        assert name not in found, result.stdout
        found[name] = float(value)
    return found


# known answers

def test_met_run():
    result = read_reports("flow_met")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"route_violations": 0, "setup_slack_ns": pytest.approx(0.470),
                               "hold_slack_ns": pytest.approx(0.045)}


def test_violated_run():
    # Three DRC markers and one antenna net after routing; setup fails by
    # 0.1213 ns in the metrics, rounded to 0.12 ns in the report.
    result = read_reports("flow_violated")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"route_violations": 4, "setup_slack_ns": pytest.approx(-0.121),
                               "hold_slack_ns": pytest.approx(0.020)}


def test_worst_path_in_either_place():
    forward = figures(read_reports("flow_violated"))
    backward = figures(read_reports("flow_swapped"))
    assert forward["hold_slack_ns"] == backward["hold_slack_ns"] == pytest.approx(0.020)
    assert backward["setup_slack_ns"] == pytest.approx(0.350)


def test_worse_of_report_and_metric():
    # setup: the metric is lower; hold: the rounded report is lower
    result = read_reports("flow_metric_lower")
    assert result.returncode == 0, result.stderr
    assert figures(result)["setup_slack_ns"] == pytest.approx(0.465)
    assert figures(result)["hold_slack_ns"] == pytest.approx(0.050)
    assert flow_figures.worst(0.47, 0.4651, "setup") == pytest.approx(0.4651)
    assert flow_figures.worst(0.4651, 0.47, "setup") == pytest.approx(0.4651)


def test_last_route_count_is_taken():
    log = (CASES / "flow_violated" / "logs" / "5_2_route.log").read_text()
    drc = (CASES / "flow_violated" / "reports" / "5_route_drc.rpt").read_text()
    assert flow_figures.route_violations(drc, log) == (3, 1)


# reports that must fail

@pytest.mark.parametrize("case", ["flow_no_finish", "flow_no_drc", "flow_no_antennas", "flow_no_metrics",
                                  "flow_no_route_log", "flow_garbled_slack", "flow_garbled_path",
                                  "flow_wrong_verdict", "flow_no_hold_paths", "flow_drc_disagrees",
                                  "flow_no_route_count", "flow_no_antenna_count", "flow_metric_disagrees",
                                  "flow_metric_garbled", "flow_metric_missing_key", "flow_empty"])
def test_bad_reports_fail(case):
    result = read_reports(case)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_folders_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
