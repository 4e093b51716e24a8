nerve-store datasheet
=====================

nerve-store is a 256-bit synchronous SRAM macro, 16 words by 16 bits, on
IHP SG13G2 with sg13_lv MOS devices only. It serves as the scratchpad of a
wearable biosignal DSP and runs from a 200 MHz clock over 1.08 to 1.32 V
and -20 to 85 C. Each bit is an 8T cell with a separate read port that
discharges a single-ended read bitline (RBL). A positive-feedback op-amp
sense amplifier (PFOS) in each column compares RBL with the reference VREF,
and its decision drives a weak PMOS restore that holds an undischarged
bitline at full swing, so every read returns a full-swing Q.

Every figure below names its source: *extracted* where the drawn column is
simulated from its Magic extraction (capacitance only) with the other blocks
from their schematics, *schematic* where every block is a schematic, and
*model* where it comes from the real-number model.

Block diagram
-------------

::

   A0..A3 CS WE CLK                                     D0..D15
          |                                                 |
    +-----------+  RD_PH WR_PH CLKB                 +------------------+
    |  control  |---------------------------------->| write_driver x16 |
    +-----------+                                   +------------------+
      | A_L   | PRE_N SA_EN Q_EN                         | WBL WBLB
      v       |                                          v
    +-------------+  RWL0..15   +-------------------------------------+
    | row_decoder |------------>| 16 columns: 16 bitcells, precharge, |
    |             |  WWL0..15   | pfos_sense_amp                      |<-- VREF
    +-------------+------------>+-------------------------------------+
                                       | SA_OUT x16
                                +------------------+
                                | dout_latch x16   |---> Q0..Q15
                                +------------------+

A word is one row, so there is no column multiplexer and every access reads
or writes all sixteen bits.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Clock. The rising edge samples A, D, WE and CS and starts the access.
   * - CS
     - input
     - Chip select, active high. With CS low the cycle is idle.
   * - WE
     - input
     - Write enable, active high. With CS high, WE high writes and WE low reads.
   * - A0..A3
     - input
     - Word address, A3 the most significant bit.
   * - D0..D15
     - input
     - Write data.
   * - Q0..Q15
     - output
     - Read data. Q changes only in a read and holds its value until the next read.
   * - VREF
     - analog input
     - Sense reference, VDD - 0.20 V nominal, held within 45 mV. Feed it
       through about 1 kOhm and decouple it with about 1 pF to VSS, as the
       benches do.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

Operation
---------

While CLK is low the input latches are transparent, the address is decoded
and every read bitline is precharged to VDD. The rising edge of CLK closes
the latches and starts the access that CS and WE select.

In a read, the read wordline of the addressed row rises and each cell that
holds 0 discharges its RBL. A fixed delay chain in the control block then
raises SA_EN, and the sixteen amplifiers decide. A second chain opens the
output latches with a short Q_EN pulse after the latest decision, and SA_EN
falls two stages after the pulse has closed, so the amplifiers draw current
only until Q is held. Q therefore changes once in a read, from the value of
the previous read to the new one, and then holds.

In a write, the write wordline of the addressed row rises with the write
phase and the write drivers force WBL and WBLB. The cell flips within the
write time, well inside the high phase.

When CLK falls, whatever is still on ends in a fixed order: Q_EN, then
SA_EN, then the wordlines, and only then does precharge start and do the
latches open. Nothing of one access reaches the next. With CS low, no
wordline rises and Q holds.

Requirements and results
------------------------

Each requirement of the specification is judged by one testbench at the
corners given, and the result is the worst over those corners. Corners are
named as in the specification: tt (1.2 V, 27 C), ss (1.08 V, 85 C), ff
(1.32 V, 85 C), sf and fs (1.08 V, -20 C). Targets are the specification's
stretch goals, and the project's own requirements are marked as such.

.. list-table::
   :header-rows: 1
   :widths: 24 11 19 14 17 15

   * - Requirement
     - Limit
     - Conditions
     - Testbench
     - Result
     - Source
   * - Checkerboard and inverse, 200 MHz
     - 0 bit errors
     - every corner
     - checker
     - 0
     - extracted
   * - Checkerboard and inverse, 250 MHz (target)
     - 0 bit errors
     - every corner
     - checker_250
     - 0
     - extracted
   * - Read access, CLK to Q at 90% of swing
     - 3.5 ns
     - every corner
     - read
     - 2.24 ns (ss)
     - extracted
   * - Read access at tt (target)
     - 2.0 ns
     - tt
     - read
     - 1.37 ns
     - extracted
   * - Write time, WWL rising to the cell flipping
     - 2.0 ns
     - every corner
     - write
     - 0.32 ns (ss)
     - extracted
   * - Hold SNM, mean minus 3 sigma
     - 100 mV or more
     - 1.08 V, every corner, 30 mismatch samples
     - snm
     - 371 mV (ff)
     - schematic
   * - Amplifier input offset sigma
     - 15 mV
     - ss, 1.08 V, 30 mismatch samples
     - offset
     - 11.9 mV
     - schematic
   * - Standby leakage per bit
     - 12 nA
     - ff, 1.32 V, 85 C, worst of all 0, all 1 and checkerboard
     - leakage
     - 5.09 nA
     - extracted
   * - Energy per 16-bit read
     - 5 pJ
     - tt, worst of six data and row cases
     - energy
     - 3.90 pJ
     - extracted
   * - Energy per 16-bit read (target)
     - 3.5 pJ
     - tt
     - energy
     - 3.90 pJ, missed
     - extracted
   * - Model read access against the circuit
     - 15%
     - every corner, read of 0 and read of 1 each
     - model
     - 4.2% (sf)
     - model and extracted
   * - Self-test against the model
     - 0 failures
     - 200 MHz, fault-free pass and nine injected faults
     - bist
     - 0
     - model
   * - Self-test outputs unknown under reset
     - 0 outputs
     - reset before any edge and in a pass
     - bist
     - 0
     - model
   * - Self-test through the OpenROAD flow
     - 0 violations, slack 0 or more
     - slow and fast corners, 5% derate
     - bist_flow
     - 0 violations, 0.47 ns setup and 0.045 ns hold slack
     - routed controller
   * - Four distinct words on the top level (project requirement)
     - 0 bit errors
     - tt
     - words
     - 0
     - extracted
   * - Write and read back 1, 0, 1 on the critical row (project requirement)
     - 0 bit errors
     - every corner
     - read
     - 0
     - extracted
   * - Read of 1 with VREF raised 45 mV (project requirement)
     - 0 bit errors
     - every corner, all-1 word
     - read_offset
     - 0
     - extracted
   * - Read of 0 with VREF lowered 45 mV (project requirement)
     - 0 bit errors
     - every corner, all-0 word
     - read_offset
     - 0
     - extracted
   * - SA_EN margin, VREF minus RBL when SA_EN rises (project requirement)
     - 60 mV or more
     - every corner
     - read
     - 253 mV (sf)
     - extracted
   * - Q in a late read of 0 with VREF moved 30 mV (project requirement)
     - 10% of VDD
     - every corner
     - read_late
     - 0.087% (ff)
     - extracted
   * - Column read, RWL15 to SA_OUT, read of 0 (project requirement)
     - 1.2 ns
     - every corner
     - column_read
     - 1.151 ns (ss)
     - extracted
   * - Drawn amplifier's trip point against the schematic's (project requirement)
     - 5 mV either way
     - every corner
     - offset_drawn
     - -32.8 mV (ff), missed
     - extracted and schematic

*Extracted* means that the drawn column is simulated from its Magic
extraction (capacitance only) with the other blocks from their schematics.
The results come from the runs named under `Sources of the figures`_.

Timing
------

::

              |<------------------ tCYC ------------------>|
              |<------ tCH ------>|<-------- tCL --------->|
          ____                     _________________________                     ____
   CLK        \___________________/                         \___________________/
              ^ rising edge samples the inputs
     tSU  tH
   <----><-->
   ==X==========X=================================X==========X==================
   A, D, WE, CS   stable around the rising edge     may change
          |<-------- tACC -------->|
   Q  ===========previous read=====X==========new read data, held========

.. list-table:: Timing at 200 MHz (inputs and CLK through the kit's buffers with
   0.1 ns edges, each Q loaded by a flip-flop input and 10 fF)
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Parameter
     - ss
     - tt
     - ff
     - Source and notes
   * - Clock period tCYC
     - 5.0 ns
     - 5.0 ns
     - 5.0 ns
     - extracted; the checkerboard and its inverse read clean at every corner.
       At 4.0 ns (250 MHz) they also read clean at every corner.
   * - Minimum CLK high tCH
     - 1.9 ns
     - not run
     - 0.9 ns
     - extracted; shortest high time at which the checkerboard reads clean,
       in 0.1 ns steps. Below it CLK falls before Q_EN opens.
   * - Minimum CLK low tCL
     - 1.2 ns
     - not run
     - 0.7 ns or less
     - extracted; the read bench fails at 1.0 ns at ss. At ff 0.7 ns was the
       shortest step run. A short low phase leaves RBL less precharged, and
       the read access at ss grows from 2.24 ns to 2.75 ns at 1.2 ns.
   * - Setup tSU of A
     - 0.20 ns
     - not run
     - 0.13 ns
     - extracted; fails at 0.15 ns (ss) and 0.07 ns (ff), where the read of a
       newly addressed row returns the old row's data.
   * - Setup tSU of D, WE, CS
     - 0.05 ns
     - not run
     - 0.03 ns
     - extracted; no failure at the shortest step run, an input arriving
       0.04 ns (ss) or 0.02 ns (ff) before CLK.
   * - Hold tH of A, WE, CS
     - 0.06 ns
     - not run
     - 0.04 ns
     - extracted; fails at 0.02 ns (ss) and 0.01 ns (ff).
   * - Hold tH of D
     - 0.10 ns
     - not run
     - 0.07 ns
     - extracted; fails at 0.06 ns (ss) and 0.04 ns (ff). D is latched in the
       write drivers on CLKB, which follows CLK.
   * - Read access tACC, CLK to Q at 90% of swing
     - 2.24 ns
     - 1.37 ns
     - 0.95 ns
     - extracted; limit 3.5 ns at every corner. sf 1.72 ns, fs 1.79 ns.
   * - Write time, WWL rising to the cell flipping
     - 0.32 ns
     - 0.19 ns
     - 0.12 ns
     - extracted; limit 2.0 ns. sf 0.26 ns, fs 0.23 ns.

The times are taken at half supply at the macro's pins. Setup and hold are
the shortest skews, in steps of about 0.05 ns, at which a write and a
read-back of each input's test pattern stay correct. Each setup was measured
with the input held until 0.5 ns after the edge, and each hold with the input
set up long before the edge, so a setup and a hold figure do not make a
window. WE and CS that are valid only from tSU before the edge to tH after it
fail at ss and ff, because the read becomes a write (a run of the whole macro
with the extracted columns, which no make target repeats). Drive the inputs
from flip-flops clocked by the rising edge of CLK: a flip-flop's
clock-to-output delay covers the hold time. Corners are named as in the
specification: tt (1.2 V, 27 C), ss (1.08 V, 85 C), ff (1.32 V, 85 C), sf
and fs (1.08 V, -20 C).

Supplies and reference
----------------------

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Parameter
     - Value
     - Source and notes
   * - VDD
     - 1.08 to 1.32 V
     - The specification's range; every corner is simulated at its end.
   * - VREF, nominal
     - VDD - 0.20 V
     - Through 1 kOhm and a 30 um x 30 um MIM capacitor in every bench.
   * - VREF tolerance
     - 45 mV either way of nominal
     - extracted; a read of 1 with VREF raised 45 mV and a read of 0 with
       VREF lowered 45 mV read clean at every corner, with RBL at least
       31.6 mV above the raised VREF (ff) and 208 mV below the lowered one
       (sf). The 45 mV is three times the specification's 15 mV offset
       sigma and covers the 11.9 mV measured at ss. Hold VREF within it,
       ripple included.
   * - Standby leakage, ff, 1.32 V, 85 C
     - 5.09 nA per bit, 1.30 uA for the macro
     - extracted column; clock stopped, wordlines low, bitlines precharged,
       sense off. Limit 12 nA per bit.
   * - Read energy, worst case, tt, 1.2 V, 27 C
     - 3.90 pJ per 16-bit read
     - extracted; a read of 1 after a read of 0 on another row, with the
       address moving again inside the cycle. Without a change of row a
       read of 1 after a 0 takes 3.75 pJ and a read of 0 after a 0
       3.34 pJ. Sixteen amplifier tails of 0.5 um carry most of it.
   * - Hold SNM, mean minus 3 sigma, 1.08 V
     - 371 mV (worst corner ff)
     - schematic, 30 mismatch samples a corner. Limit 100 mV.
   * - Amplifier offset sigma, ss, 1.08 V
     - 11.9 mV
     - schematic, 30 mismatch samples, mean +22.2 mV. Limit 15 mV.

Area
----

The drawn column is 4.10 um by 84.01 um, 344.44 um2 (an array tile of
43.10 um and a sense tile of 40.91 um), so the sixteen columns take
5,511 um2. The row decoder, control, write drivers and output latches
are not drawn yet. The floorplan's pitches give the macro about 111 um
across (sixteen tiles of 4.10 um and a decoder of about 45 um) and about
143 um high (write drivers, array, sense tiles and output latches), so
about 16,000 um2 with the power straps. This is an estimate from the
floorplan, not a layout, and the drawn macro's area will replace it.

.. figure:: column_layout.png
   :width: 30%

   The drawn column (``make layout``).

Real-number model
-----------------

``model/nerve_store.sv`` is a real-number SystemVerilog model of the macro
with the same ports. Its read access is t_rd + t_sense + max(t_amp,
t_decide) + t_q, from the block figures of each corner. The model drives Q
unknown where the macro would misread:

- the bitline develops after SA_EN rises,
- the output latch has not taken the decision (t_capture_ns after the
  later of the decision and Q_EN opening) when the Q_EN pulse ends or CLK
  falls, which sets the shortest CLK high time,
- CLK was low for less than t_clk_low_ns before the edge, which leaves RBL
  short of precharge,
- an input changes inside setup or hold. Only the words and bits that a
  late A or D reaches become unknown, and a late CS or WE makes the access
  one that may or may not happen,
- VDD or VREF is outside its range.

A write whose wordline is shorter than the write time leaves the word
unknown with a warning. The model also gives the standby current of the
macro as a real value. You run it in Icarus (``iverilog -g2012``) with the
plusarg ``+params=FILE``, a parameter file that the model bench writes for
each corner. ``model/params/ss.params`` is the slow corner's, written by
``make params``. A missing, repeated or unknown parameter stops the
simulation.

.. list-table:: Model against the extracted column, read access
   :header-rows: 1

   * - Corner
     - Read of 0, model and circuit (ns)
     - Read of 1, model and circuit (ns)
     - Worse difference
   * - tt
     - 1.339, 1.355
     - 1.330, 1.373
     - 3.1%
   * - ss
     - 2.158, 2.202
     - 2.156, 2.241
     - 3.8%
   * - ff
     - 0.945, 0.954
     - 0.930, 0.954
     - 2.5%
   * - sf
     - 1.661, 1.688
     - 1.644, 1.715
     - 4.2%
   * - fs
     - 1.720, 1.750
     - 1.720, 1.790
     - 3.9%

The model is compared read by read: its read of 0 with the circuit's read
of 0 and its read of 1 with the circuit's read of 1, and the worse is given.
The limit is 15% at every corner.

The model's standby leakage at ff (9.21 nA a bit) is 81% above the leakage
bench's 5.09 nA. The model adds the standby currents of its block decks,
each taken at one data state (the column deck's other rows all at 0, the
output latches and write drivers as the control deck leaves them), while the
leakage bench sets every storage node of the macro and takes the worst of
three patterns. Bringing the model within 15% would need a leakage deck of
its own in the model bench, which CI has no time for, so take the leakage
figure from the requirements table.

Self-test
---------

``rtl/march_c.sv`` is a March C- self-test controller for this macro. It
runs up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; down r0 over the
sixteen words, first with the solid background (0x0000 and 0xFFFF) and then
with the checkerboard. You start it with ``start`` after releasing the
asynchronous active-low reset ``rst_n``. ``done`` rises on the 323rd
rising edge after the edge that samples ``start``, and ``fail`` with ``fail_addr``, ``fail_element``, ``fail_background`` and
``fail_bits`` give the first read that differed. The controller launches
CS, WE, A and D on the falling edge of CLK, so the macro sees 2.5 ns of
setup and hold at 200 MHz, and it registers Q at the next rising edge.

Against the model at 200 MHz it passes the fault-free macro and finds each
injected fault: stuck-at 0 and 1, a rising and a falling transition fault,
three idempotent coupling faults (one of them read only by the last
element) and two address faults, with ``done`` at exactly its cycle count.
No output is unknown under reset or through a pass, and a reset in the
middle of a pass returns every output to its reset value. The routed
netlist, simulated with the kit's cell models, passes the fault-free
run. Through the kit's OpenROAD flow at
200 MHz, with the slow and fast corners and a 5% derate, it routes with no
violation, with 0.47 ns of setup slack and 0.045 ns of hold slack.

What is not simulated
---------------------

No block of the macro has a feedback amplifier or a self-biased circuit, so
no stability or start-up figure applies. The PFOS amplifier is a clocked
regenerative comparator whose tail is a switch on SA_EN, and its bias
exists only while SA_EN is high. The noise of a clocked circuit is not
simulated in transient, because ngspice's devices are silent there, so the
amplifier's noise is not among the figures. The kT/C noise of a 20 fF
bitline is 0.45 mV rms, small against the offset.

Plots
-----

.. figure:: read_waveform.png

   Read of 0 and read of 1 on the critical cell (row 15 of bit 15), tt,
   extracted column (``make plots``).

.. figure:: butterfly.png
   :width: 50%

   Hold butterflies of 30 mismatch samples at ff and 1.08 V, the worst
   corner for hold SNM (schematic).

.. figure:: offset_spread.png
   :width: 60%

   Amplifier input offset of 30 mismatch samples at ss and 1.08 V
   (schematic).

Sources of the figures
----------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Figures
     - Run
   * - Every figure of the requirements table, clock period, read access,
       write time, leakage, energy, hold SNM, offset at ss, VREF tolerance,
       model against the extracted column, self-test and flow
     - ``.ci/run`` on a clean clone of commit d68a28f, 25 December 2026
       (``signoff run`` on ``signoff/column.toml``,
       ``signoff/column_pair.toml`` and ``signoff/nerve_store.toml``)
   * - Minimum CLK high
     - ``make duty``, 24 December 2026
   * - Minimum CLK low
     - ``make clk-low``, 24 December 2026
   * - Setup and hold
     - ``make setup-hold``, 24 December 2026
   * - Column area and layout plot
     - LVS of ``signoff/column.toml`` in the same CI run, and ``make layout``
   * - Read waveform, butterflies, offset spread
     - ``make plots``, 24 December 2026

The minimum CLK high and low times, setup and hold, and the plots come from
runs of 24 December 2026 on the amplifier before its loads, tail and
restore gate changed, and have not been run again. The runs outside CI are
recorded with their tables in the design notes.
