"""dout_latch"""

from latch import transparent_latch
from xsch import Schematic


def build(blocks):
    block = Schematic("dout_latch", [("SA_OUT", "in"), ("Q_EN", "in"), ("Q", "out"),
                                     ("VDD", "inout"), ("VSS", "inout")])

    # output latch, open while Q_EN is high
    transparent_latch(block, "Q_EN", "SA_OUT", "LATCH", "LATCH_N")

    # output driver
    block.nmos("MN_OUT", d="Q", g="LATCH_N", s="VSS", w=0.8,
               why="flip-flop input and 10 fF of wire in 60 ps at tt")
    block.pmos("MP_OUT", d="Q", g="LATCH_N", s="VDD", w=1.6, l=0.13, why="balanced with MN_OUT")
    return block
