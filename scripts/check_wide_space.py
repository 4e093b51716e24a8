"""Wide-line spacing check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_read import CheckError, load_top  # noqa: E402

# Layers from the kit's layer map (libs.tech/klayout/tech/sg13g2.lyp)
LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# (rule, width above, parallel run above, least space) in um, with the rule
# names of the kit's deck (libs.tech/klayout/tech/drc/rule_decks/beol)
METAL1_RULES = [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]
RULES = {
    "Metal1": METAL1_RULES,
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}
for level in range(2, 6):
    RULES[f"Metal{level}"] = [(f"M{level}.e", 0.39, 1.0, 0.24), (f"M{level}.f", 10.0, 10.0, 0.6)]


def shapes(layout, cell, name):
    """Flat merged region of one metal under the cell"""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def edge_line(edge):
    """The line that an edge lies on, so that collinear pieces share one key"""
    if edge.p1.y == edge.p2.y:
        return ("horizontal", edge.p1.y)
    if edge.p1.x == edge.p2.x:
        return ("vertical", edge.p1.x)
    return ("slanted", edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)


def edge_span(edge):
    """The interval that an edge covers along its own line"""
    if edge.p1.y == edge.p2.y:
        return tuple(sorted((edge.p1.x, edge.p2.x)))
    return tuple(sorted((edge.p1.y, edge.p2.y)))


def union_length(spans):
    """Length covered by a set of intervals, overlaps counted once"""
    total = 0
    end = None
    for low, high in sorted(spans):
        if end is None or low > end:
            total += high - low
            end = high
        elif high > end:
            total += high - end
            end = high
    return total


def owner(polygons, edge):
    """Index of the merged polygon that holds the edge"""
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    for index, polygon in enumerate(polygons):
        if polygon.bbox().contains(middle) and polygon.inside(middle):
            return index
    raise CheckError(f"no polygon holds the edge {edge}")


def check_layer(metal, rules, dbu):
    """Return violations as (rule, space um, run um, box um, least space um)"""
    violations = []
    polygons = list(metal.each())
    for rule, width, run, space in rules:
        # Keep only the parts wider than the width, as the kit's deck does. A
        # part exactly at the width shrinks to nothing and drops out.
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Check edges, not polygons, because a region check of the metal
        # against its own wide part misses a neighbor that is wide as well.
        boundary = metal.edges()
        wide_edges = wide.edges() & boundary

        # Measure facing edges square to each other, so that only the parallel
        # run counts. A run split into short pieces (a notch, a jog) still
        # faces its neighbour, so the collinear pieces beside each neighbour
        # are added up before the run is compared with its limit.
        pairs = boundary.separation_check(wide_edges, round(space / dbu), False,
                                          db.Metrics.Projection, None, None, None)
        groups = {}
        for pair in pairs.each():
            first, second = pair.first, pair.second
            neighbour = owner(polygons, first)
            lines = sorted([edge_line(first), edge_line(second)])
            key = (min(neighbour, owner(polygons, second)), max(neighbour, owner(polygons, second)),
                   *lines)
            group = groups.setdefault(key, {"spans": set(), "distance": None, "box": db.Box()})
            group["spans"].add(edge_span(first if edge_line(first) == lines[0] else second))
            distance = pair.distance()
            if group["distance"] is None or distance < group["distance"]:
                group["distance"] = distance
            group["box"] += pair.bbox()
        for key in sorted(groups):
            group = groups[key]
            length = union_length(group["spans"])
            if length > round(run / dbu):
                violations.append((rule, group["distance"] * dbu, length * dbu,
                                   group["box"].to_dtype(dbu), space))
    return violations


def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Space beside wide metal lines of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file holds several")
    parser.add_argument("--layers", nargs="+", choices=list(LAYERS),
                        help="layers that must be drawn and checked (default: every one drawn)")
    options = parser.parse_args(arguments)

    try:
        print(f"reading {options.gds}", file=sys.stderr)
        layout, cell = load_top(options.gds, options.top)
    except CheckError as error:
        sys.exit(f"check_wide_space.py: {error}")

    # gather the drawn metals
    wanted = options.layers or list(LAYERS)
    metals = {name: shapes(layout, cell, name) for name in wanted}
    empty = [name for name, region in metals.items() if region.is_empty()]
    drawn = [name for name in wanted if name not in empty]
    if options.layers and empty:
        sys.exit(f"check_wide_space.py: no shapes on {', '.join(empty)} under {cell.name}")
    if not drawn:
        sys.exit(f"check_wide_space.py: no shapes on any metal ({', '.join(wanted)}) "
                 f"under {cell.name}, nothing to check")

    # check each metal against its rules
    violations = []
    for name in drawn:
        print(f"checking {name} of {cell.name}", file=sys.stderr)
        for rule, space, run, box, least in check_layer(metals[name], RULES[name], layout.dbu):
            violations.append(rule)
            print(f"{rule}: {name} space {space:.3f} um under {least:g} um over a "
                  f"{run:.3f} um run, at {box_text(box)}")

    checked = ", ".join(drawn)
    unused = f", none drawn on {', '.join(empty)}" if empty else ""
    if violations:
        counts = ", ".join(f"{rule} {violations.count(rule)}" for rule in dict.fromkeys(violations))
        print(f"wide-line spacing on {cell.name}: {len(violations)} violations ({counts}); "
              f"checked {checked}{unused}")
        sys.exit(1)
    print(f"wide-line spacing on {cell.name}: no violation on {checked}{unused}")


if __name__ == "__main__":
    main()
