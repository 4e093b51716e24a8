"""Macro testbench generator: the checker, words, read, write, energy and late-read decks"""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
ROWS = 16
ADDRESS_BITS = 4
CRITICAL_ROW = ROWS - 1
CRITICAL_BIT = BITS - 1
EDGE_NS = 0.1
INPUT_DELAY_NS = 0.5
SAMPLE_BEFORE_NS = 0.05

# Three sigma of the amplifier's measured offset (9.98 mV at ss), rounded
VREF_SHIFT_V = 0.03

# Three times the 15 mV offset sigma that every corner is held to
OFFSET_SHIFT_V = 0.045


@dataclass(frozen=True)
class Cycle:
    select: int = 0
    write: int = 0
    address: int = 0
    data: int = 0


def idle(previous=None):
    """No access; address and data stay where they were"""
    if previous is None:
        return Cycle()
    return Cycle(0, previous.write, previous.address, previous.data)


def checker_word(row, inverse=False):
    """Checkerboard: bit b of row r holds (r + b) mod 2"""
    word = sum(((row + bit) % 2) << bit for bit in range(BITS))
    return word ^ ((1 << BITS) - 1) if inverse else word


def checker_cycles():
    cycles = [idle()]
    for inverse in (False, True):
        for row in range(ROWS):
            cycles.append(Cycle(1, 1, row, checker_word(row, inverse)))
        for row in range(ROWS):
            cycles.append(Cycle(1, 0, row, cycles[-1].data))
    cycles.append(idle(cycles[-1]))
    return cycles


def edge_ns(index, period_ns):
    """Start of the rising CLK ramp of cycle index, at the clock source"""
    return period_ns * (index + 1)


def expected_reads(cycles, period_ns, every_cell=False):
    """(sample time, bit, expected level) for every read of a cell that exists

    A read's Q is sampled just before the next rising edge. The slice holds every
    row of the critical column and the critical row of every column, and
    nerve_store (every_cell) holds them all.
    """
    stored = {}
    samples = []
    for index, cycle in enumerate(cycles):
        if not cycle.select:
            continue
        if cycle.write:
            stored[cycle.address] = cycle.data
            continue
        if cycle.address not in stored:
            raise ValueError(f"cycle {index} reads row {cycle.address} before it is written")
        time_ns = edge_ns(index + 1, period_ns) - SAMPLE_BEFORE_NS
        whole_word = every_cell or cycle.address == CRITICAL_ROW
        bits = range(BITS) if whole_word else [CRITICAL_BIT]
        for bit in bits:
            samples.append((time_ns, bit, (stored[cycle.address] >> bit) & 1))
    return samples


# Mirror-image rows, and words that give each bit its own 4-bit code
WORD_ADDRESSES = [1, 14, 6, 9]
WORD_DATA = [0xFF00, 0xF0F0, 0xCCCC, 0xAAAA]


def word_cycles():
    """Distinct words to mirror-image rows, read back in another order"""
    cycles = [idle()]
    for address, data in zip(WORD_ADDRESSES, WORD_DATA):
        cycles.append(Cycle(1, 1, address, data))
    for address in reversed(WORD_ADDRESSES):
        cycles.append(Cycle(1, 0, address, cycles[-1].data))
    cycles.append(idle(cycles[-1]))
    return cycles


def input_level(cycle, name):
    if name == "CS":
        return cycle.select
    if name == "WE":
        return cycle.write
    if name.startswith("A"):
        return (cycle.address >> int(name[1:])) & 1
    return (cycle.data >> int(name[1:])) & 1


def input_waves(cycles, period_ns):
    """PWL points of every macro input, in volts as a share of VDD"""
    names = (["CS", "WE"] + [f"A{bit}" for bit in range(ADDRESS_BITS)]
             + [f"D{bit}" for bit in range(BITS)])
    waves = {}
    for name in names:
        points = [(0.0, input_level(cycles[0], name))]
        for index in range(1, len(cycles)):
            old, new = input_level(cycles[index - 1], name), input_level(cycles[index], name)
            if old != new:
                start = edge_ns(index - 1, period_ns) + INPUT_DELAY_NS
                points += [(start, old), (start + EDGE_NS, new)]
        waves[name] = points
    return waves


def pwl(points):
    return " ".join(f"{time:.3f}n {{{value}*vdd}}" for time, value in points)


def vref_line(shift):
    """VREF source at VDD - 0.2 V, moved by a number of volts or a parameter"""
    if isinstance(shift, str):
        return f"vref_source vref_source 0 {{vdd-0.2+{shift}}}"
    if shift:
        return f"vref_source vref_source 0 {{vdd-0.2{shift:+.3f}}}"
    return "vref_source vref_source 0 {vdd-0.2}"


def harness(title, cycles, period_ns, saves, top="slice", vref_shift_v=0.0, high=None):
    """Deck text up to the .control block

    vref_shift_v (volts or a parameter name) moves the reference from
    VDD - 0.2 V, and high, a parameter
    name, sets the CLK high time in ns in place of half the period.
    """
    macro_ports = (["clk", "cs", "we"] + [f"a{bit}" for bit in range(ADDRESS_BITS)]
                   + [f"d{bit}" for bit in range(BITS)] + ["vref"]
                   + [f"q{bit}" for bit in range(BITS)] + ["vdd", "0"])
    lines = [title,
             "* Generated by scripts/benchgen.py; edit that file, not this one",
             *([".include $ROOT/build/netlist/column_load.spice"] if top == "slice" else []),
             f".include $ROOT/build/netlist/{top}.spice",
             "",
             "* supplies: the macro alone on vdd, the bench's cells on vbench",
             "vdd vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             "",
             "* reference through 1 kOhm, decoupled by a MIM capacitor",
             vref_line(vref_shift_v),
             "xr_vref vref_source vref 0 rppd w=0.5u l=1.7u",
             "xc_vref vref 0 cap_cmim w=30u l=30u",
             "",
             "* clock through sg13g2_buf_8",
             f"vclk clk_source 0 pulse(0 {{vdd}} {period_ns}n {EDGE_NS}n {EDGE_NS}n "
             + (f"{{{high}*1n-{EDGE_NS}n}}" if high else f"{period_ns / 2 - EDGE_NS:.3f}n")
             + f" {period_ns}n)",
             "xclk_buffer clk clk_source vbench 0 sg13g2_buf_8",
             "",
             "* inputs through sg13g2_buf_2, changing 0.5 ns after each rising edge"]
    for name, points in input_waves(cycles, period_ns).items():
        node = name.lower()
        lines.append(f"v{node} {node}_source 0 pwl({pwl(points)})")
        lines.append(f"x{node}_buffer {node} {node}_source vbench 0 sg13g2_buf_2")
    lines += ["", "xdut " + " ".join(macro_ports) + f" {top}", "",
              "* each Q loaded by a flip-flop input and 10 fF of wire"]
    for bit in range(BITS):
        lines.append(f"xq{bit}_flop q{bit}_flop clk q{bit} vbench vbench 0 sg13g2_dfrbpq_1")
        lines.append(f"xq{bit}_wire q{bit} 0 cparasitic c=10f")
    lines += ["", ".save " + " ".join(saves), ""]
    return lines


def stop_ns(cycles, period_ns):
    return edge_ns(len(cycles), period_ns)


def checker_deck(period_ns, title, cycles=None, top="slice", high=None):
    cycles = cycles or checker_cycles()
    saves = ["v(vdd)"] + [f"v(q{bit})" for bit in range(BITS)]
    lines = harness(title, cycles, period_ns, saves, top, high=high)
    lines += ["* Logic levels are all that this bench judges, so the default relative",
              "* tolerance serves, and it halves the run time of the long transient.",
              ".options reltol=1e-3", "",
              ".control",
              "set num_threads=1",
              f"tran 100p {stop_ns(cycles, period_ns):.3f}n",
              "wrdata checker_q.txt " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


def access_cycles(kind):
    """read: write 1, read, write 0, read, write 1, read; write: 0, 1, 0; late: 0, read, read;
    offset: write 1, read, write 0, read"""
    ones, zeros = (1 << BITS) - 1, 0
    row = CRITICAL_ROW
    if kind == "read":
        sequence = [(1, ones), (0, ones), (1, zeros), (0, zeros), (1, ones), (0, ones)]
    elif kind == "write":
        sequence = [(1, zeros), (1, ones), (1, zeros)]
    elif kind == "late":
        sequence = [(1, zeros), (0, zeros), (0, zeros)]
    elif kind == "offset":
        sequence = [(1, ones), (0, ones), (1, zeros), (0, zeros)]
    else:
        raise ValueError(kind)
    cycles = [idle()] + [Cycle(1, write, row, data) for write, data in sequence]
    cycles.append(idle(cycles[-1]))
    return cycles


# Waves of the read in the datasheet's plot
READ_WAVES = ["v(clk)", f"v(xdut.rwl{CRITICAL_ROW})", f"v(xdut.xcolumn{CRITICAL_BIT}.rbl)",
              "v(vref)", "v(xdut.sa_en)", f"v(xdut.sa_out{CRITICAL_BIT})", "v(xdut.q_en)",
              f"v(q{CRITICAL_BIT})"]


def read_deck(period_ns=5.0, high=None, vref_shift=0.0, waves=False):
    cycles = access_cycles("read")
    cell = f"xdut.xcolumn{CRITICAL_BIT}"
    q_waves = ["v(vdd)"] + [f"v(q{bit})" for bit in range(BITS)]
    saves = q_waves + ["v(clk)", "v(vref)", "v(xdut.sa_en)", "v(xdut.q_en)", f"v({cell}.rbl)"]
    if waves:
        saves += [wave for wave in READ_WAVES if wave not in saves]
    if high:
        title = "read of the critical cell with a set CLK high time"
    elif waves:
        title = "read of the critical cell with its inner waves written"
    elif vref_shift:
        title = "read of the critical cell with VREF moved"
    else:
        title = "read access of the critical cell"
    lines = harness(title, cycles, period_ns, saves, vref_shift_v=vref_shift, high=high)
    fall, rise = 4, 6
    q = f"v(q{CRITICAL_BIT})"
    read_zero = f"from={edge_ns(fall, period_ns)}n to={edge_ns(fall + 1, period_ns)}n"
    lines += [".control",
              "set num_threads=1",
              f"tran 100p {stop_ns(cycles, period_ns):.3f}n",
              "wrdata read_q.txt " + " ".join(q_waves),
              *(["wrdata read_waves.txt " + " ".join(READ_WAVES)] if waves else []),
              "meas tran supply find v(vdd) at=1n",
              "* clock at the macro's pin, then Q at 90% of its swing",
              "let q_fall = 0",
              "let q_rise = 0",
              "let rbl_down = 0",
              "let sa_en_rise = 0",
              "let rbl_at_sa_en = -1",
              "let vref_at_sa_en = -1",
              "let clk_low = 0",
              "let q_en_low = 0",
              f"meas tran clk_fall when v(clk)=0.5*supply rise=1 from={edge_ns(fall, period_ns)}n",
              f"meas tran q_fall when {q}=0.1*supply fall=1 {read_zero}",
              f"meas tran clk_rise when v(clk)=0.5*supply rise=1 from={edge_ns(rise, period_ns)}n",
              f"meas tran q_rise when {q}=0.9*supply rise=1 from={edge_ns(rise, period_ns)}n "
              f"to={edge_ns(rise + 1, period_ns)}n",
              "* sense enable against the bitline in the read of 0",
              f"meas tran rbl_down when v({cell}.rbl)=supply-0.3 fall=1 {read_zero}",
              f"meas tran sa_en_rise when v(xdut.sa_en)=0.5*supply rise=1 {read_zero}",
              "if sa_en_rise > 0",
              f"  meas tran rbl_at_sa_en find v({cell}.rbl) at=$&sa_en_rise",
              "  meas tran vref_at_sa_en find v(vref) at=$&sa_en_rise",
              "end",
              "if rbl_down > 0 & sa_en_rise > 0",
              "  let margin = (sa_en_rise - rbl_down) * 1e9",
              '  echo "sa_en_margin_ns = $&margin"',
              "end",
              "if rbl_at_sa_en > -0.5 & vref_at_sa_en > -0.5",
              "  let sa_margin = (vref_at_sa_en - rbl_at_sa_en) * 1e3",
              '  echo "sa_margin_mv = $&sa_margin"',
              "else",
              '  echo "SA_EN did not rise in the read of 0: no margin figure"',
              "end",
              "* latch pulse end against the falling clock in the read of 0",
              f"meas tran clk_low when v(clk)=0.5*supply fall=1 {read_zero}",
              f"meas tran q_en_low when v(xdut.q_en)=0.5*supply fall=1 {read_zero}",
              "if clk_low > 0 & q_en_low > 0",
              "  let pulse_end = (clk_low - q_en_low) * 1e9",
              '  echo "q_en_end_before_clk_fall_ns = $&pulse_end"',
              "else",
              '  echo "CLK or Q_EN did not fall in the read of 0: no pulse end figure"',
              "end",
              "* a Q edge missing from its read cycle leaves no access figure",
              "if q_fall > 0 & q_rise > 0",
              "  let access_fall = (q_fall - clk_fall) * 1e9",
              "  let access_rise = (q_rise - clk_rise) * 1e9",
              "  let access = max(access_fall, access_rise)",
              '  echo "access_fall_ns = $&access_fall"',
              '  echo "access_rise_ns = $&access_rise"',
              '  echo "access_ns = $&access"',
              "else",
              '  echo "a Q edge is missing from its read cycle: no access figure"',
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_late_deck(period_ns=5.0):
    cycles = access_cycles("late")
    q_waves = [f"v(q{bit})" for bit in range(BITS)]
    saves = (["v(vdd)", "v(xdut.sa_en)", "v(xdut.q_en)", f"v(xdut.sa_out{CRITICAL_BIT})"]
             + q_waves)
    lines = harness("read of 0 after 0 with the reference against the decision", cycles,
                    period_ns, saves, vref_shift_v=-VREF_SHIFT_V)
    second_read = 3
    window = (f"from={edge_ns(second_read, period_ns)}n "
              f"to={edge_ns(second_read + 1, period_ns)}n")
    lines += [".control",
              "set num_threads=1",
              f"tran 100p {stop_ns(cycles, period_ns):.3f}n",
              "meas tran supply find v(vdd) at=1n",
              "* output latch pulse and the decision of the critical column",
              "let sa_en_rise = 0",
              "let q_en_rise = 0",
              "let q_en_fall = 0",
              "let decision = 0",
              f"meas tran sa_en_rise when v(xdut.sa_en)=0.5*supply rise=1 {window}",
              f"meas tran q_en_rise when v(xdut.q_en)=0.5*supply rise=1 {window}",
              f"meas tran q_en_fall when v(xdut.q_en)=0.5*supply fall=1 {window}",
              f"meas tran decision when v(xdut.sa_out{CRITICAL_BIT})=0.5*supply fall=1 "
              f"{window}",
              "* highest Q of the sixteen bits through the second read",
              "let q_peak = -1e30"]
    for bit in range(BITS):
        lines += [f"meas tran peak{bit} max v(q{bit}) {window}",
                  f"let q_peak = max(q_peak, peak{bit})"]
    lines += ["if q_en_rise > 0 & q_en_fall > q_en_rise",
              "  let q_peak_pct = 100 * q_peak / supply",
              '  echo "q_peak_pct = $&q_peak_pct"',
              "else",
              '  echo "no Q_EN pulse in the second read: no peak figure"',
              "end",
              "if decision > 0 & sa_en_rise > 0 & q_en_rise > 0",
              "  let decision_time = (decision - sa_en_rise) * 1e9",
              "  let open_after = (q_en_rise - decision) * 1e9",
              "  let close_after = (q_en_fall - decision) * 1e9",
              '  echo "decision_ns = $&decision_time"',
              '  echo "q_en_open_after_decision_ns = $&open_after"',
              '  echo "q_en_close_after_decision_ns = $&close_after"',
              "else",
              '  echo "SA_OUT did not fall in the second read: no decision figures"',
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_offset_deck(period_ns=5.0, shift_v=OFFSET_SHIFT_V):
    """Read of 1 with VREF raised, then read of 0 with VREF lowered, by shift_v (volts or a
    parameter name)"""
    cycles = access_cycles("offset")
    rbl = f"v(xdut.xcolumn{CRITICAL_BIT}.rbl)"
    q_waves = [f"v(q{bit})" for bit in range(BITS)]
    saves = ["v(vdd)", "v(vref)", "v(xdut.sa_en)", "v(xdut.q_en)", rbl] + q_waves
    title = ("reads of 1 and 0 with VREF moved against each by a set shift" if isinstance(shift_v, str)
             else "reads of 1 and 0 with VREF moved against each")
    lines = harness(title, cycles, period_ns, saves)

    # VREF steps down once the read of 1 has closed its latches, which leaves
    # the 1 kOhm and MIM about six time constants before the read of 0
    read_one, read_zero = 2, 4
    step_ns = edge_ns(read_one, period_ns) + period_ns / 2
    source = vref_line(0.0)
    lines[lines.index(source)] = (
        f"vref_source vref_source 0 pwl(0 {{vdd-0.2+{shift_v}}} {step_ns:.3f}n {{vdd-0.2+{shift_v}}} "
        f"{step_ns + EDGE_NS:.3f}n {{vdd-0.2-{shift_v}}})")

    lines += [".control",
              "set num_threads=1",
              f"tran 100p {stop_ns(cycles, period_ns):.3f}n",
              "meas tran supply find v(vdd) at=1n"]
    for name, index, level in (("one", read_one, 1), ("zero", read_zero, 0)):
        window = f"from={edge_ns(index, period_ns)}n to={edge_ns(index + 1, period_ns)}n"
        at = edge_ns(index + 1, period_ns) - SAMPLE_BEFORE_NS
        lines += [f"* read of {level}: the sixteen bits just before the next edge",
                  f"let {name}_errors = 0"]
        for bit in range(BITS):
            lines += [f"meas tran {name}_q{bit} find v(q{bit}) at={at:.3f}n",
                      f"if ({name}_q{bit} > 0.5*supply) ne {level}",
                      f"  let {name}_errors = {name}_errors + 1",
                      "end"]
        lines += [f'echo "{name}_errors = $&{name}_errors"',
                  f"* bitline against VREF from SA_EN to the end of the latch pulse",
                  f"let {name}_en = 0",
                  f"let {name}_close = 0",
                  f"meas tran {name}_en when v(xdut.sa_en)=0.5*supply rise=1 {window}",
                  f"meas tran {name}_close when v(xdut.q_en)=0.5*supply fall=1 {window}",
                  f"if {name}_en > 0 & {name}_close > {name}_en"]
        if level:
            lines += [f"  meas tran one_low min {rbl} from=$&one_en to=$&one_close",
                      "  meas tran one_vref max v(vref) from=$&one_en to=$&one_close",
                      "  let one_margin = (one_low - one_vref) * 1e3",
                      "  let one_dip = (supply - one_low) * 1e3",
                      '  echo "one_margin_mv = $&one_margin"',
                      '  echo "one_dip_mv = $&one_dip"']
        else:
            lines += [f"  meas tran zero_rbl find {rbl} at=$&zero_en",
                      "  meas tran zero_vref find v(vref) at=$&zero_en",
                      "  let zero_margin = (zero_vref - zero_rbl) * 1e3",
                      '  echo "zero_margin_mv = $&zero_margin"']
        lines += ["else",
                  f'  echo "no SA_EN or Q_EN edge in the read of {level}: no margin figure"',
                  "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(period_ns=5.0):
    cycles = access_cycles("write")
    # The column is simulated as its flat extraction, so the cell's nodes
    # are xcell15_q and xcell15_qb inside it.
    cell = f"xdut.xcolumn{CRITICAL_BIT}.xcell{CRITICAL_ROW}"
    saves = ["v(vdd)", f"v(xdut.wwl{CRITICAL_ROW})", f"v({cell}_q)", f"v({cell}_qb)"]
    lines = harness("write time of the critical cell", cycles, period_ns, saves)
    one, zero = 2, 3
    lines += [".control",
              "set num_threads=1",
              f"tran 100p {stop_ns(cycles, period_ns):.3f}n",
              "meas tran supply find v(vdd) at=1n",
              "* wordline at 50% to the crossing of Q and QB",
              f"meas tran wwl_one when v(xdut.wwl{CRITICAL_ROW})=0.5*supply rise=1 "
              f"from={edge_ns(one, period_ns)}n",
              f"meas tran flip_one when v({cell}_q)=v({cell}_qb) rise=1 "
              f"from={edge_ns(one, period_ns)}n to={edge_ns(one + 1, period_ns)}n",
              f"meas tran wwl_zero when v(xdut.wwl{CRITICAL_ROW})=0.5*supply rise=1 "
              f"from={edge_ns(zero, period_ns)}n",
              f"meas tran flip_zero when v({cell}_q)=v({cell}_qb) fall=1 "
              f"from={edge_ns(zero, period_ns)}n to={edge_ns(zero + 1, period_ns)}n",
              "let write_one = (flip_one - wwl_one) * 1e9",
              "let write_zero = (flip_zero - wwl_zero) * 1e9",
              "let write = max(write_one, write_zero)",
              'echo "write_one_ns = $&write_one"',
              'echo "write_zero_ns = $&write_zero"',
              'echo "write_ns = $&write"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def energy_cycles():
    """Write 0 to the critical row and 1 to row 0, then read so that every Q moves both ways

    In the slice only the critical column has a cell on row 0, so the other
    fifteen bitlines stay high and read 1 there, as a stored 1 would. The last
    two reads change row as well as every Q, and the address moves again
    inside each of them, as it does when the next access is to another row.
    """
    ones, zeros = (1 << BITS) - 1, 0
    cycles = [idle(), Cycle(1, 1, CRITICAL_ROW, zeros), Cycle(1, 1, 0, ones)]
    for address in (0, CRITICAL_ROW, CRITICAL_ROW, 0, 0, CRITICAL_ROW, 0):
        cycles.append(Cycle(1, 0, address, cycles[-1].data))
    cycles.append(Cycle(0, 0, CRITICAL_ROW, cycles[-1].data))
    return cycles


# Reads whose energy is printed, by cycle of energy_cycles()
ENERGY_READS = {"fall": 4, "zero": 5, "rise": 6, "one": 7, "fall_row": 8, "rise_row": 9}


def energy_deck(period_ns=5.0):
    cycles = energy_cycles()
    saves = ["v(vdd)", "i(vdd)"]
    lines = harness("energy of 16-bit reads that move every Q", cycles, period_ns, saves)
    cycles_measured = {**ENERGY_READS, "idle": len(cycles) - 1}
    lines += [".control",
              "set num_threads=1",
              f"tran 100p {stop_ns(cycles, period_ns):.3f}n",
              "meas tran supply find v(vdd) at=1n",
              "* charge from the macro's supply over each whole cycle",
              "let missing = 0"]
    for name, index in cycles_measured.items():
        lines += [f"let charge_{name} = 1",
                  f"meas tran charge_{name} integ i(vdd) from={edge_ns(index, period_ns)}n "
                  f"to={edge_ns(index + 1, period_ns)}n",
                  f"if charge_{name} > 0",
                  "  let missing = missing + 1",
                  "end"]
    lines += ["if missing > 0",
              '  echo "$&missing energy measures found no window"',
              "else"]
    for name in cycles_measured:
        lines += [f"  let energy_{name} = -charge_{name} * supply * 1e12",
                  f'  echo "{name}_energy_pj = $&energy_{name}"']
    worst = "energy_fall"
    for name in list(ENERGY_READS)[1:]:
        worst = f"max({worst}, energy_{name})"
    lines += [f"  let energy = {worst}",
              '  echo "read_energy_pj = $&energy"',
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


# Setup and hold: each test moves one input group at SKEW_PARAMETER from the
# rising edge, the rest at the usual 0.5 ns after the edge. Rows 15 and 14
# differ in A0 only.
SKEW_PARAMETER = "skew_ns"
AWAY_ROW = CRITICAL_ROW - 1
GROUP_PINS = {"A": "a0", "D": f"d{CRITICAL_BIT}", "WE": "we", "CS": "cs"}


def group_of(name):
    return "A" if name.startswith("A") else "D" if name.startswith("D") else name


def setup_hold_cycles(kind):
    """Cycles, the input moves to be timed by the skew, and the checks

    A move (index, group) is the change of that group into cycle index. A check
    (index, node, level) is judged just before the edge after cycle index.
    """
    ones, zeros = (1 << BITS) - 1, 0
    row, away = CRITICAL_ROW, AWAY_ROW
    cell = f"xdut.xcolumn{CRITICAL_BIT}.xcell"
    q = f"q{CRITICAL_BIT}"
    if kind == "setup":
        sequence = [(1, 1, row, zeros), (1, 1, away, zeros),
                    (1, 1, row, ones), (1, 0, away, ones), (1, 0, row, ones),
                    (1, 1, row, zeros), (1, 0, row, zeros), (1, 1, row, ones),
                    (0, 0, row, ones), (1, 1, row, zeros)]
        # the change into each tested cycle lands skew_ns before its edge
        moves = {(3, "A"): "setup", (5, "A"): "setup", (6, "D"): "setup",
                 (8, "WE"): "setup", (10, "CS"): "setup"}
        checks = {"A": [(3, f"{cell}{row}_q", 1), (3, f"{cell}{away}_q", 0), (5, q, 1)],
                  "D": [(6, f"{cell}{row}_q", 0)],
                  "WE": [(8, f"{cell}{row}_q", 1)],
                  "CS": [(10, f"{cell}{row}_q", 0)]}
    elif kind == "hold":
        # A plain write sets the cell before each of the D, WE and CS tests,
        # so that a test that fails cannot leave the level that the next
        # test looks for
        sequence = [(1, 1, row, zeros), (1, 1, away, zeros),
                    (1, 1, row, ones), (1, 0, away, ones), (1, 0, row, ones),
                    (1, 0, away, ones), (1, 1, row, ones), (1, 1, row, zeros),
                    (1, 0, row, ones), (1, 1, row, zeros), (1, 1, row, ones),
                    (1, 0, row, ones), (1, 1, row, ones), (1, 1, row, zeros)]
        # the change out of each tested cycle lands skew_ns after its edge
        moves = {(4, "A"): "hold", (6, "A"): "hold", (9, "D"): "hold",
                 (12, "WE"): "hold", (15, "CS"): "hold"}
        checks = {"A": [(3, f"{cell}{row}_q", 1), (3, f"{cell}{away}_q", 0), (5, q, 1)],
                  "D": [(8, f"{cell}{row}_q", 0)],
                  "WE": [(11, f"{cell}{row}_q", 1)],
                  "CS": [(14, f"{cell}{row}_q", 0)]}
    else:
        raise ValueError(kind)
    cycles = [idle()] + [Cycle(*step) for step in sequence]
    cycles.append(idle(cycles[-1]))
    return cycles, moves, checks


def move_time(index, group, moves, period_ns):
    """Time of the change into cycle index, as a PWL time"""
    kind = moves.get((index, group))
    if kind == "setup":
        return f"{{({edge_ns(index, period_ns):.3f}-{SKEW_PARAMETER})*1n}}", \
               f"{{({edge_ns(index, period_ns) + EDGE_NS:.3f}-{SKEW_PARAMETER})*1n}}"
    if kind == "hold":
        return f"{{({edge_ns(index - 1, period_ns):.3f}+{SKEW_PARAMETER})*1n}}", \
               f"{{({edge_ns(index - 1, period_ns) + EDGE_NS:.3f}+{SKEW_PARAMETER})*1n}}"
    start = edge_ns(index - 1, period_ns) + INPUT_DELAY_NS
    return f"{start:.3f}n", f"{start + EDGE_NS:.3f}n"


def setup_hold_deck(kind, period_ns=5.0):
    cycles, moves, checks = setup_hold_cycles(kind)
    nodes = sorted({node for group_checks in checks.values() for _, node, _ in group_checks})
    saves = (["v(vdd)", "v(clk)"] + [f"v({pin})" for pin in GROUP_PINS.values()]
             + [f"v({node})" for node in nodes])
    lines = harness(f"{kind} of A, D, WE and CS to the rising edge", cycles, period_ns, saves)

    # retime the tested moves
    waves = input_waves(cycles, period_ns)
    for name in waves:
        points = [f"0.000n {{{input_level(cycles[0], name)}*vdd}}"]
        for index in range(1, len(cycles)):
            old, new = input_level(cycles[index - 1], name), input_level(cycles[index], name)
            if old != new:
                start, end = move_time(index, group_of(name), moves, period_ns)
                points += [f"{start} {{{old}*vdd}}", f"{end} {{{new}*vdd}}"]
        node = name.lower()
        source = f"v{node} {node}_source 0 pwl("
        lines = [f"{source}{' '.join(points)})" if line.startswith(source) else line
                 for line in lines]

    lines += [".control",
              "set num_threads=1",
              f"tran 100p {stop_ns(cycles, period_ns):.3f}n",
              "meas tran supply find v(vdd) at=1n"]

    # skew of each tested move at the macro's pins
    lines.append("* input at half supply against CLK at half supply, at the pins")
    for (index, group), move in sorted(moves.items()):
        pin = GROUP_PINS[group]
        edge = edge_ns(index if move == "setup" else index - 1, period_ns)
        tag = f"{pin}_{index}"
        lines += [f"meas tran clk_{tag} when v(clk)=0.5*supply rise=1 from={edge - 0.2:.3f}n",
                  f"meas tran in_{tag} when v({pin})=0.5*supply cross=1 "
                  f"from={edge - 2.4:.3f}n to={edge + 2.4:.3f}n"]
        sign = "clk_{0} - in_{0}" if move == "setup" else "in_{0} - clk_{0}"
        lines += [f"let skew_{tag} = ({sign.format(tag)}) * 1e9",
                  f'echo "{group.lower()}_{kind}_{index}_ns = $&skew_{tag}"']

    # stored and read levels just before the next edge
    lines.append("* levels just before the next rising edge, each against its expected value")
    for group, group_checks in checks.items():
        errors = f"errors_{group.lower()}"
        lines.append(f"let {errors} = 0")
        for number, (index, node, level) in enumerate(group_checks):
            at = edge_ns(index + 1, period_ns) - SAMPLE_BEFORE_NS
            name = f"level_{group.lower()}{number}"
            lines += [f"meas tran {name} find v({node}) at={at:.3f}n",
                      f"if ({name} > 0.5*supply) ne {level}",
                      f"  let {errors} = {errors} + 1",
                      "end"]
        lines.append(f'echo "{group.lower()}_errors = $&{errors}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {
    "checker.sp": lambda: checker_deck(5.0, "checkerboard and inverse at 200 MHz"),
    "checker_250.sp": lambda: checker_deck(4.0, "checkerboard and inverse at 250 MHz"),
    "words.sp": lambda: checker_deck(5.0, "distinct words on nerve_store at 200 MHz",
                                     word_cycles(), "nerve_store"),
    "read.sp": read_deck,
    "write.sp": write_deck,
    "energy.sp": energy_deck,
    "read_late.sp": read_late_deck,
    "read_offset.sp": read_offset_deck,
    "read_offset_vref.sp": lambda: read_offset_deck(shift_v="vref_tolerance_v"),
    "read_duty.sp": lambda: read_deck(high="clk_high_ns"),
    "checker_duty.sp": lambda: checker_deck(5.0, "checkerboard and inverse at 200 MHz, set CLK high time",
                                            high="clk_high_ns"),
    "read_waves.sp": lambda: read_deck(waves=True),
    "read_vref.sp": lambda: read_deck(vref_shift="vref_shift_v"),
    "setup.sp": lambda: setup_hold_deck("setup"),
    "hold.sp": lambda: setup_hold_deck("hold"),
}


def main(folder):
    for name, make in DECKS.items():
        (Path(folder) / name).write_text(make())
        print(f"wrote bench/{name}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "bench")
