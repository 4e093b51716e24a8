"""precharge"""

from xsch import Schematic


def build(blocks):
    block = Schematic("precharge", [("PRE_N", "in"), ("RBL", "inout"), ("VDD", "inout")])
    block.pmos("MP", d="RBL", g="PRE_N", s="VDD", w=1.0, l=0.13,
               why="25 fF back from 0 V to 90% in 0.29 ns at ss, inside the 2.5 ns low phase")
    return block
