"""column"""

from xsch import Schematic

ROWS = 16
CRITICAL_ROW = ROWS - 1


def column_ports():
    return ([(f"RWL{row}", "in") for row in range(ROWS)]
            + [(f"WWL{row}", "in") for row in range(ROWS)]
            + [("WBL", "in"), ("WBLB", "in"), ("PRE_N", "in"), ("SA_EN", "in"),
               ("VREF", "in"), ("SA_OUT", "out"), ("VDD", "inout"), ("VSS", "inout")])


def periphery(block, blocks):
    block.block(blocks["precharge"], "xprecharge", {"PRE_N": "PRE_N", "RBL": "RBL", "VDD": "VDD"})
    block.block(blocks["pfos_sense_amp"], "xsense",
                {"RBL": "RBL", "VREF": "VREF", "SA_EN": "SA_EN", "SA_OUT": "SA_OUT",
                 "VDD": "VDD", "VSS": "VSS"})
    for net in ("RBL", "WBL", "WBLB"):
        block.wire_cap(f"c_{net.lower()}", net, "VSS", "6f",
                       why="40 um of Metal2 over 16 cells, 0.15 fF/um")


def cell(block, blocks, row):
    block.block(blocks["bitcell"], f"xcell{row}",
                {"WWL": f"WWL{row}", "RWL": f"RWL{row}", "WBL": "WBL", "WBLB": "WBLB",
                 "RBL": "RBL", "VDD": "VDD", "VSS": "VSS"})


def build(blocks):
    block = Schematic("column", column_ports())
    for row in range(ROWS):
        cell(block, blocks, row)
    periphery(block, blocks)
    return block
