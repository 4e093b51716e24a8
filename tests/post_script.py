"""Runs a post script of a bench on a case folder, as signoff runs it"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(script, case):
    """Runs scripts/SCRIPT on tests/cases/CASE, which stands in for a run folder,
    or with no run folder at all when CASE is None"""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if case is not None:
        environment["SIGNOFF_DIR"] = str(CASES / case)
    print(f"running scripts/{script} on {case or 'no run folder'}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def printed_figure(result, name):
    """The one figure NAME that the script printed as `name = number`"""
    figures = [line.split("=")[1] for line in result.stdout.splitlines()
               if line.startswith(f"{name} =")]
    assert len(figures) == 1, result.stdout
    return float(figures[0])
