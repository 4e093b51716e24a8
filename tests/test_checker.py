"""Checkerboard error count"""

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import checker  # noqa: E402
import benchgen  # noqa: E402
from benchgen import BITS, CRITICAL_BIT, checker_cycles, checker_word, expected_reads  # noqa: E402

PERIOD_NS = 5.0
VDD = 1.2


def waves(samples, flip=()):
    """Q waveforms that hold each expected level around its sample time"""
    levels = {}
    for index, (at, bit, level) in enumerate(samples):
        levels.setdefault(at, {})[bit] = 1 - level if index in flip else level
    time = [0.0]
    values = [[0.0] * BITS]
    for at in sorted(levels):
        row = list(values[-1])
        for bit, level in levels[at].items():
            row[bit] = level * VDD
        time += [at * 1e-9 - 0.2e-9, at * 1e-9 + 0.01e-9]
        values += [row, row]
    time.append(time[-1] + 5e-9)
    values.append(values[-1])
    return numpy.array(time), numpy.full(len(time), VDD), numpy.array(values)


def write_table(path, time, supply, q_waves):
    columns = [time, supply]
    for bit in range(BITS):
        columns += [time, q_waves[:, bit]]
    numpy.savetxt(path, numpy.column_stack(columns))


def test_checkerboard_words():
    assert checker_word(0) == 0xAAAA
    assert checker_word(1) == 0x5555
    assert checker_word(1, inverse=True) == 0xAAAA


def test_reads_cover_every_real_cell_twice():
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    assert len(samples) == 2 * (16 + 15)
    critical = [s for s in samples if s[1] == CRITICAL_BIT]
    assert len(critical) == 32
    # sampled 50 ps before the next rising edge
    first_read = 1 + 16
    assert samples[0][0] == pytest.approx((first_read + 2) * PERIOD_NS - 0.05)


def test_clean_run_has_no_errors():
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    assert checker.count_errors(*waves(samples), samples) == 0


def test_each_wrong_bit_counts_once():
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    assert checker.count_errors(*waves(samples, flip={0, 7, 40}), samples) == 3


def test_inverted_critical_column_counts_every_read():
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    critical = {i for i, s in enumerate(samples) if s[1] == CRITICAL_BIT}
    assert checker.count_errors(*waves(samples, flip=critical), samples) == 32


def test_mid_rail_is_an_error():
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    time, supply, q_waves = waves(samples)
    q_waves[:, CRITICAL_BIT] = 0.5 * VDD
    assert checker.count_errors(time, supply, q_waves, samples) == 32


def test_short_waveform_fails():
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    time, supply, q_waves = waves(samples)
    keep = time < samples[-1][0] * 1e-9 - 1e-9
    with pytest.raises(ValueError):
        checker.count_errors(time[keep], supply[keep], q_waves[keep], samples)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "checker.py"), "--period", "5"],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_post_script_prints_errors(tmp_path):
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    write_table(tmp_path / "checker_q.txt", *waves(samples, flip={3}))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "errors = 1"


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "errors" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "checker_q.txt").write_text("time q0\n1e-9 nonsense\n")
    assert run_post(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    samples = expected_reads(checker_cycles(), PERIOD_NS)
    time, supply, q_waves = waves(samples)
    numpy.savetxt(tmp_path / "checker_q.txt", numpy.column_stack([time, supply, time]))
    assert run_post(tmp_path).returncode != 0


def test_words_give_each_bit_its_own_code():
    codes = {sum(((word >> bit) & 1) << k for k, word in enumerate(benchgen.WORD_DATA))
             for bit in range(BITS)}
    assert len(codes) == BITS
    assert benchgen.WORD_ADDRESSES[0] + benchgen.WORD_ADDRESSES[1] == 15


def test_words_read_every_bit_of_the_macro():
    samples = expected_reads(benchgen.word_cycles(), PERIOD_NS, every_cell=True)
    assert len(samples) == 4 * BITS
    assert checker.count_errors(*waves(samples), samples) == 0


def test_swapped_q_bits_are_caught():
    samples = expected_reads(benchgen.word_cycles(), PERIOD_NS, every_cell=True)
    time, supply, q_waves = waves(samples)
    q_waves[:, [3, 5]] = q_waves[:, [5, 3]]
    # bits 3 and 5 differ in two of the four words, read once each
    assert checker.count_errors(time, supply, q_waves, samples) == 4


def test_read_sequence_checks_every_bit_of_three_reads():
    samples = expected_reads(benchgen.access_cycles("read"), PERIOD_NS)
    assert len(samples) == 3 * BITS
    assert [level for _, bit, level in samples if bit == CRITICAL_BIT] == [1, 0, 1]


def test_inverted_reads_are_all_errors():
    samples = expected_reads(benchgen.access_cycles("read"), PERIOD_NS)
    assert checker.count_errors(*waves(samples, flip=set(range(len(samples)))), samples) == 48


def read_words(cycles):
    """Word that each read returns, by cycle index, from the words written before it"""
    stored, words = {}, {}
    for index, cycle in enumerate(cycles):
        if cycle.select and cycle.write:
            stored[cycle.address] = cycle.data
        elif cycle.select:
            words[index] = stored[cycle.address]
    return words


def test_energy_reads_move_every_q_both_ways():
    words = read_words(benchgen.energy_cycles())
    ones = (1 << BITS) - 1
    expected = {"fall": (ones, 0), "zero": (0, 0), "rise": (0, ones), "one": (ones, ones),
                "fall_row": (ones, 0), "rise_row": (0, ones)}
    for name, index in benchgen.ENERGY_READS.items():
        print(f"checking the {name} read in cycle {index}")
        assert (words[index - 1], words[index]) == expected[name]


def test_energy_reads_of_zero_are_on_the_critical_row():
    cycles = benchgen.energy_cycles()
    for name in ("fall", "zero"):
        assert cycles[benchgen.ENERGY_READS[name]].address == benchgen.CRITICAL_ROW


def test_energy_reads_that_change_row_see_the_address_move():
    cycles = benchgen.energy_cycles()
    for name in ("fall_row", "rise_row"):
        index = benchgen.ENERGY_READS[name]
        print(f"checking the rows around the {name} read in cycle {index}")
        assert cycles[index - 1].address != cycles[index].address
        assert cycles[index + 1].address != cycles[index].address
    assert cycles[benchgen.ENERGY_READS["fall_row"]].address == benchgen.CRITICAL_ROW


def test_late_read_is_zero_after_zero_on_the_critical_cell():
    cycles = benchgen.access_cycles("late")
    words = read_words(cycles)
    assert list(words.values()) == [0, 0]
    assert all(cycles[index].address == benchgen.CRITICAL_ROW for index in words)
