"""control"""

from xsch import Schematic
from row_decoder import RESTING_LOW_L, inverter, nand, nmos, nor, oai21, pmos

# Leading-edge chain from RD_PH, in stages counted from its complement RD_C.
# RD_D and QS end on even (NOR) stages, QE_N and QE_LATE_N on odd (inverter)
# stages, so that the last two are already the complements that the gates use.
# The decide and pulse counts are set at ff, where the chain gains most on the
# amplifier's decision and the latch pulse is shortest. The decide count is
# taken on the extracted column, whose decision is about 1.7 times the
# schematic's, and opens Q_EN 55 ps after the latest decision at ff.
# The sense count is set at sf and ss, where the bitline develops slowest: four
# stages leave 187 mV of SA_EN margin at sf (extracted column) and bring the
# read at ss inside the 2.0 ns high phase of 250 MHz.
SENSE_STAGES = 4
DECIDE_STAGES = 14
PULSE_STAGES = 5
LATE_STAGES = 2

# Inverters from a phase falling to precharge on and the latches open, with
# the widths of each; an odd count, the last stage driving PRE_N and CLKB gates
READ_TRAIL = [(0.5, 1.0), (0.4, 0.8), (1.0, 2.0)]
WRITE_TRAIL = [(0.3, 0.6), (0.4, 0.8), (0.6, 1.2)]


def latch(block, name, d, q_n, q=None):
    """Transparent while CLKB is high"""
    x = f"{name}_X"
    nmos(block, f"MN_{name}_pass", x, "CLKB", d, 0.3, "input pass gate")
    pmos(block, f"MP_{name}_pass", x, "CLKB_N", d, 0.3, "input pass gate")
    inverter(block, f"{name}_out", x, q_n, 0.3, 0.45, "select logic or one inverter",
             lp=RESTING_LOW_L)
    pmos(block, f"MP_{name}_keep", f"{name}_kp", q_n, "VDD", 0.15, "weak keeper")
    pmos(block, f"MP_{name}_hold", x, "CLKB", f"{name}_kp", 0.15, "weak keeper")
    nmos(block, f"MN_{name}_hold", x, "CLKB_N", f"{name}_kn", 0.15, "weak keeper")
    nmos(block, f"MN_{name}_keep", f"{name}_kn", q_n, "VSS", 0.15, "weak keeper")
    if q:
        inverter(block, f"{name}_q", q_n, q, 0.5, 0.8, "one inverter and four NAND2 inputs",
                 lp=RESTING_LOW_L)


def leading_delay(block, name, complement, taps):
    """Delay the rising edge of a signal, given its complement

    taps maps a stage number to the node that it drives out of the chain. Every
    even stage is a NOR with the complement, so the whole chain clears within
    two gate delays of the signal falling.
    """
    previous = complement
    for k in range(2, max(taps) + 1):
        node = taps.get(k, f"{name}{k}")
        if k in taps:
            wn, why = 0.6, "drives a large gate"
        elif k + 1 in taps:
            wn, why = 0.3, "drives a tap"
        else:
            wn, why = 0.15, "delay stage"
        if k % 2 or previous == complement:
            inverter(block, f"{name}{k}", previous, node, wn, 2 * wn, why)
        else:
            nor(block, f"{name}{k}", [previous, complement], node, wn, 2 * wn, why)
        previous = node


def oai211(block, name, a, b, c, d, y, wn, wp, why):
    """y = not((a or b) and c and d); c sits next to the output"""
    nmos(block, f"MN_{name}_c", y, c, f"{name}_n1", wn, why)
    nmos(block, f"MN_{name}_a", f"{name}_n1", a, f"{name}_n2", wn, why)
    nmos(block, f"MN_{name}_b", f"{name}_n1", b, f"{name}_n2", wn, why)
    nmos(block, f"MN_{name}_d", f"{name}_n2", d, "VSS", wn, why)
    pmos(block, f"MP_{name}_a", y, a, f"{name}_p", wp, why)
    pmos(block, f"MP_{name}_b", f"{name}_p", b, "VDD", wp, why)
    pmos(block, f"MP_{name}_c", y, c, "VDD", wp, why)
    pmos(block, f"MP_{name}_d", y, d, "VDD", wp, why)


def trailing_copy(block, name, signal, sizes, output):
    """Inverter chain, one stage for each (NMOS width, PMOS width)"""
    previous = signal
    for k, (wn, wp) in enumerate(sizes, start=1):
        node = output if k == len(sizes) else f"{name}{k}"
        inverter(block, f"{name}{k}", previous, node, wn, wp, "short trailing delay",
                 lp=RESTING_LOW_L)
        previous = node


def build(blocks):
    ports = ([("CLK", "in"), ("CS", "in"), ("WE", "in")]
             + [(f"A{i}", "in") for i in range(4)]
             + [(f"A_L{i}", "out") for i in range(4)]
             + [("CLKB", "out"), ("RD_PH", "out"), ("WR_PH", "out"), ("PRE_N", "out"),
                ("SA_EN", "out"), ("Q_EN", "out"), ("VDD", "inout"), ("VSS", "inout")])
    block = Schematic("control", ports)

    # Close the latches on CLK
    nmos(block, "MN_CLKB_clk", "CLKB", "CLK", "VSS", 2.5, "closes the latches fast for hold")
    nmos(block, "MN_CLKB_late", "CLKB", "LATE", "VSS", 0.5, "holds CLKB low only")
    pmos(block, "MP_CLKB_late", "CLKB", "LATE", "CLKB_p", 6.0, "sixteen data latches and 20 fF")
    pmos(block, "MP_CLKB_clk", "CLKB_p", "CLK", "VDD", 6.0, "sixteen data latches and 20 fF")
    inverter(block, "CLKB_N", "CLKB", "CLKB_N", 0.6, 1.2, "six pass gates and keepers")

    # Latch the inputs
    latch(block, "CS", "CS", "CS_LN")
    latch(block, "WE", "WE", "WE_LN", "WE_L")
    for i in range(4):
        latch(block, f"A{i}", f"A{i}", f"A_LN{i}", f"A_L{i}")

    # Decode the access type
    nor(block, "RDSEL", ["CS_LN", "WE_L"], "RDSEL", 0.3, 0.6, "static during the low phase",
        lp=RESTING_LOW_L)
    nor(block, "WRSEL", ["CS_LN", "WE_LN"], "WRSEL", 0.3, 0.6, "static during the low phase",
        lp=RESTING_LOW_L)

    # Open the read phase
    # SA_EN holds RD_PH past the falling edge of CLK, so the wordline falls
    # only after the amplifiers are off.
    oai21(block, "RD_PH_N", "SA_EN", "CLK", "RDSEL", "RD_PH_N", 4.0, 2.0,
          "drives the RD_PH driver")
    inverter(block, "RD_PH", "RD_PH_N", "RD_PH", 2.5, 10.5,
             "sixteen NAND3 inputs and 10 fF, 0.15 ns from CLK at ss", lp=RESTING_LOW_L)

    # Open the write phase
    nand(block, "WR_PH_N", ["CLK", "WRSEL"], "WR_PH_N", 1.5, 1.0, "drives the WR_PH driver")
    inverter(block, "WR_PH", "WR_PH_N", "WR_PH", 2.0, 5.0,
             "sixteen NAND3, sixteen write drivers, 10 fF", lp=RESTING_LOW_L)

    # Delay the phase ends
    # PRE_N and CLKB wait for these copies, so the wordlines are down before
    # precharge starts and the latches open.
    trailing_copy(block, "RDT", "RD_PH", READ_TRAIL, "RDL_N")
    trailing_copy(block, "WRT", "WR_PH", WRITE_TRAIL, "WRL_N")
    nand(block, "LATE", ["RDL_N", "WRL_N"], "LATE", 1.5, 1.0, "drives the CLKB gate",
         lp=RESTING_LOW_L)

    # Release and restore precharge
    oai21(block, "RDP_N", "SA_EN", "CLK", "RDSEL", "RDP_N", 1.5, 1.0, "drives the PRE_N gate")
    nand(block, "PRE_N", ["RDL_N", "RDP_N"], "PRE_N", 2.0, 3.5,
         "sixteen precharge gates of 1 um and 20 fF", lp=RESTING_LOW_L)

    # Time the amplifier and output latch enables
    decide = SENSE_STAGES + DECIDE_STAGES
    pulse_end = decide + PULSE_STAGES
    inverter(block, "RD_C", "RD_PH", "RD_C", 0.6, 1.2, "nine NOR inputs, clears the chain")
    leading_delay(block, "SD", "RD_C", {SENSE_STAGES: "RD_D", decide: "QS",
                                        pulse_end: "QE_N", pulse_end + LATE_STAGES: "QE_LATE_N"})

    # Enable the amplifiers
    # SA_EN falls two stages after the latch pulse ends, so the tails conduct
    # only until Q is held. Q_EN in the OR keeps it up past a falling CLK until
    # the latches have closed.
    oai211(block, "SA_EN_N", "Q_EN", "CLK", "RD_D", "QE_LATE_N", "SA_EN_N", 3.0, 4.0,
           "drives the SA_EN driver")
    inverter(block, "SA_EN", "SA_EN_N", "SA_EN", 4.0, 9.0,
             "sixteen amplifiers of 3 fF and 20 fF", lp=RESTING_LOW_L)

    # Pulse the output latches
    nand(block, "Q_EN_N", ["QS", "QE_N", "CLK"], "Q_EN_N", 3.0, 3.0, "drives the Q_EN driver")
    inverter(block, "Q_EN", "Q_EN_N", "Q_EN", 4.0, 9.0,
             "sixteen output latches of 3 fF and 20 fF", lp=RESTING_LOW_L)
    return block
