"""Hold SNM post script"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import snm  # noqa: E402


def run_script(case):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    print(f"running scripts/snm.py on {case}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "snm.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def printed_snm(result):
    figures = [line.split("=")[1] for line in result.stdout.splitlines()
               if line.startswith("hold_snm_mv =")]
    assert len(figures) == 1, result.stdout
    return float(figures[0])


# Inverters are piecewise linear from 1 V to 0 V. The centred one falls
# between 0.4 V and 0.6 V, the early one between 0.3 V and 0.5 V. Squares
# worked by hand: 400 mV for two centred inverters, and 416.67 mV and
# 316.67 mV for a centred against an early one.

def test_symmetric_butterfly():
    result = run_script("snm_symmetric")
    assert result.returncode == 0, result.stderr
    assert printed_snm(result) == pytest.approx(400.0, abs=0.5)


@pytest.mark.parametrize("case, q_low, q_high", [
    ("snm_small_q_high", 0.41667, 0.31667),
    ("snm_small_q_low", 0.31667, 0.41667),
])
def test_unequal_lobes(case, q_low, q_high):
    folder = CASES / case
    lobes = snm.lobe_squares(snm.read_curve(folder / snm.QB_OF_Q),
                             snm.read_curve(folder / snm.Q_OF_QB))
    assert lobes == pytest.approx((q_low, q_high), abs=5e-4)

    result = run_script(case)
    assert result.returncode == 0, result.stderr
    assert printed_snm(result) == pytest.approx(316.67, abs=0.5)


def test_swapped_columns_fail(tmp_path):
    # check that reading a curve with its axes swapped is not taken as a butterfly
    folder = CASES / "snm_small_q_high"
    sweep, response = snm.read_curve(folder / snm.Q_OF_QB)
    lines = [f"{y:.8e} {x:.8e}\n" for x, y in zip(sweep, response)]
    (tmp_path / snm.Q_OF_QB).write_text("".join(reversed(lines)))
    (tmp_path / snm.QB_OF_Q).write_text((folder / snm.QB_OF_Q).read_text())
    with pytest.raises(snm.CurveError):
        snm.hold_snm(tmp_path)


@pytest.mark.parametrize("case", ["snm_missing", "snm_empty", "snm_garbled",
                                  "snm_rising", "snm_single_lobe"])
def test_bad_input_fails(case):
    result = run_script(case)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "snm.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout
