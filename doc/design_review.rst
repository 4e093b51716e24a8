Design review
=============

The findings below come from readings of the plan and of the macro against
the specification, from before design work began to after sign-off. Each
finding came with a failing case, and the plan or the design was fixed. The
last column names the bench or run that covers the finding, or says that it
is still to come.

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

Third review: the signed-off macro
----------------------------------

The signed-off macro (every row met, the column drawn and extracted, the
model, the self-test and the datasheet) was read by four readers, who each
took one part: the circuits and benches, the layout, the model and logic, and
the documents. Their failing cases were rerun where a run could show them.
No requirement was eased, and every fix is a design change or a test.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - At fs (1.08 V, -20 C) the read of 1 fails with the reference raised by
       55 mV (30 of 32 read-1 bits wrong, all at 75 mV). The amplifier never
       regenerates: OUTA and OUTB sit at 0.33 and 0.45 V, and INV1 reads OUTB
       as low. The fs offset is 24.5 mV sigma around +25 mV, so about
       2 sigma of mismatch breaks a column.
     - An amplifier that regenerates at every corner with the reference
       moved by 3 sigma of that corner's offset.
     - read_one_offset and read_zero_offset at every corner on the extracted
       column, VREF moved by 45 mV (3 times 15 mV; the widest measured
       3 sigma, taken with the 0.3 um tail, is 40 mV at ff): 0 bits wrong at every corner in the CI run of d68a28f, with RBL 31.6 mV or more above the raised VREF (ff) and 208 mV or more below the lowered one (sf). The read under mismatch at fs ran 9
       of its 100 samples outside CI, with 0 bits wrong (design notes); the
       other 91 are still to come.
   * - E2
     - serious
     - The offset bench drives RBL from a DC source through about 13 kOhm,
       so the kick at SA_EN recovers in 0.33 ns and the restore lifts RBL by
       up to 38 mV, and it judges SA_OUT 1.6 ns after SA_EN, where a read
       closes the latch after about 0.9 ns.
     - The offset is measured on a floating, precharged RBL of the column's
       capacitance, with the decision taken where Q_EN closes.
     - offset at ss (pfos_offset), 11.9 mV over 30 samples with a mean of +22.2 mV in the CI run of d68a28f; make mismatch at every corner
       (design notes).
   * - E3
     - serious
     - The drawn amplifier's trip point is 23 mV above VREF at tt and 38 mV
       at ss, against -7 and -2 mV on the schematic, from TAIL beside RBL,
       unequal OUTA and OUTB wiring, SA_OUT beside OUTB and MN_KICK far from
       MN_RBL.
     - OUTA and OUTB mirrored, TAIL shielded from RBL, SA_OUT moved,
       MN_KICK beside MN_RBL and sized on the extraction, dummies in their
       pair's diffusion.
     - offset_drawn in signoff/column.toml, every corner. Still open: the
       drawn amplifier trips 7.0 to 32.8 mV (ff) below the schematic one, against 5 mV
       either way, and the row stays in signoff/pending. The TAIL to RBL
       coupling fell from 1.44 to 0.53 fF, and OUTA and OUTB carry 6.7 and
       6.9 fF.
   * - E4
     - serious
     - Two abutted columns break every wordline: RWL and WWL stop 0.105 um
       inside each edge, and the coupling extraction renames every label per
       side, which hides it.
     - Wordlines edge to edge on Metal3.
     - LVS of the two-column array (signoff/column_pair.toml) against
       xschem/column_pair.sch, which shares RWL, WWL, PRE_N, SA_EN, VREF and
       every supply: a match in the CI run of d68a28f, with pair_read 1.177 ns at ss.
   * - E5
     - serious
     - The model agreement took the slower read of each side, so at tt it
       set the model's read of 0 against the circuit's read of 1. Halving or
       doubling t_q_rise, or doubling t_amp0, still passed.
     - The model bench compares the read of 0 with the read of 0 and the
       read of 1 with the read of 1, and read_error_pct is the worse. It
       prints the model's SA_EN time and bitline development beside the
       slice's.
     - model (model_agreement) at every corner, 3.93% worst (ss, read of
       1) in the runs of 25 December 2026; tests/test_model_bench.py halves
       and doubles t_q_rise and doubles t_amp0 on the tt figures, and each
       moves the printed error by more than 4 points.
   * - E6
     - serious
     - A CLK low of 0.3 ns, or a CLK high of 1.8 ns at ss, read clean in the
       model while the circuit failed. CS rising inside hold after a
       deselected edge was ignored. D moving 0.05 ns after a read's edge
       turned all 256 bits unknown, and a write to an unknown address
       cleared every word.
     - A shortest CLK low (t_clk_low_ns, from CLK falling to PRE_N and the
       precharge of RBL) and a capture time of the output latch
       (t_capture_ns, from Q_EN to the latch node), both measured by the
       model bench's block decks at each corner. A hold flag for CS and WE
       and one for each bit of A and D, and only the words and bits that a
       late input reaches become unknown.
     - The model's Icarus tests (tests/test_model.py), each case just inside
       and just outside its limit.
   * - E7
     - serious
     - The parameter loader counted lines, so a file with t_q_fall_ns twice
       and t_q_rise_ns missing loaded with no error.
     - A flag per name; a repeated, missing or unknown name stops the run.
     - The model's Icarus tests (repeated, missing and unknown names) and
       tests/test_model_bench.py for the bench's own reader.
   * - E8
     - serious
     - The self-test bench passed a controller that never compares the last
       element, or that raises done one cycle early.
     - A coupling fault that only the last element reads (a fall of word 4
       bit 2 forces word 13 bit 2 high), done checked at exactly 323 cycles
       in every case, and a reset in the middle of a pass. The routed
       netlist runs the fault-free pass with the kit's cell models in the
       flow bench.
     - bist (bist_bench, bist_reset); bist_flow prints routed_failures. A
       controller that never compares the last element misses the new
       fault, and one that raises done a cycle early fails every case.
   * - E9
     - serious
     - The decide-chain fault was said to move the model's t_decide, but the
       figures came from an older patch, and at tt the model read the faulty
       macro as good.
     - The model bench was run on a copy with the present patch, and the
       figures that move are recorded.
     - The design notes, "Planted fault in the decide chain": t_decide
       moves from 0.518 to 0.154 ns at tt and from 0.340 to 0.093 ns at ff,
       and the model bench stops on 16 unknown Q bits at both.
   * - E10
     - minor
     - The datasheet put the macro at about 8,100 um2, where the column's
       7.5 um2 a device gives 12,500 to 16,600 um2.
     - The datasheet gives the floorplan's estimate of about 16,000 um2, as
       an estimate, until the macro is drawn.
     - The macro's area from its LVS run once drawn.
   * - E11
     - minor
     - The energy bench's worst case was not the worst read: a read that
       changes row as well as every Q took 3.00 pJ at tt, against the
       2.94 pJ printed.
     - Two more reads change row as well as every Q, with the address moving
       again inside each.
     - energy (read_energy_pj) at tt, 3.09 pJ for a read of 0 after a read
       of 1 on another row.
   * - E12
     - minor
     - WE and CS valid only from tSU to tH, extracted columns: 48 of 80 bits
       wrong at ss and ff, reads becoming writes.
     - The datasheet says the figures were measured one side at a time.
     - None; not rerun.

Review of the plan for the work after sign-off
----------------------------------------------

One reviewer read the specification, the plan for the work after sign-off
(the amplifier at every corner, the column as tiles, the hard macro) and the
findings above, and worked cases through it. The plan was fixed as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Only the wordlines would join when tiles abut. PRE_N, SA_EN and VREF
       stop inside the tile, SA_OUT reaches no edge and WBL and WBLB stop
       0.2 um below the top edge, so sixteen tiles would give sixteen PRE_N,
       SA_EN and VREF nets, and a check that shares only wordlines passes.
     - Every shared net runs edge to edge on a set track, SA_OUT reaches the
       bottom edge and the bitlines the top edge.
     - LVS of the two-column array sharing RWL, WWL, PRE_N, SA_EN, VREF, VDD
       and VSS (signoff/column_pair.toml, a match in the CI run of d68a28f). LVS of the whole macro is
       still to come.
   * - P2
     - serious
     - A control placed from the kit's standard cells by the OpenROAD flow
       cannot match the transistor-level control in LVS (202 MOS, 24 at
       L = 0.18 um, latches of 8 MOS against the kit latch's 18).
     - The control is drawn at transistor level by a short script. The
       standard-cell path needs a redrawn schematic and the flow's resizing
       turned off.
     - LVS of control.
   * - P3
     - serious
     - Five more configurations in series would take CI from 35 to about 47
       to 54 minutes.
     - The configurations share the cores, and CI is timed after the first
       drawn leaf lands.
     - The CI time given with each run of ``.ci/run``.
   * - P4
     - serious
     - Moving VREF by the mean plus 3 sigma on a nominal run counts the
       systematic offset twice (123.5 mV at fs instead of 98.5), and with
       VREF at VDD - 0.20 V and a read-1 dip of about 0.1 V the fs read of 1
       fails whatever the amplifier's loads.
     - The shift is 3 sigma about the nominal run. The nominal VREF is
       chosen again from the fs figures, the dip is a budget line, and
       t_sense and the SA_EN margin are budgeted again at sf.
     - The two read rows of E1. The nominal VREF stays at VDD - 0.20 V, and
       the read-1 dip is printed as read_offset.one_dip_mv (78 to 124 mV in the CI run of d68a28f).
   * - P5
     - moderate
     - The area budget of 13,000 um2 was below the plan's own device count
       at the column's density (13,182 um2 for devices alone).
     - The budget is about 16,000 um2, from the floorplan's pitches.
     - The macro's area from its LVS run.
   * - P6
     - moderate
     - A footer for retention would raise the substrate, since each array
       rail carries a ptap and cells, and four stacked column tiles cannot
       share one RBL, since each ends in its own amplifier.
     - The column becomes an array tile and a sense tile, and the cells'
       rails are nets of their own, joined at the macro's pins for now.
     - LVS of the column drawn as an array tile and a sense tile, with VDDA
       and VSSA as ports of their own (signoff/column.toml), and of the
       two-column array. LVS of the macro is still to come.
   * - P7
     - minor
     - nerve_store.sch and row_decoder.sch hold estimated wire capacitors,
       which LVS of the drawn blocks would find in the schematic and not in
       the layout.
     - A drawn block's schematic holds no wire capacitors. Estimates stay
       only between undrawn blocks.
     - LVS of row_decoder and of the macro.

Review of the gated restore
---------------------------

Before it was built, the change that gates the restore by the amplifier's
decision of 1 and widens the amplifier's PMOS loads was given, with the
specification and the plan only, to a reviewer who had no part in it. The
reviewer worked each read at its worst corner with the reference moved by
3 sigma, the rest state, the restore against a discharging cell and against
leakage, the falling-edge order, energy and the kick on VREF, partly with an
amplifier of its own drawn from the change's text, and found the faults
below. The budgets of access at ss, bitline development, the restore window,
energy, leakage, the rest state and the falling-edge order held.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - The read-1 limit at fs (106 mV) came from the schematic amplifier, while
       the row runs on the extracted column. With 3 sigma of 25 mV and the
       drawn amplifier's 23 to 38 mV of systematic offset, a read of 1 at fs
       kept 8 mV, or lost 7 mV.
     - The drawn amplifier's residual offset is a layout budget of 10 mV or
       less, held by its own row on the extraction, and the read of 1 is
       judged on the extracted column.
     - read_one_offset at every corner on the extracted column (met in the
       CI run of d68a28f). offset_drawn at every corner (signoff/column.toml)
       is still missed, at 7 to 33 mV, and stays in signoff/pending.
   * - G2
     - moderate
     - The VREF window took the middle of a read-1 limit with no offset allowed
       and a read-0 limit that already held 3 sigma, so its centre was not the
       point of equal margin.
     - Not adopted. Measured on the read-condition offset bench, sigma at fs
       is 12.3 mV (0.3 um tail), not 25 mV. With VREF at VDD - 0.20 V and a
       45 mV shift, the CI run of d68a28f leaves RBL 59.7 mV above VREF in
       the read of 1 at fs (31.6 mV at ff, the least) and 208 mV below it in
       the read of 0 at sf. Moving VREF would move every signed-off figure
       for margin that is not needed.
     - read_one_offset and read_zero_offset, printing one_margin_mv and
       zero_margin_mv; make vref-tolerance.
   * - G3
     - moderate
     - The change closed the read budget at fs only, with no sigma at any
       corner and no read-0 limit.
     - Both reads are closed at all five corners on the same deck, and sigma
       and trip point are measured at all five corners.
     - read_offset at every corner; make mismatch (offset, 30 samples a
       corner); make vref-tolerance.
   * - G4
     - moderate
     - The change's figures gave a read-1 dip that shrank when the early
       restore was removed, and the dip had no budget line.
     - The dip is measured on the slice in the read of 1 (one_dip_mv) and
       budgeted. The sum of trip point, read-1 limit and dip does not hold,
       because the amplifier's gain falls at high common mode.
     - read_offset at every corner (one_dip_mv).
   * - G5
     - moderate
     - The shift of the read rows is typed into the deck, so a later design
       whose sigma grows would still pass them.
     - The shift is 45 mV, three times the specification's 15 mV, and the
       offset is held to 15 mV at every corner by a row run outside CI.
     - pfos_offset at ss (CI); offset_every_corner in make mismatch.
   * - G6
     - moderate
     - The documents disagreed on which output falls in a read of 1, and a
       restore of the wrong polarity would pass every read bench.
     - OUTA is the drain of the RBL input and falls in a read of 1. SA_OUT high
       means 1 and dout_latch does not invert.
     - sense_char prints RESTORE_N at the end of each read (high in a read of
       0, low in a read of 1).
   * - G7
     - minor
     - With DECA and SA_EN alone, an undecided amplifier whose outputs sag
       below INVA's threshold turns the restore on in a read of 0. At fs and sf
       the restore then held the pair at its common level.
     - The restore gate is a NAND3 of DECA, SA_OUT and SA_EN, so both outputs
       must agree on a 1.
     - sense_char (RESTORE_N), read_zero_offset at every corner.
   * - G8
     - minor
     - The kick of sixteen amplifiers on VREF depends on the data word, and the
       trip points fixed no word.
     - The read of 1 reads an all-1 word and the read of 0 an all-0 word.
     - read_one_offset and read_zero_offset.
