"""Transparent latch"""


def transparent_latch(block, enable, data, latch, latch_n):
    """Static latch, open while enable is high; adds the enable's local complement"""
    enable_n = f"{enable}_N"

    # local enable complement
    block.nmos("MN_EN", d=enable_n, g=enable, s="VSS", w=0.3, why="drives two latch gates")
    block.pmos("MP_EN", d=enable_n, g=enable, s="VDD", w=0.5, l=0.18,
               why="longer PMOS, a third of the leakage")

    # pass gate and forward inverter
    block.nmos("MN_IN", d=latch, g=enable, s=data, w=0.3, why="pass gate, follows its input in 0.1 ns")
    block.pmos("MP_IN", d=latch, g=enable_n, s=data, w=0.3, why="pass gate, full high level")
    block.nmos("MN_L1", d=latch_n, g=latch, s="VSS", w=0.3, why="latch forward inverter")
    block.pmos("MP_L1", d=latch_n, g=latch, s="VDD", w=0.5, l=0.18, why="latch forward inverter")

    # clocked keeper
    block.nmos("MN_FB", d="FEEDBACK", g=latch_n, s="VSS", w=0.15, why="weak keeper")
    block.pmos("MP_FB", d="FEEDBACK", g=latch_n, s="VDD", w=0.15, l=0.18, why="weak keeper")
    block.nmos("MN_HOLD", d=latch, g=enable_n, s="FEEDBACK", w=0.15,
               why=f"closes the loop while {enable} is low")
    block.pmos("MP_HOLD", d=latch, g=enable, s="FEEDBACK", w=0.15,
               why=f"closes the loop while {enable} is low")
