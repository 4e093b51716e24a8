"""Trip point of the drawn amplifier against the schematic one"""

import os
import sys
from pathlib import Path

import trip

RECORDS = {"drawn": "trip_drawn.txt", "schematic": "trip_schematic.txt"}


def trip_points(folder):
    """Trip point of each amplifier from its record in FOLDER, in volts from VREF"""
    return {name: trip.trip_point(trip.read_record(Path(folder) / record))
            for name, record in RECORDS.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("offset_drawn.py: SIGNOFF_DIR is not set")
    print(f"reading the two trip records in {folder}", file=sys.stderr)
    try:
        points = trip_points(folder)
    except ValueError as error:
        sys.exit(f"offset_drawn.py: {error}")
    for name, value in points.items():
        print(f"{name}_trip_mv = {value * 1000:.3f}")
    print(f"offset_drawn_mv = {(points['drawn'] - points['schematic']) * 1000:.3f}")


if __name__ == "__main__":
    main()
