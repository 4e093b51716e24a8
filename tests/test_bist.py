"""March C- bench logs"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bist  # noqa: E402
from post_script import CASES  # noqa: E402


def judge(case):
    """Runs scripts/bist.py on the logs of tests/cases/CASE, simulating nothing"""
    print(f"judging the logs of {case}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "bist.py"), "--logs", str(CASES / case)],
                          capture_output=True, text=True, cwd=ROOT)


def figure(result, name):
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, result.stdout
    return int(values[0])


# known answers

def test_clean_logs():
    result = judge("bist_pass")
    assert result.returncode == 0, result.stderr
    assert figure(result, "failures") == 0
    assert figure(result, "unknown_outputs") == 0


def test_misses_add_over_both_designs():
    # Two cases miss on the RTL and one on the netlist; the netlist's reset
    # run saw five output bits unknown and the RTL's none.
    result = judge("bist_misses")
    assert result.returncode == 0, result.stderr
    assert figure(result, "failures") == 3
    assert figure(result, "unknown_outputs") == 5
    assert "stuck_at_0, address_lost" in result.stderr


def test_failed_fault_free_run_counts():
    text = (CASES / "bist_misses" / "faults_netlist.log").read_text()
    verdicts = bist.parse_faults(text)
    assert bist.count_failures(verdicts) == 1
    assert dict(verdicts)["fault_free"] == "failed"


def test_verdicts_in_either_order():
    lines = (CASES / "bist_misses" / "faults_rtl.log").read_text().splitlines()
    cases = [line for line in lines if line.startswith("case ")]
    rest = [line for line in lines if not line.startswith("case ")]
    forward = bist.parse_faults("\n".join(cases + rest))
    backward = bist.parse_faults("\n".join(cases[::-1] + rest))
    assert bist.count_failures(forward) == bist.count_failures(backward) == 2


# logs that must fail

@pytest.mark.parametrize("case", ["bist_missing", "bist_garbled", "bist_short", "bist_stopped",
                                  "bist_disagree", "bist_duplicate", "bist_fatal", "bist_reset_twice",
                                  "bist_reset_missing", "bist_reset_garbled", "bist_empty"])
def test_bad_logs_fail(case):
    result = judge(case)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "unknown_outputs =" not in result.stdout


def test_no_logs_folder_fails():
    result = judge("bist_nowhere")
    assert result.returncode != 0
    assert "no log" in result.stderr


def test_missing_source_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bist.py"), "--model", "model/nokit.sv"],
                            capture_output=True, text=True, cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "model/nokit.sv: missing" in result.stderr


# the routed netlist's fault-free pass, from flow/run.sh

def routed(case):
    print(f"judging the routed pass of {case}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "bist.py"), "--routed",
                           str(CASES / case / "routed.log")], capture_output=True, text=True, cwd=ROOT)


def test_routed_pass_known():
    result = routed("bist_routed_pass")
    assert result.returncode == 0, result.stderr
    assert figure(result, "routed_failures") == 0


def test_routed_done_a_cycle_early_counts():
    result = routed("bist_routed_fail")
    assert result.returncode == 0, result.stderr
    assert figure(result, "routed_failures") == 1


@pytest.mark.parametrize("case", ["bist_routed_garbled", "bist_routed_missing"])
def test_routed_log_cut_or_missing_fails(case):
    result = routed(case)
    assert result.returncode != 0
    assert "routed_failures" not in result.stdout


def test_routed_log_of_every_case_fails():
    text = (CASES / "bist_pass" / "faults_rtl.log").read_text()
    with pytest.raises(bist.BenchError, match="not fault_free alone"):
        bist.routed_failures(text)
