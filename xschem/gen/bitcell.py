"""bitcell"""

from xsch import Schematic


def build(blocks):
    block = Schematic("bitcell", [("WWL", "in"), ("RWL", "in"), ("WBL", "inout"),
                                  ("WBLB", "inout"), ("RBL", "inout"),
                                  ("VDD", "inout"), ("VSS", "inout")])

    # latch, Q side
    block.pmos("MPU_Q", d="Q", g="QB", s="VDD", w=0.15, l=0.18,
               why="weak and long for write margin and leakage")
    block.nmos("MPD_Q", d="Q", g="QB", s="VSS", w=0.3, l=0.13,
               why="2x the pull-up, trip point near VDD/2")

    # latch, QB side
    block.pmos("MPU_QB", d="QB", g="Q", s="VDD", w=0.15, l=0.18,
               why="weak and long for write margin and leakage")
    block.nmos("MPD_QB", d="QB", g="Q", s="VSS", w=0.3, l=0.13,
               why="2x the pull-up, trip point near VDD/2")

    # write access
    block.nmos("MPG_Q", d="WBL", g="WWL", s="Q", w=0.3, l=0.13,
               why="overpowers the pull-up at sf and -20 C")
    block.nmos("MPG_QB", d="WBLB", g="WWL", s="QB", w=0.3, l=0.13,
               why="overpowers the pull-up at sf and -20 C")

    # read stack
    block.nmos("MRD", d="STACK", g="QB", s="VSS", w=0.3, l=0.13,
               why="read current with margin at sf and -20 C")
    block.nmos("MRA", d="RBL", g="RWL", s="STACK", w=0.3, l=0.13,
               why="as RD, small drain on RBL")
    return block
