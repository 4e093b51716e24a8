"""slice"""

from macro import CRITICAL_BIT, build_macro


def build(blocks):
    return build_macro(blocks, "slice",
                       lambda bit: "column" if bit == CRITICAL_BIT else "column_load",
                       "slice: critical column in full, fifteen column loads",
                       row_loads=True)
