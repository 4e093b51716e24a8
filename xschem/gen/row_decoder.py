"""row_decoder"""

import math

from xsch import Schematic

ROWS = 16

# A PMOS whose output rests low leaks with the clock stopped. Such devices use
# a longer channel, which in this kit leaks less per unit of drive.
RESTING_LOW_L = 0.18


# Fingers of at most 2 um
def nmos(block, name, d, g, s, w, why, l=0.13):
    block.nmos(name, d=d, g=g, s=s, w=w, l=l, ng=math.ceil(w / 2.0 - 1e-9), why=why)


def pmos(block, name, d, g, s, w, why, l=0.13):
    block.pmos(name, d=d, g=g, s=s, w=w, l=l, ng=math.ceil(w / 2.0 - 1e-9), why=why)


def inverter(block, name, a, y, wn, wp, why, lp=0.13):
    nmos(block, f"MN_{name}", y, a, "VSS", wn, why)
    pmos(block, f"MP_{name}", y, a, "VDD", wp, why, lp)


def nand(block, name, inputs, y, wn, wp, why, lp=0.13):
    """NAND of any width; inputs[0] sits next to the output"""
    upper = y
    for index, a in enumerate(inputs):
        lower = "VSS" if index == len(inputs) - 1 else f"{name}_s{index}"
        nmos(block, f"MN_{name}_{index}", upper, a, lower, wn, why)
        pmos(block, f"MP_{name}_{index}", y, a, "VDD", wp, why, lp)
        upper = lower


def nor(block, name, inputs, y, wn, wp, why, lp=0.13):
    """NOR of any width; inputs[0] sits next to the output"""
    lower = y
    for index, a in enumerate(inputs):
        upper = "VDD" if index == len(inputs) - 1 else f"{name}_s{index}"
        pmos(block, f"MP_{name}_{index}", lower, a, upper, wp, why, lp)
        nmos(block, f"MN_{name}_{index}", y, a, "VSS", wn, why)
        lower = upper


def oai21(block, name, a, b, c, y, wn, wp, why):
    """y = not((a or b) and c); a sits next to the output"""
    nmos(block, f"MN_{name}_a", y, a, f"{name}_n", wn, why)
    nmos(block, f"MN_{name}_b", y, b, f"{name}_n", wn, why)
    nmos(block, f"MN_{name}_c", f"{name}_n", c, "VSS", wn, why)
    pmos(block, f"MP_{name}_a", y, a, f"{name}_p", 2 * wp, why)
    pmos(block, f"MP_{name}_b", f"{name}_p", b, "VDD", 2 * wp, why)
    pmos(block, f"MP_{name}_c", y, c, "VDD", wp, why)


def build(blocks):
    ports = ([(f"A_L{i}", "in") for i in range(4)]
             + [("RD_PH", "in"), ("WR_PH", "in")]
             + [(f"RWL{k}", "out") for k in range(ROWS)]
             + [(f"WWL{k}", "out") for k in range(ROWS)]
             + [("VDD", "inout"), ("VSS", "inout")])
    block = Schematic("row_decoder", ports)

    # Invert the address locally
    for i in range(4):
        inverter(block, f"A{i}", f"A_L{i}", f"A_N{i}", 0.3, 0.45,
                 "drives two predecoder NAND2")

    # Predecode A_L1:A_L0 into LO and A_L3:A_L2 into HI
    for group, low_bit in (("LO", 0), ("HI", 2)):
        for j in range(4):
            bits = [f"A_L{low_bit + b}" if (j >> b) & 1 else f"A_N{low_bit + b}"
                    for b in (1, 0)]
            nand(block, f"{group}{j}N", bits, f"{group}{j}_N", 0.5, 0.4,
                 "drives one predecode inverter", lp=RESTING_LOW_L)
            inverter(block, f"{group}{j}", f"{group}{j}_N", f"{group}{j}", 0.6, 1.2,
                     "eight NAND3 inputs and 5 fF of wire", lp=RESTING_LOW_L)
            block.wire_cap(f"C_{group}{j}", f"{group}{j}", "VSS", "5f",
                           why="predecode line along 16 rows")

    # Gate each row with its phase and drive the wordline
    lines = (("RWL", "RD_PH", 2.0, 0.18, "16 read ports of 0.5 um and 5 fF in 0.3 ns at ss"),
             ("WWL", "WR_PH", 2.0, 0.3, "32 access gates of 0.3 um and 5 fF"))
    for k in range(ROWS):
        low, high = f"LO{k & 3}", f"HI{k >> 2}"
        for line, phase, wp, lp, load in lines:
            nand(block, f"{line}{k}N", [phase, low, high], f"{line}{k}_N", 1.0, 0.5,
                 "three in series, phase next to the output")
            inverter(block, f"{line}{k}", f"{line}{k}_N", f"{line}{k}", 1.0, wp, load, lp=lp)
    return block
