"""Top-level wiring shared by slice and nerve_store"""

from column import CRITICAL_ROW, ROWS
from column_load import port_width
from xsch import Schematic

BITS = 16
ADDRESS_BITS = 4
CRITICAL_BIT = BITS - 1


def macro_ports():
    return ([("CLK", "in"), ("CS", "in"), ("WE", "in")]
            + [(f"A{bit}", "in") for bit in range(ADDRESS_BITS)]
            + [(f"D{bit}", "in") for bit in range(BITS)]
            + [("VREF", "in")]
            + [(f"Q{bit}", "out") for bit in range(BITS)]
            + [("VDD", "inout"), ("VSS", "inout")])


def build_macro(blocks, name, column_of_bit, title, row_loads=False):
    """Both top levels come from here, so that they differ only in the columns

    With row_loads, each row that has only the critical column's cell also
    carries the gate load of the fifteen cells that column_load leaves out.
    """
    block = Schematic(name, macro_ports(), title=title)
    supplies = {"VDD": "VDD", "VSS": "VSS"}

    # control and decode
    control = {"CLK": "CLK", "CS": "CS", "WE": "WE", "CLKB": "CLKB", "RD_PH": "RD_PH",
               "WR_PH": "WR_PH", "PRE_N": "PRE_N", "SA_EN": "SA_EN", "Q_EN": "Q_EN", **supplies}
    for bit in range(ADDRESS_BITS):
        control[f"A{bit}"] = f"A{bit}"
        control[f"A_L{bit}"] = f"A_L{bit}"
    block.block(blocks["control"], "xcontrol", control)

    decoder = {"RD_PH": "RD_PH", "WR_PH": "WR_PH", **supplies}
    for bit in range(ADDRESS_BITS):
        decoder[f"A_L{bit}"] = f"A_L{bit}"
    for row in range(ROWS):
        decoder[f"RWL{row}"] = f"RWL{row}"
        decoder[f"WWL{row}"] = f"WWL{row}"
    block.block(blocks["row_decoder"], "xdecoder", decoder)

    # columns with their write drivers and output latches
    for bit in range(BITS):
        column = {"WBL": f"WBL{bit}", "WBLB": f"WBLB{bit}", "PRE_N": "PRE_N", "SA_EN": "SA_EN",
                  "VREF": "VREF", "SA_OUT": f"SA_OUT{bit}", **supplies}
        for row in range(ROWS):
            column[f"RWL{row}"] = f"RWL{row}"
            column[f"WWL{row}"] = f"WWL{row}"
        block.block(blocks[column_of_bit(bit)], f"xcolumn{bit}", column)
        block.block(blocks["write_driver"], f"xwrite{bit}",
                    {"D": f"D{bit}", "CLKB": "CLKB", "WR_PH": "WR_PH", "WBL": f"WBL{bit}",
                     "WBLB": f"WBLB{bit}", **supplies})
        block.block(blocks["dout_latch"], f"xdout{bit}",
                    {"SA_OUT": f"SA_OUT{bit}", "Q_EN": "Q_EN", "Q": f"Q{bit}", **supplies})

    # gate load of the cells left out
    if row_loads:
        read_width, _ = port_width(blocks["bitcell"], "RWL")
        write_width, write_count = port_width(blocks["bitcell"], "WWL")
        others = BITS - 1
        for row in range(ROWS):
            if row == CRITICAL_ROW:
                continue
            block.nmos(f"MN_RWL_LOAD{row}", d="VSS", g=f"RWL{row}", s="VSS",
                       w=others * read_width, ng=others, why="read gates of 15 cells")
            block.nmos(f"MN_WWL_LOAD{row}", d="VSS", g=f"WWL{row}", s="VSS",
                       w=others * write_width, ng=others * write_count,
                       why="access gates of 15 cells")

    # wire loads across the array
    for row in range(ROWS):
        for line in ("RWL", "WWL"):
            block.wire_cap(f"c_{line.lower()}{row}", f"{line}{row}", "VSS", "8f",
                           why="50 um of Metal3 across 16 columns")
    for net in ("PRE_N", "SA_EN", "Q_EN", "CLKB", "WR_PH", "VREF"):
        block.wire_cap(f"c_{net.lower()}", net, "VSS", "10f",
                       why="60 um along the column periphery")
    return block
