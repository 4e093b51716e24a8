"""write_driver"""

from xsch import Schematic


def build(blocks):
    block = Schematic("write_driver", [("D", "in"), ("CLKB", "in"), ("WR_PH", "in"),
                                       ("WBL", "out"), ("WBLB", "out"),
                                       ("VDD", "inout"), ("VSS", "inout")])

    # local enable complement
    block.nmos("MN_CK", d="CLKB_N", g="CLKB", s="VSS", w=0.3, why="drives two latch gates")
    block.pmos("MP_CK", d="CLKB_N", g="CLKB", s="VDD", w=0.5, l=0.18,
               why="longer PMOS, a third of the leakage")

    # data latch, transparent while CLKB is high
    block.nmos("MN_IN", d="LATCH", g="CLKB", s="D", w=0.3, why="pass gate, follows D in 0.1 ns")
    block.pmos("MP_IN", d="LATCH", g="CLKB_N", s="D", w=0.3, why="pass gate, full high level")
    block.nmos("MN_L1", d="DATA_N", g="LATCH", s="VSS", w=0.3, why="latch forward inverter")
    block.pmos("MP_L1", d="DATA_N", g="LATCH", s="VDD", w=0.5, l=0.18, why="latch forward inverter")
    block.nmos("MN_FB", d="FEEDBACK", g="DATA_N", s="VSS", w=0.15, why="weak keeper")
    block.pmos("MP_FB", d="FEEDBACK", g="DATA_N", s="VDD", w=0.15, l=0.18, why="weak keeper")
    block.nmos("MN_HOLD", d="LATCH", g="CLKB_N", s="FEEDBACK", w=0.15,
               why="closes the loop while CLKB is low")
    block.pmos("MP_HOLD", d="LATCH", g="CLKB", s="FEEDBACK", w=0.15,
               why="closes the loop while CLKB is low")
    block.nmos("MN_L2", d="DATA", g="DATA_N", s="VSS", w=0.3, why="true data for WBLB")
    block.pmos("MP_L2", d="DATA", g="DATA_N", s="VDD", w=0.5, l=0.18, why="true data for WBLB")

    # bitline drivers, NAND2 of WR_PH and data
    block.nmos("MN_WBL_PH", d="WBL", g="WR_PH", s="WBL_STACK", w=2.0, ng=2,
               why="2-stack beats the cell pull-up 10:1 and pulls 20 fF down in 0.1 ns")
    block.nmos("MN_WBL_D", d="WBL_STACK", g="DATA_N", s="VSS", w=2.0, ng=2, why="as above")
    block.pmos("MP_WBL_PH", d="WBL", g="WR_PH", s="VDD", w=1.0, why="restores WBL after a write")
    block.pmos("MP_WBL_D", d="WBL", g="DATA_N", s="VDD", w=1.0, why="holds WBL high for a 1")
    block.nmos("MN_WBLB_PH", d="WBLB", g="WR_PH", s="WBLB_STACK", w=2.0, ng=2, why="as WBL")
    block.nmos("MN_WBLB_D", d="WBLB_STACK", g="DATA", s="VSS", w=2.0, ng=2, why="as WBL")
    block.pmos("MP_WBLB_PH", d="WBLB", g="WR_PH", s="VDD", w=1.0, why="as WBL")
    block.pmos("MP_WBLB_D", d="WBLB", g="DATA", s="VDD", w=1.0, why="as WBL")
    return block
