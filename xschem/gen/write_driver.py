"""write_driver"""

from latch import transparent_latch
from xsch import Schematic


def build(blocks):
    block = Schematic("write_driver", [("D", "in"), ("CLKB", "in"), ("WR_PH", "in"),
                                       ("WBL", "out"), ("WBLB", "out"),
                                       ("VDD", "inout"), ("VSS", "inout")])

    # data latch, open while CLK is low
    transparent_latch(block, "CLKB", "D", "LATCH", "DATA_N")
    block.nmos("MN_L2", d="DATA", g="DATA_N", s="VSS", w=0.3, why="true data for WBLB")
    block.pmos("MP_L2", d="DATA", g="DATA_N", s="VDD", w=0.5, l=0.18, why="true data for WBLB")

    # bitline drivers, NAND2 of WR_PH and data
    block.nmos("MN_WBL_PH", d="WBL", g="WR_PH", s="WBL_STACK", w=2.0, ng=2,
               why="2-stack beats the cell pull-up 10:1 and pulls 20 fF to 10% in 0.09 ns at tt")
    block.nmos("MN_WBL_D", d="WBL_STACK", g="DATA_N", s="VSS", w=2.0, ng=2, why="as above")
    block.pmos("MP_WBL_PH", d="WBL", g="WR_PH", s="VDD", w=1.0, why="restores WBL after a write")
    block.pmos("MP_WBL_D", d="WBL", g="DATA_N", s="VDD", w=1.0, why="holds WBL high for a 1")
    block.nmos("MN_WBLB_PH", d="WBLB", g="WR_PH", s="WBLB_STACK", w=2.0, ng=2, why="as WBL")
    block.nmos("MN_WBLB_D", d="WBLB_STACK", g="DATA", s="VSS", w=2.0, ng=2, why="as WBL")
    block.pmos("MP_WBLB_PH", d="WBLB", g="WR_PH", s="VDD", w=1.0, why="as WBL")
    block.pmos("MP_WBLB_D", d="WBLB", g="DATA", s="VDD", w=1.0, why="as WBL")
    return block
