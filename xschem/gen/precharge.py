"""precharge"""

from xsch import Schematic


def build(blocks):
    block = Schematic("precharge", [("PRE_N", "in"), ("RBL", "inout"), ("VDD", "inout")])
    block.pmos("MP", d="RBL", g="PRE_N", s="VDD", w=1.0, l=0.13,
               why="full 25 fF swing back in 0.2 ns at ss")
    return block
