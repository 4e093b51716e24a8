"""Substrate tie distance check"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_read import CheckError, load_top  # noqa: E402

# Layers from the kit's layer map (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV = ("Activ", 1, 0)
NSD_BLOCK = ("nSD.block", 7, 21)
PSD = ("pSD", 14, 0)
NWELL = ("NWell", 31, 0)
PWELL_BLOCK = ("PWell.block", 46, 21)
DIGISUB = ("DigiSub", 60, 0)

MAX_DISTANCE_UM = 20.0

# The inscribed polygon of this many corners stands in for the circle, so a
# reach comes out at most 1 nm short at 20 um.
CIRCLE_POINTS = 512


def shapes(layout, cell, layer):
    """Flat merged region of one layer under the cell"""
    _, number, datatype = layer
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def layer_text(layer):
    name, number, datatype = layer
    return f"{name} ({number}/{datatype})"


def derive(layout, cell):
    """Return (N+ areas outside a well, substrate ties) as the kit's deck derives them"""
    # The derivations follow the kit's LU.b rule, libs.tech/klayout/tech/drc/ihp-sg13g2.drc
    # (pwell, nactiv, pactiv, ptap, nact_fet) and rule_decks/feol/7_2_latchup.drc.
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckError(f"no shapes on {layer_text(ACTIV)} under {cell.name}, nothing to check")
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)

    # build the P-well as the kit does
    extent = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap

    # split Activ into N+ and P+
    n_active = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    p_active = activ & psd
    return (n_active & pwell).merged(), (p_active & pwell).merged()


def circle(radius):
    """Polygon inscribed in a circle of RADIUS database units about the origin"""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def out_of_reach(ties, polygon, radius):
    """Part of POLYGON farther than RADIUS from every tie"""
    area = db.Region(polygon)
    window = db.Region(polygon.bbox().enlarged(radius, radius))
    near = ties.interacting(window)
    if near.is_empty():
        return area
    return area - near.minkowski_sum(circle(radius))


def farthest(ties, polygon, limit):
    """Distance in database units from the tie set to the farthest point of POLYGON,
    to within one unit, or None when no tie is placed at all"""
    if ties.is_empty():
        return None

    # widen the bracket until it holds the whole area
    low, high = 0, limit
    while not out_of_reach(ties, polygon, high).is_empty():
        low, high = high, 2 * high

    # halve it down to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        if out_of_reach(ties, polygon, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(layout, cell):
    """Return (count of N+ areas, violations) with each violation as
    (distance in um or None, N+ area box, box of the part out of reach)"""
    n_areas, ties = derive(layout, cell)
    dbu = layout.dbu
    limit = round(MAX_DISTANCE_UM / dbu)
    violations = []
    for polygon in n_areas.each():
        # The kit's deck flags an area only when no part of it is in reach.
        # Here any part out of reach is a violation.
        outside = out_of_reach(ties, polygon, limit)
        if outside.is_empty():
            continue
        distance = farthest(ties, polygon, limit)
        violations.append((None if distance is None else distance * dbu,
                           polygon.bbox().to_dtype(dbu), outside.bbox().to_dtype(dbu)))
    violations.sort(key=lambda item: math.inf if item[0] is None else item[0], reverse=True)
    return n_areas.count(), violations


def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Substrate tie distance (LU.b) of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file holds several")
    options = parser.parse_args(arguments)

    try:
        print(f"reading {options.gds}", file=sys.stderr)
        layout, cell = load_top(options.gds, options.top)
        print(f"checking N+ areas of {cell.name} against {MAX_DISTANCE_UM:g} um", file=sys.stderr)
        count, violations = check(layout, cell)
    except CheckError as error:
        sys.exit(f"check_latchup.py: {error}")

    for distance, area, outside in violations:
        reached = "no substrate tie placed" if distance is None else \
            f"farthest point {distance:.3f} um from a substrate tie"
        print(f"LU.b: N+ area {box_text(area)}, {reached}, out of reach {box_text(outside)}")

    if violations:
        worst = violations[0][0]
        worst_text = "no substrate tie placed" if worst is None else f"worst {worst:.3f} um"
        print(f"LU.b on {cell.name}: {len(violations)} of {count} N+ areas lie partly beyond "
              f"{MAX_DISTANCE_UM:g} um of a substrate tie, {worst_text}")
        sys.exit(1)
    print(f"LU.b on {cell.name}: every part of {count} N+ areas within "
          f"{MAX_DISTANCE_UM:g} um of a substrate tie")


if __name__ == "__main__":
    main()
