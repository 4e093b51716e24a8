"""pfos_sense_amp"""

from xsch import Schematic


def build(blocks):
    block = Schematic("pfos_sense_amp", [("RBL", "in"), ("VREF", "in"), ("SA_EN", "in"),
                                         ("SA_OUT", "out"), ("VDD", "inout"),
                                         ("VSS", "inout")])

    # input pair and tail switch
    block.nmos("MN_RBL", d="OUTA", g="RBL", s="TAIL", w=1.0, l=0.5, ng=2,
               why="1 um x 0.5 um for about 9 mV of pair offset")
    block.nmos("MN_REF", d="OUTB", g="VREF", s="TAIL", w=1.0, l=0.5, ng=2,
               why="matches MN_RBL")
    block.nmos("MN_TAIL", d="TAIL", g="SA_EN", s="VSS", w=0.3, l=0.2,
               why="sets the bias, about 33 uA at ss and 63 uA at tt")

    # diode loads and cross-coupled pair
    block.pmos("MP_LOADA", d="OUTA", g="OUTA", s="VDD", w=0.7, l=0.2,
               why="L of 0.2 um keeps load offset near 3 mV")
    block.pmos("MP_LOADB", d="OUTB", g="OUTB", s="VDD", w=0.7, l=0.2,
               why="matches MP_LOADA")
    block.pmos("MP_CROSSA", d="OUTA", g="OUTB", s="VDD", w=1.6, l=0.2,
               why="2.3x the diode load, so the pair regenerates")
    block.pmos("MP_CROSSB", d="OUTB", g="OUTA", s="VDD", w=1.6, l=0.2,
               why="matches MP_CROSSA")

    # reset to VDD while SA_EN is low
    block.pmos("MP_RESETA", d="OUTA", g="SA_EN", s="VDD", w=0.15, l=0.13,
               why="minimum, sets OUTA between reads")
    block.pmos("MP_RESETB", d="OUTB", g="SA_EN", s="VDD", w=0.15, l=0.13,
               why="minimum, holds SA_OUT high between reads")

    # Cancel the kickback of the input pair onto RBL. The tail falls by about
    # 0.7 V when SA_EN rises and pulls RBL down through the gate of MN_RBL,
    # while VREF is held by its decoupling. This device's channel empties as
    # SA_EN rises and lifts RBL by about the same charge.
    block.nmos("MN_KICK", d="SA_EN", g="RBL", s="SA_EN", w=0.4, l=0.35,
               why="sized for a nominal trip within 2 mV of VREF at ss")

    # output inverters
    block.pmos("MP_INV1", d="DECN", g="OUTB", s="VDD", w=1.2, l=0.13,
               why="strong PMOS puts the trip high in the OUTB swing")
    block.nmos("MN_INV1", d="DECN", g="OUTB", s="VSS", w=0.15, l=0.13,
               why="minimum, OUTB stays near 0.3 V after a 0")
    block.pmos("MP_INV2", d="SA_OUT", g="DECN", s="VDD", w=0.3, l=0.13,
               why="weak, SA_OUT only has to hold high")
    block.nmos("MN_INV2", d="SA_OUT", g="DECN", s="VSS", w=0.8, l=0.13,
               why="fast fall into a latch input and 2 fF")

    # dummy gate load on OUTA
    block.pmos("MP_DUMMYA", d="VDD", g="OUTA", s="VDD", w=1.2, l=0.13,
               why="matches the MP_INV1 gate on OUTB")
    block.nmos("MN_DUMMYA", d="VSS", g="OUTA", s="VSS", w=0.15, l=0.13,
               why="matches the MN_INV1 gate on OUTB")

    # restore gate, NAND of SA_OUT and SA_EN
    block.pmos("MP_NANDA", d="RESTORE_N", g="SA_OUT", s="VDD", w=0.15, l=0.13,
               why="minimum, drives one gate")
    block.pmos("MP_NANDB", d="RESTORE_N", g="SA_EN", s="VDD", w=0.15, l=0.13,
               why="minimum, turns the restore off with SA_EN")
    block.nmos("MN_NANDA", d="RESTORE_N", g="SA_OUT", s="NAND_MID", w=0.15, l=0.13,
               why="minimum, drives one gate")
    block.nmos("MN_NANDB", d="NAND_MID", g="SA_EN", s="VSS", w=0.15, l=0.13,
               why="minimum, stacked for low leakage")

    # bitline restore
    block.pmos("MP_RESTORE", d="RBL", g="RESTORE_N", s="VDD", w=0.15, l=0.8,
               why="1.5 to 3 uA at RBL = VREF over the corners")
    return block
