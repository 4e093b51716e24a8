"""Sense amplifier trip point"""

import math
import os
import sys
from pathlib import Path

RECORD = "trip.txt"


def read_record(path):
    """Return (level_v, q_v, vdd_v, q_en_peak_v, q_en_end_v) rows from the offset deck's record"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 5 fields, got {len(fields)}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not finite: {line}")
        level, q, vdd, q_en_peak, q_en_end = row
        if vdd <= 0 or not -0.1 * vdd <= q <= 1.1 * vdd:
            raise ValueError(f"{path}:{number}: Q {q} V outside the 0 to {vdd} V rails")

        # a decision counts only if the latch pulse opened and closed again
        if q_en_peak < vdd / 2:
            raise ValueError(f"{path}:{number}: Q_EN never opened in the read at {level} V")
        if q_en_end > vdd / 2:
            raise ValueError(f"{path}:{number}: Q_EN still open when Q was taken at {level} V")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} decisions, need at least 2")
    return rows


def trip_point(rows):
    """Level where the decision changes once from 0 to 1, midway between the two reads"""
    decisions = {}
    for level, q, vdd, *_ in rows:
        decision = int(q > vdd / 2)
        if decisions.setdefault(level, decision) != decision:
            raise ValueError(f"level {level} V read both 0 and 1")
    levels = sorted(decisions)
    changes = [(low, high) for low, high in zip(levels, levels[1:])
               if decisions[low] != decisions[high]]
    if not changes:
        raise ValueError(f"no change of decision from {levels[0]} to {levels[-1]} V")
    if len(changes) > 1:
        raise ValueError(f"{len(changes)} changes of decision, the record is not monotonic")
    low, high = changes[0]
    if decisions[low] != 0:
        raise ValueError(f"decision falls from 1 to 0 between {low} and {high} V")
    return (low + high) / 2


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("trip.py: SIGNOFF_DIR is not set")
    path = Path(folder) / RECORD
    print(f"reading {path}", file=sys.stderr)
    try:
        rows = read_record(path)
        trip = trip_point(rows)
    except ValueError as error:
        sys.exit(f"trip.py: {error}")
    print(f"{len(rows)} decisions, trip at {trip * 1000:.2f} mV from VREF", file=sys.stderr)
    print(f"offset_mv = {trip * 1000:.3f}")


if __name__ == "__main__":
    main()
