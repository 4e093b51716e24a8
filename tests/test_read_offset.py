"""Reads with VREF moved against each"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import benchgen  # noqa: E402

PERIOD_NS = 5.0


def vref_points(deck):
    """(time in ns, shift from VDD - 0.2 V) of the VREF source's PWL"""
    line = next(line for line in deck.splitlines() if line.startswith("vref_source "))
    print(f"reading {line}")
    points = re.findall(r"(\S+?)n? \{vdd-0\.2([+-])([^}]+)\}", line.split("pwl(", 1)[1])
    return [(float(time.rstrip("n")), float(sign + "1") * float(value)) for time, sign, value in points]


def test_read_of_one_then_read_of_zero_on_the_critical_row():
    cycles = benchgen.access_cycles("offset")
    reads = [(index, cycle) for index, cycle in enumerate(cycles) if cycle.select and not cycle.write]
    assert [index for index, _ in reads] == [2, 4]
    assert all(cycle.address == benchgen.CRITICAL_ROW for _, cycle in reads)
    samples = benchgen.expected_reads(cycles, PERIOD_NS)
    assert [level for _, _, level in samples] == [1] * benchgen.BITS + [0] * benchgen.BITS


def test_vref_raised_for_the_one_and_lowered_for_the_zero():
    points = vref_points(benchgen.read_offset_deck(PERIOD_NS, 0.045))
    one_edge, zero_edge = benchgen.edge_ns(2, PERIOD_NS), benchgen.edge_ns(4, PERIOD_NS)
    assert [shift for time, shift in points if time <= one_edge + PERIOD_NS / 2] == \
        [pytest.approx(0.045)] * 2
    step_end = max(time for time, _ in points)
    assert points[-1][1] == pytest.approx(-0.045)
    # the step ends at least five time constants of 1 kOhm and the MIM before the read of 0
    assert zero_edge - step_end >= 5 * 1.35


def test_deck_counts_each_read_against_its_own_level():
    deck = benchgen.read_offset_deck(PERIOD_NS, 0.045)
    assert deck.count("ne 1\n") == benchgen.BITS
    assert deck.count("ne 0\n") == benchgen.BITS
    assert 'echo "one_errors = $&one_errors"' in deck
    assert 'echo "zero_errors = $&zero_errors"' in deck


def test_parameter_shift_is_written_as_a_parameter():
    deck = benchgen.read_offset_deck(PERIOD_NS, "vref_tolerance_v")
    assert "{vdd-0.2+vref_tolerance_v}" in deck
    assert "{vdd-0.2-vref_tolerance_v}" in deck
