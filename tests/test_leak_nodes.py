"""Leakage bench storage node check"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import leak_nodes  # noqa: E402
from post_script import CASES, run_post  # noqa: E402

# The cases hold three patterns at VDD = 1.32 V with four storage nodes each,
# and each case moves one node in the last row of one pattern.


def test_nodes_at_rails_pass():
    result = run_post("leak_nodes.py", "leak_rails")
    assert result.returncode == 0, result.stderr
    assert "all_0 4, all_1 4, checkerboard 4 nodes checked" in result.stderr


def test_mid_rail_node_fails_and_is_named():
    result = run_post("leak_nodes.py", "leak_mid_rail")
    assert result.returncode != 0
    assert "all_1: xdut.xcolumn0.xcell0.qb ends at 0.6600 V" in result.stdout
    assert "1 storage nodes between 10% and 90%" in result.stderr


@pytest.mark.parametrize("case, passes", [("leak_low_9", True), ("leak_low_11", False),
                                          ("leak_high_91", True), ("leak_high_89", False)])
def test_threshold_from_both_sides(case, passes):
    result = run_post("leak_nodes.py", case)
    assert (result.returncode == 0) == passes, result.stdout + result.stderr


def test_only_the_end_of_a_pattern_counts():
    # The first row of all_0 has a node at mid-rail, the last row has none.
    result = run_post("leak_nodes.py", "leak_settles")
    assert result.returncode == 0, result.stderr


def test_threshold_follows_vdd():
    # 0.13 V is under 10% of 1.32 V but over 10% of 1.08 V.
    ends = [("all_0", 1.32, {"q": 0.13}), ("all_1", 1.08, {"q": 0.13})]
    assert [pattern for pattern, *_ in leak_nodes.mid_rail(ends)] == ["all_1"]


def test_every_mid_rail_node_is_listed():
    ends = [("all_0", 1.2, {"a": 0.6, "b": 0.0, "c": 0.5}), ("all_1", 1.2, {"a": 1.2, "d": 0.7})]
    found = [(pattern, node) for pattern, node, *_ in leak_nodes.mid_rail(ends)]
    assert found == [("all_0", "a"), ("all_0", "c"), ("all_1", "d")]


def test_end_values_are_read():
    ends = leak_nodes.read_record(CASES / "leak_mid_rail" / leak_nodes.RECORD)
    assert [pattern for pattern, *_ in ends] == ["all_0", "all_1", "checkerboard"]
    pattern, vdd, levels = ends[1]
    assert vdd == pytest.approx(1.32)
    assert levels == pytest.approx({"xdut.xcolumn0.xcell0.q": 1.32, "xdut.xcolumn0.xcell0.qb": 0.66,
                                    "xdut.xdout0.latch": 1.32, "xdut.xcontrol.cs_x": 0.0})


# records that must fail

@pytest.mark.parametrize("case, message", [
    ("leak_missing", "no record"),
    ("leak_empty", "no pattern"),
    ("leak_garbled", "not a number"),
    ("leak_columns", "expected 8 columns, got 7"),
    ("leak_no_rows", "pattern all_0 has no rows"),
    ("leak_no_supply", "no vdd column"),
    ("leak_no_pattern", "data before the first pattern"),
])
def test_bad_record_fails(case, message):
    result = run_post("leak_nodes.py", case)
    assert result.returncode != 0
    assert message in result.stderr


def test_unset_folder_fails():
    result = run_post("leak_nodes.py", None)
    assert result.returncode != 0
