"""column_load"""

from column import CRITICAL_ROW, ROWS, cell, column_ports, periphery
from xsch import Schematic


def port_width(bitcell, gate):
    """Total width of the bitcell's devices whose gate is on one port"""
    widths = [device["w"] for device in bitcell.devices if device["G"] == gate]
    if not widths:
        raise ValueError(f"bitcell has no device gated by {gate}")
    return sum(widths), len(widths)


def build(blocks):
    bitcell = blocks["bitcell"]
    read_width, _ = port_width(bitcell, "RWL")
    write_width, write_count = port_width(bitcell, "WWL")
    access_width = write_width / write_count
    others = ROWS - 1

    block = Schematic("column_load", column_ports())
    cell(block, blocks, CRITICAL_ROW)
    periphery(block, blocks)

    # bitline junctions of the fifteen cells left out
    block.nmos("MN_RBL_LOAD", d="RBL", g="VSS", s="VSS", w=others * read_width, ng=others,
               why="15 off read ports, junction and leakage")
    block.nmos("MN_WBL_LOAD", d="WBL", g="VSS", s="VSS", w=others * access_width, ng=others,
               why="15 off access devices")
    block.nmos("MN_WBLB_LOAD", d="WBLB", g="VSS", s="VSS", w=others * access_width, ng=others,
               why="15 off access devices")
    return block
