"""Bit errors of a read pattern from the Q waveforms"""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchgen import BITS, access_cycles, checker_cycles, expected_reads, word_cycles  # noqa: E402

PATTERNS = {"checkerboard": (checker_cycles, False), "words": (word_cycles, True),
            "read": (lambda: access_cycles("read"), False)}

LOW_SHARE = 0.1
HIGH_SHARE = 0.9


def load_waves(path):
    """Time, VDD and the sixteen Q columns from ngspice's wrdata output"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    columns = 2 * (BITS + 1)
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise ValueError(f"{path}: {table.shape} values, {columns} columns expected")
    time = table[:, 0]
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(time) < 0):
        raise ValueError(f"{path}: time is not increasing or a value is not finite")
    return time, table[:, 1], table[:, 3::2]


def read_level(time, supply, wave, at):
    """1 or 0 at a sample time, or None where Q sits between 10% and 90% of VDD"""
    value = numpy.interp(at, time, wave)
    vdd = numpy.interp(at, time, supply)
    if value >= HIGH_SHARE * vdd:
        return 1
    if value <= LOW_SHARE * vdd:
        return 0
    return None


def count_errors(time, supply, q_waves, samples):
    if samples[-1][0] * 1e-9 > time[-1] or samples[0][0] * 1e-9 < time[0]:
        raise ValueError("the waveforms end before the last sample")
    errors = 0
    for at, bit, expected in samples:
        if read_level(time, supply, q_waves[:, bit], at * 1e-9) != expected:
            errors += 1
    return errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, required=True, help="clock period in ns")
    parser.add_argument("--pattern", choices=sorted(PATTERNS), default="checkerboard")
    parser.add_argument("--file", default="checker_q.txt")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cycles, every_cell = PATTERNS[options.pattern]
    samples = expected_reads(cycles(), options.period, every_cell)
    try:
        time, supply, q_waves = load_waves(folder / options.file)
        errors = count_errors(time, supply, q_waves, samples)
    except ValueError as error:
        sys.exit(f"checker: {error}")
    print(f"checked {len(samples)} reads of real cells", file=sys.stderr)
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
