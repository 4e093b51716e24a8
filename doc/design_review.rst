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
     - model bench, model_agreement at every corner (3.8% worst, ss, CI run
       of 17c82b8).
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
     - make coupling, outside CI: two abutted drawn columns extracted, 0.054 fF
       between neighbouring RBLs, 0.31% of the bitline's wiring (design
       notes). Under 2%, so the slice holds no coupling capacitor; checker at
       every corner on the extracted column.
   * - R7
     - minor
     - At 250 MHz the read chain left about 50 ps before CLK fell, and a duty
       cycle under 45% broke the read at 200 MHz.
     - The read chain is budgeted at 1.65 ns at ss, and the datasheet states the
       minimum CLK high time.
     - checker_250 at ss (existing, stretch). make duty, outside CI: the
       shortest CLK high time at 200 MHz at ss and ff on the extracted column
       (design notes).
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
     - ``slice`` and ``nerve_store`` are drawn alike, and differ only in the
       fifteen non-critical columns (``column_load`` against ``column``) and
       the gate load of the cells that ``column_load`` leaves out. A
       typical-corner run on ``nerve_store`` writes four words, which give
       each bit its own 4-bit code, to mirror-image rows and reads them back
       in another order.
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

Findings of the first design review
-----------------------------------

The landed macro was read as a designer would read it, and its benches were
run again. A further reading of the specification, the plan and the work
then planned against the sign-off tool's rules gave W1 and W2. The benches
named below ran on the extracted column in the CI run of commit 1097a89
(24 December 2026), and every row that they feed was met there.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - Every schematic was a grid of unwired devices with net labels, typed by
       a Python writer. Opened in xschem, pfos_sense_amp showed 22 transistors
       in rows and no circuit, and LVS would compare the layout with it.
     - bitcell, precharge, pfos_sense_amp, column, column_load, slice and
       nerve_store are drawn as wired schematics, signal left to right,
       supply at the top, with each size's reason beside the device. Repeated
       instances are instance arrays on comma-listed labels, so each instance
       keeps its old name. write_driver, dout_latch, row_decoder and control
       followed, with small leaf blocks for their repeated gates, and the
       writer was removed.
     - netgen found each redraw, and the flattened slice and nerve_store,
       equal to the writer's netlists (devices, sizes and nets; run recorded
       in the design notes). LVS of the drawn column.
   * - D2
     - serious
     - The energy deck read 0 after a read of 0, so no Q moved. Reading 0x0000
       right after 0xFFFF took 4.24 pJ at tt against the 3.19 pJ printed,
       2.3 pJ of it in sixteen amplifier tails that conducted until CLK fell.
     - The energy bench reads words that move every Q and every bitline in
       both directions and prints the worst. Q_EN is a pulse and SA_EN falls
       after it, so the tails conduct only until the decision is held (T1 to
       T3 below).
     - energy at tt (read_energy), and the stretch row read_energy_worst_stretch
       (3.5 pJ, extracted column).
   * - D3
     - minor
     - At ss SA_OUT crossed half supply 2 ps before Q_EN rose. With 3 sigma of
       offset or the extracted bitline, Q_EN would open on the amplifier's
       rest state and Q would glitch high in a read of 0 after a read of 0.
     - Q_EN follows the slowest decision with margin at every corner.
     - read_late at every corner on the extracted column (late_decision: Q
       under 10% of VDD with VREF moved by 3 sigma of the offset).
   * - D4
     - minor
     - The leakage bench was 14,800 generated lines of initial conditions and
       control-language blocks.
     - A deck of ordinary length, the regular initial conditions typed into an
       included file by a short committed script, and the storage-node check
       in a post script with its own tests.
     - leakage at ff, 1.32 V, 85 C (standby_leakage), tests/test_leak_nodes.py.
   * - D5
     - minor
     - Nothing measured the clock's duty cycle, though every read must end
       inside the high phase.
     - The shortest CLK high time at 200 MHz for which the checkerboard reads
       clean at ss and ff is measured and recorded.
     - make duty, outside CI, recorded in the design notes.
   * - D6
     - minor
     - The benches' critical cell (row 15 of bit 15) was critical by name only.
     - In the drawn column row 15 is the cell farthest from the amplifier, and
       bit 15 is the column farthest from the row decoder in the floorplan
       that the slice and nerve_store schematics set out (the macro itself
       is not drawn, and the wordline wiring is lumped).
     - read and write on the extracted column.
   * - W1
     - serious
     - With the column's layout key set its nodes are flat (xcell15_q), and a
       probe such as v(xdut.xcolumn15.xcell15.q) stops the run, because
       signoff renames only probes that start at the extracted cell's own
       instance. Under a layout fault only labelled nets keep their names.
     - Probes and initial conditions are written in the extracted form, the
       probed nets are labelled on metal in the column's top cell, and the
       layout fault is aimed at LVS.
     - every slice and macro deck on the extracted column; the layout fault.
   * - W2
     - serious
     - Redrawing only the column's blocks would break the build, since the
       generator built slice and nerve_store from the writer's column objects,
       a bus port is netlisted as one comma-joined word, and the planted fault
       patched the Python description.
     - slice and nerve_store are redrawn with the column, block ports stay
       separate pins, and the fault patches the amplifier's schematic.
     - netgen comparisons; sense_inputs_swapped caught by read_sequence.

Review of the pulsed read timing
--------------------------------

Before it was built, the change of D2 was given, with the specification and
the plan, to a reviewer who had no part in it. The reviewer worked 250 MHz,
a 40% duty cycle, a read right after a write to the same row, CLK falling
before the pulse ends, reads of 0 and 1 after a read of 0 with 3 sigma of
offset, and the clearing of the delay chains through the edges, and found
the faults below. The other cases showed no fault, and the tail share of the
read energy at tt came to about 0.85 pJ against 2.3 pJ.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The plan let SA_EN come before RBL crossed VREF, relying on the cell to
       beat the restore so that the amplifier changes its mind. With the latch
       closed at a fixed time that rescue is gone: at sf and -20 C, with a
       weak read stack and 3 sigma of offset, SA_OUT falls at about 1.3 ns
       while Q_EN closes at 1.19 ns, and a read of 0 returns 1.
     - No early SA_EN. The read bench prints the SA_EN margin, VREF minus RBL
       when SA_EN rises, and a row holds it to 3 sigma of offset plus 30 mV.
       t_decide is set from the latest decision with the offset against the
       read.
     - read at every corner (sense_enable_margin); read_late (late_decision).
   * - T2
     - minor
     - A model with max(t_amp, t_decide) gives the right data late in the case
       of T1, where the transistors latch a 1.
     - The model's read follows the pulse: a decision after Q_EN closes
       drives Q unknown.
     - model_agreement at every corner; the model's Icarus tests of a
       decision after the pulse.
   * - T3
     - minor
     - The plan's rule that Q settles 0.35 ns before CLK falls at 250 MHz no
       longer holds (0.07 ns at ss), though the latch is closed by then.
     - The rule becomes that the pulse ends before CLK falls, and the datasheet
       states the minimum CLK high time.
     - checker_250 at every corner; make duty.

Findings for the model, the self-test and CI
--------------------------------------------

Three findings of the review before design began bear on the model, the
March C- controller and the length of CI. They are covered as below, in
the CI run of commit 17c82b8 (24 December 2026), where every row named was
met.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W3
     - serious
     - A synchronous reset leaves every controller output unknown until the
       first clock edge, so a reset test reads about 28 unknown outputs
       against a limit of 0, and only an ``initial`` value, which synthesis
       drops, would pass it.
     - ``rtl/march_c.sv`` has an asynchronous active-low reset and no
       ``initial`` value. The reset test checks every output bit under reset
       before any clock edge and through a whole March C- run.
     - bist (bist_reset, unknown_outputs), run on the RTL and on the netlist
       from synthesis.
   * - W4
     - serious, since the pulse was chosen
     - With Q_EN as a pulse, a decision after the pulse ends latches the
       amplifier's rest state (a read of 0 returns 1), while max(t_amp,
       t_decide) returns the right data late.
     - The model's read follows the pulse: a decision after Q_EN closes, a
       bitline that develops after SA_EN, or CLK falling before Q_EN opens
       drives Q unknown. The pulse width comes from the control block's own
       simulation at each corner.
     - model at every corner (model_agreement); the model's Icarus tests;
       read_late (late_decision).
   * - W5
     - serious
     - Dropping the slice read from CI to save time saves nothing, because the
       ten checker runs set the critical path, and it loses the locked read
       rows.
     - The read bench stays in CI, the model bench runs its own read, CI
       stays under 45 minutes on 8 cores, and each closing note gives the
       minutes of every bench.
     - ``.ci/run`` at commit 17c82b8: 35 minutes on 8 cores, with the
       checker_250 and checker runs (12.9 and 12.3 minutes at most) the
       longest and the leakage deck third (9.0 minutes).
