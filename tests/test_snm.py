"""Hold SNM post script"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import snm  # noqa: E402
from post_script import CASES, printed_figure, run_post  # noqa: E402


# Inverters are piecewise linear from 1 V to 0 V. The centred one falls
# between 0.4 V and 0.6 V, the early one between 0.3 V and 0.5 V. Squares
# worked by hand: 400 mV for two centred inverters, and 416.67 mV and
# 316.67 mV for a centred against an early one.

def test_symmetric_butterfly():
    result = run_post("snm.py", "snm_symmetric")
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "hold_snm_mv") == pytest.approx(400.0, abs=0.5)


@pytest.mark.parametrize("case, q_low, q_high", [
    ("snm_small_q_high", 0.41667, 0.31667),
    ("snm_small_q_low", 0.31667, 0.41667),
])
def test_unequal_lobes(case, q_low, q_high):
    folder = CASES / case
    lobes = snm.lobe_squares(snm.read_curve(folder / snm.QB_OF_Q),
                             snm.read_curve(folder / snm.Q_OF_QB))
    assert lobes == pytest.approx((q_low, q_high), abs=5e-4)

    result = run_post("snm.py", case)
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "hold_snm_mv") == pytest.approx(316.67, abs=0.5)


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
    result = run_post("snm.py", case)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def test_no_run_folder_fails():
    result = run_post("snm.py", None)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout
