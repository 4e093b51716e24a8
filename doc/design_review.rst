Design review
=============

The findings below come from two readings of the plan against the
specification, one before design work began and one later. Each finding
came with a failing case, and the plan was fixed. The last column names the
bench or run that covers the finding today, or says that it is still to come.

Findings before design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Plain delayed copies of RD_PH for SA_EN and Q_EN fell 1.2 ns after CLK fell.
       Precharge then restarted while the amplifier was on and the output latch
       open, so Q took the recharged bitline and every read of one value failed.
     - Delays act on rising edges only. When CLK falls, Q_EN falls first, then
       SA_EN, then the wordlines, then PRE_N and CLKB, each held on by the one
       before it in control.
     - checker at tt (function_typical, existing) and at every corner
       (checkerboard_200mhz, existing). read, where every bit of each read
       must hold the written value (read_sequence) and a missing Q edge leaves
       no access figure (existing). energy (existing).
   * - R2
     - serious
     - A model that added CLK to RWL, the bitline discharge and t_sense counted
       the bitline twice and read 46% slow at ss.
     - Read access is t_rd + t_sense + max(t_amp, t_decide) + t_q, and the
       bitline development is a condition that drives Q unknown when it ends
       after SA_EN.
     - model bench, model_agreement at every corner (still to come, pending).
   * - R3
     - serious
     - A leakage bench that set only the cells left the output latches at
       mid-rail, which draws about ten times the whole limit.
     - Every storage node is set before the clock stops, and a node that ends
       more than 10% of VDD away from the rail it was set to voids the
       figure.
     - leakage at ff, 1.32 V, 85 C, on nerve_store with all 0, all 1 and
       checkerboard (existing).
   * - R4
     - minor
     - With the tail off, the loads pulled both drains high, SA_OUT rested low
       and the restore was on from the start of every read, taking up to a
       third of the cell current at ss.
     - A reset device on SA_EN sets the rest state (SA_OUT high, restore off),
       and the restore's gate is gated by SA_EN.
     - read at ss and sf through checkerboard_200mhz and read_access (existing);
       offset (existing). A probe of the restore current during development is
       still to come.
   * - R5
     - minor
     - The energy budget held the amplifier on for 1.5 ns while the plan held it
       on for the whole phase.
     - With R1 the amplifier is on from SA_EN to the fall of CLK only.
     - energy at tt (existing).
   * - R6
     - minor
     - Reading 0x5555, a bitline read as 1 is coupled down by both discharging
       neighbours by about 60 mV.
     - Each RBL runs between its own WBL and WBLB in the drawn column, and a
       two-column extraction gives the slice its neighbour coupling.
     - checker at ff and sf with the extracted coupling (still to come with the
       drawn column, pending).
   * - R7
     - minor
     - At 250 MHz the read chain left about 50 ps before CLK fell, and a duty
       cycle under 45% broke the read at 200 MHz.
     - The read chain is budgeted at 1.65 ns at ss, and the datasheet states the
       minimum CLK high time.
     - checker_250 at ss (existing, stretch). checker at 45% duty, run outside CI
       (still to come).
   * - R8
     - minor
     - After a write, CLKB opened the address and data latches while WWL was
       still high, so the next address or data could reach the old row.
     - CLKB opens the latches only after the wordlines have fallen (the order of
       R1).
     - checker at ff and sf, whose writes put opposite data on adjacent rows back
       to back (existing, checkerboard_200mhz).

Findings of the second review
-----------------------------

A second reading of the plan and the specification, with no simulation
behind it, gave two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Every slice bench used ``slice``, and ``nerve_store``, the netlist that
       users instantiate, was only simulated for leakage with its clock
       stopped. A wiring slip of ``nerve_store`` alone (read wordlines in
       reverse order, swapped data or output bits) would pass every row.
     - ``slice`` and ``nerve_store`` are written by one function, and differ
       only in the fifteen non-critical columns (``column_load`` against
       ``column``) and the gate load of the cells that ``column_load`` leaves
       out. A typical-corner run on ``nerve_store`` writes four words, which
       give each bit its own 4-bit code, to mirror-image rows and reads them
       back in another order.
     - words at tt (top_level_words, existing).
   * - S2
     - serious
     - An offset taken as the mean of the up and down trip points of a ramp
       halves the variance that the cross-coupled loads add through
       hysteresis. A read always starts from reset and sees one trip only, so
       9 mV from the pair and 13 mV from each load give 15.8 mV in a read but
       12.9 mV from the mean.
     - The offset bench pulses SA_EN from reset at successive RBL levels, as a
       read does, and reports that single trip point minus VREF.
     - offset at ss (pfos_offset, existing).
