"""Drawn against schematic trip point post script"""

import pytest

from post_script import printed_figure, run_post


# known answers

def test_known_difference():
    # drawn trips between 10 and 12.5 mV, schematic between -5 and -2.5 mV
    result = run_post("offset_drawn.py", "offset_drawn_known")
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "drawn_trip_mv") == pytest.approx(11.25, abs=0.01)
    assert printed_figure(result, "schematic_trip_mv") == pytest.approx(-3.75, abs=0.01)
    assert printed_figure(result, "offset_drawn_mv") == pytest.approx(15.0, abs=0.01)


def test_swapped_records_change_the_sign():
    result = run_post("offset_drawn.py", "offset_drawn_swapped")
    assert result.returncode == 0, result.stderr
    assert printed_figure(result, "offset_drawn_mv") == pytest.approx(-15.0, abs=0.01)


# inputs that must fail

def test_missing_record_fails():
    result = run_post("offset_drawn.py", "offset_drawn_missing")
    assert result.returncode != 0
    assert "offset_drawn_mv" not in result.stdout


def test_garbled_record_fails():
    result = run_post("offset_drawn.py", "offset_drawn_garbled")
    assert result.returncode != 0
    assert "offset_drawn_mv" not in result.stdout


def test_no_run_folder_fails():
    result = run_post("offset_drawn.py", None)
    assert result.returncode != 0
