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


def pair_key(pair):
    """The same two edges in either order and direction give one key"""
    edges = []
    for edge in (pair.first, pair.second):
        ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
        edges.append(tuple(ends))
    return tuple(sorted(edges))


def check_layer(metal, rules, dbu):
    """Return violations as (rule, space um, run um, box um, least space um)"""
    violations = []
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
        # run counts, and keep runs above the limit by one database unit.
        pairs = boundary.separation_check(wide_edges, round(space / dbu), False,
                                          db.Metrics.Projection, None, round(run / dbu) + 1, None)
        seen = set()
        for pair in pairs.each():
            key = pair_key(pair)
            if key in seen:
                continue
            seen.add(key)
            overlap = min(pair.first.length(), pair.second.length())
            violations.append((rule, pair.distance() * dbu, overlap * dbu,
                               pair.bbox().to_dtype(dbu), space))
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
