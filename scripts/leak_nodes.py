"""Storage node check of the leakage bench"""

import math
import os
import sys
from pathlib import Path

RECORD = "leak_nodes.txt"
SUPPLY = "vdd"
LOW = 0.1
HIGH = 0.9


class RecordError(Exception):
    pass


def is_node(name):
    return name != "time" and name != SUPPLY and not name.endswith("#branch")


def read_record(path):
    """Return [(pattern, vdd, {node: volts})] at the end of each pattern of a wrdata record"""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    patterns = []
    names = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # start a pattern
        if fields[:2] == ["#", "pattern"]:
            if len(fields) != 3:
                raise RecordError(f"{path}:{number}: expected '# pattern NAME': {line.strip()}")
            patterns.append([fields[2], None, None])
            names = None
            continue
        if fields[0].startswith("#"):
            continue
        if not patterns:
            raise RecordError(f"{path}:{number}: data before the first pattern")

        # read the column names
        if names is None:
            if fields[0] != "time":
                raise RecordError(f"{path}:{number}: expected column names starting with time")
            names = fields
            if SUPPLY not in names:
                raise RecordError(f"{path}:{number}: no {SUPPLY} column")
            if not any(is_node(name) for name in names):
                raise RecordError(f"{path}:{number}: no storage node columns")
            patterns[-1][1] = names
            continue

        # keep the latest row
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: expected {len(names)} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite: {line.strip()}")
        patterns[-1][2] = values

    if not patterns:
        raise RecordError(f"{path}: no pattern")
    ends = []
    for pattern, names, values in patterns:
        if names is None or values is None:
            raise RecordError(f"{path}: pattern {pattern} has no rows")
        levels = dict(zip(names, values))
        vdd = levels[SUPPLY]
        if vdd <= 0:
            raise RecordError(f"{path}: pattern {pattern} ends with VDD at {vdd} V")
        ends.append((pattern, vdd, {name: level for name, level in levels.items() if is_node(name)}))
    return ends


def mid_rail(ends):
    """Return (pattern, node, volts, vdd) of every node between LOW and HIGH times VDD"""
    found = []
    for pattern, vdd, levels in ends:
        for node, level in levels.items():
            if LOW * vdd < level < HIGH * vdd:
                found.append((pattern, node, level, vdd))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("leak_nodes.py: SIGNOFF_DIR is not set")
    path = Path(folder) / RECORD
    print(f"reading {path}", file=sys.stderr)
    try:
        ends = read_record(path)
    except RecordError as error:
        sys.exit(f"leak_nodes.py: {error}")

    # report each node left between the rails
    found = mid_rail(ends)
    for pattern, node, level, vdd in found:
        print(f"{pattern}: {node} ends at {level:.4f} V, between {LOW:.0%} and {HIGH:.0%} "
              f"of VDD {vdd:.3f} V")
    counts = ", ".join(f"{pattern} {len(levels)}" for pattern, _, levels in ends)
    if found:
        sys.exit(f"leak_nodes.py: {len(found)} storage nodes between {LOW:.0%} and {HIGH:.0%} "
                 f"of VDD ({counts} nodes checked)")
    print(f"storage nodes at their rails in every pattern ({counts} nodes checked)", file=sys.stderr)


if __name__ == "__main__":
    main()
