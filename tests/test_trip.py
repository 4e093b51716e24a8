"""Trip point post script"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trip  # noqa: E402
from post_script import CASES, printed_figure, run_post  # noqa: E402


# known answers

def test_known_trip_above_vref():
    # The change lies between 12.5 mV (0) and 15 mV (1).
    result = run_post("trip.py", "trip_known")
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "offset_mv") == pytest.approx(13.75, abs=0.01)


def test_known_trip_below_vref():
    # The change lies between -22.5 mV (0) and -21.25 mV (1).
    result = run_post("trip.py", "trip_negative")
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "offset_mv") == pytest.approx(-21.875, abs=0.01)


def test_record_order_does_not_matter():
    rows = trip.read_record(CASES / "trip_known" / "trip.txt")
    assert trip.trip_point(rows) == pytest.approx(trip.trip_point(rows[::-1]))


def test_threshold_follows_vdd():
    # 0.7 V is a 1 at 1.2 V but a 0 at 1.5 V.
    rows = [(-0.01, 0.0, 1.2), (0.0, 0.7, 1.2), (0.01, 1.2, 1.2)]
    assert trip.trip_point(rows) == pytest.approx(-0.005)
    rows = [(-0.01, 0.0, 1.5), (0.0, 0.7, 1.5), (0.01, 1.5, 1.5)]
    assert trip.trip_point(rows) == pytest.approx(0.005)


# records that must fail

@pytest.mark.parametrize("case", ["trip_missing", "trip_empty", "trip_text", "trip_garbled",
                                  "trip_columns", "trip_rails", "trip_flat", "trip_bumpy",
                                  "trip_repeat", "trip_falling", "trip_latch_open",
                                  "trip_latch_shut"])
def test_bad_record_fails(case):
    result = run_post("trip.py", case)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_no_change_raises():
    with pytest.raises(ValueError, match="no change"):
        trip.trip_point(trip.read_record(CASES / "trip_flat" / "trip.txt"))


def test_two_changes_raise():
    with pytest.raises(ValueError, match="not monotonic"):
        trip.trip_point(trip.read_record(CASES / "trip_bumpy" / "trip.txt"))


def test_falling_edge_raises():
    with pytest.raises(ValueError, match="1 to 0"):
        trip.trip_point(trip.read_record(CASES / "trip_falling" / "trip.txt"))


def test_latch_open_at_sampling_raises():
    with pytest.raises(ValueError, match="still open"):
        trip.read_record(CASES / "trip_latch_open" / "trip.txt")


def test_latch_that_never_opened_raises():
    with pytest.raises(ValueError, match="never opened"):
        trip.read_record(CASES / "trip_latch_shut" / "trip.txt")


def test_unset_folder_fails():
    result = run_post("trip.py", None)
    assert result.returncode != 0
