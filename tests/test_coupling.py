"""Read bitline coupling script"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import coupling  # noqa: E402
from post_script import CASES, printed_figure  # noqa: E402


def run_coupling(case):
    path = CASES / case / "column_pair.spice"
    print(f"running scripts/coupling.py on {case}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), str(path)],
                          capture_output=True, text=True, cwd=ROOT)


# known answers

def test_known_coupling():
    # 0.1 fF and 0.2 fF between the bitlines, written in both orders
    result = run_coupling("coupling_known")
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "rbl_rbl_ff") == pytest.approx(0.3, abs=1e-4)
    assert printed_figure(result, "rbl_l_total_ff") == pytest.approx(11.35, abs=1e-4)
    assert printed_figure(result, "rbl_r_total_ff") == pytest.approx(13.5, abs=1e-4)
    assert printed_figure(result, "rbl_l_wbl_r_ff") == pytest.approx(0.05, abs=1e-4)
    assert printed_figure(result, "rbl_r_wblb_l_ff") == 0
    assert printed_figure(result, "rbl_share_percent") == pytest.approx(100 * 0.3 / 11.35, abs=1e-3)
    assert "above 2%" in result.stdout


def test_smaller_total_on_the_right():
    # RBL_R carries the smaller total here, so the share is taken on it
    result = run_coupling("coupling_swapped")
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "rbl_l_total_ff") == pytest.approx(13.35, abs=1e-4)
    assert printed_figure(result, "rbl_r_total_ff") == pytest.approx(11.17, abs=1e-4)
    assert printed_figure(result, "rbl_r_wblb_l_ff") == pytest.approx(0.02, abs=1e-4)
    assert printed_figure(result, "rbl_share_percent") == pytest.approx(100 * 0.15 / 11.17, abs=1e-3)
    assert "within 2%" in result.stdout


def test_net_order_does_not_matter():
    capacitors = coupling.read_capacitors(CASES / "coupling_known" / "column_pair.spice")
    assert coupling.coupling(capacitors, "RBL_L", "RBL_R") == coupling.coupling(capacitors, "RBL_R", "RBL_L")
    assert coupling.coupling(capacitors, "rbl_l", "WBL_R") == pytest.approx(0.05e-15)


@pytest.mark.parametrize("text, value", [("0.0544f", 0.0544e-15), ("5.44e-17", 5.44e-17),
                                         ("12fF", 12e-15), ("1.5p", 1.5e-12), ("0", 0.0)])
def test_values(text, value):
    assert coupling.farads(text) == pytest.approx(value, rel=1e-9, abs=1e-30)


# netlists that must fail

@pytest.mark.parametrize("case", ["coupling_missing", "coupling_garbled", "coupling_no_rbl", "coupling_empty"])
def test_bad_netlist_fails(case):
    result = run_coupling(case)
    assert result.returncode != 0
    assert "rbl_rbl_ff" not in result.stdout


def test_garbled_line_names_its_place():
    with pytest.raises(ValueError, match=r"column_pair.spice:4: garbled"):
        coupling.read_capacitors(CASES / "coupling_garbled" / "column_pair.spice")


def test_missing_net_raises():
    capacitors = coupling.read_capacitors(CASES / "coupling_no_rbl" / "column_pair.spice")
    with pytest.raises(ValueError, match="no net rbl_r"):
        coupling.share(capacitors)
