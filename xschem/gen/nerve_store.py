"""nerve_store"""

from macro import build_macro


def build(blocks):
    return build_macro(blocks, "nerve_store", lambda bit: "column", "nerve_store: 16 x 16 SRAM")
