"""dout_latch"""

from xsch import Schematic


def build(blocks):
    block = Schematic("dout_latch", [("SA_OUT", "in"), ("Q_EN", "in"), ("Q", "out"),
                                     ("VDD", "inout"), ("VSS", "inout")])

    # local enable complement
    block.nmos("MN_EN", d="Q_EN_N", g="Q_EN", s="VSS", w=0.3, why="drives two latch gates")
    block.pmos("MP_EN", d="Q_EN_N", g="Q_EN", s="VDD", w=0.5, l=0.18,
               why="longer PMOS, a third of the leakage")

    # latch, transparent while Q_EN is high
    block.nmos("MN_IN", d="LATCH", g="Q_EN", s="SA_OUT", w=0.3, why="pass gate, small load on SA_OUT")
    block.pmos("MP_IN", d="LATCH", g="Q_EN_N", s="SA_OUT", w=0.3, why="pass gate, full high level")
    block.nmos("MN_L1", d="LATCH_N", g="LATCH", s="VSS", w=0.3, why="latch forward inverter")
    block.pmos("MP_L1", d="LATCH_N", g="LATCH", s="VDD", w=0.5, l=0.18, why="latch forward inverter")
    block.nmos("MN_FB", d="FEEDBACK", g="LATCH_N", s="VSS", w=0.15, why="weak keeper")
    block.pmos("MP_FB", d="FEEDBACK", g="LATCH_N", s="VDD", w=0.15, l=0.18, why="weak keeper")
    block.nmos("MN_HOLD", d="LATCH", g="Q_EN_N", s="FEEDBACK", w=0.15,
               why="closes the loop while Q_EN is low")
    block.pmos("MP_HOLD", d="LATCH", g="Q_EN", s="FEEDBACK", w=0.15,
               why="closes the loop while Q_EN is low")

    # output driver
    block.nmos("MN_OUT", d="Q", g="LATCH_N", s="VSS", w=0.8,
               why="flip-flop input and 10 fF of wire in 60 ps")
    block.pmos("MP_OUT", d="Q", g="LATCH_N", s="VDD", w=1.6, l=0.13, why="balanced with MN_OUT")
    return block
