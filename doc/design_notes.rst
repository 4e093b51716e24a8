Design notes
============

These notes keep what was measured before sizing, and every design failure
met while the first cut was built, with its cause and fix. Figures come from
schematic simulations of the named bench unless a note says otherwise.

Off current against channel length
-----------------------------------

The leakage budget depends on how the kit's devices leak at the leakage
corner, so the off current was measured before the cell was sized. The bench
``ioff`` holds Vgs at 0 and Vds at VDD and reads the drain current per um of
width. At ff, 1.32 V and 85 C (``signoff sim signoff/nerve_store.toml ioff
--corner ff``, schematic):

.. list-table::
   :header-rows: 1

   * - L (um)
     - sg13_lv_nmos (nA/um)
     - sg13_lv_pmos (nA/um)
   * - 0.13
     - 1.88
     - 4.26
   * - 0.18
     - 4.29
     - 1.28
   * - 0.30
     - 9.91
     - 0.55
   * - 0.50
     - 13.1
     - 0.33
   * - 1.00
     - 12.0
     - 0.19

The NMOS leaks more as it gets longer, up to seven times at 0.5 um, because
the halo implants raise the threshold of short devices only. The PMOS behaves
the usual way. Every NMOS in the macro is therefore kept at the minimum length
wherever leakage matters, and PMOS devices that rest off are lengthened to
0.18 um or 0.3 um where their speed allows. The minimum-length NMOS leaks close
to the 2 to 3 nA/um that the plan extrapolated from the standard-cell Liberty.

Design failures
---------------

Off-current deck in metres
   The first off-current deck gave an NMOS leakage that grew in proportion to
   the length and was carried by the gate. The deck passed ``l={len}`` with
   ``len=0.13``, which the kit reads as 0.13 m. Every length in a deck now
   carries its unit (``l={length*1u}``).

Stack current narrower than expected
   At sf and -20 C a read stack of two 0.2 um devices gave less current than
   one of 0.15 um (28.3 uA against 30.4 uA), a narrow-width effect of the kit.
   RA and RD were made 0.3 um, which gives 36.5 uA against the 20 uA budget
   (``bitcell_char`` at sf).

Amplifier loads too weak
   With 0.5 um long PMOS loads of small width, both amplifier outputs fell to
   about 0.2 V and a read of 1 was decided as 0. The diode loads were sized to
   carry the whole tail current at a small source-gate voltage (W/L about 3.5)
   and the cross-coupled pair at 2.3 times the diode width, so that the pair
   regenerates.

Kickback on the read bitline
   When SA_EN rises the tail node falls by about 0.7 V and pulls the 25 fF
   bitline down by about 35 mV through the input device's gate, while VREF is
   held by its decoupling. The trip point moved by 25 to 46 mV. A compensation
   device (MN_KICK, gate on RBL, source and drain on SA_EN) now lifts RBL by a
   similar charge, and the nominal trip point is -2 mV at ss and -7 mV at tt.

Amplifier offset from short loads
   With 0.13 um loads the offset sigma was 13 to 14 mV at ss. Split by device
   group, 9.7 mV came from the input pair and 6.4 mV from the cross-coupled
   pair. The PMOS loads were lengthened to 0.2 um, and the sigma is 10.0 mV
   over the row's 30 samples at ss.

Restore half on after a 0
   Driven from the amplifier's internal output, which only falls to about
   0.3 V, the restore gate would half turn on after a read of 0. The restore
   gate is a NAND of SA_EN and the full-swing SA_OUT.

Q_EN lost at ss
   In the first control cut a 20-stage sense chain took about 1.2 ns at ss, and
   the SA_EN and Q_EN drivers gave 230 ps edges into 68 fF, so Q_EN never rose
   within the phase. The sense chain went to 8 stages, the decide chain starts
   from SA_EN_N, and the SA_EN and Q_EN drivers were widened.

Slow falling-edge order
   Each gap of the falling-edge order was about 0.28 ns, and CLK falling to
   CLKB rising took 1.27 ns at tt, because the nets that hold the next signal
   on had slow edges. Larger pre-drivers, a separate gate for PRE_N, a larger
   last stage in each trailing chain, a stronger CLKB pull-up and a stronger
   wordline driver brought it to 0.38 ns at tt and 0.59 ns at ss.

Control and decoder leakage
   The first control and decoder leaked 267 nA at ff, 1.32 V and 85 C, above
   the 256 nA share. PMOS devices whose output rests low were lengthened to
   0.18 um (0.3 um in the WWL drivers), which gave 223 nA.

Transient leakage reads high
   Internal nodes of off stacks settle over microseconds, so 5 ns after the
   last edge the control leakage read 276 nA against about 217 nA at DC. The
   leakage bench runs each pattern for 2 us, with steps of up to 100 ns once
   the nodes are still, and averages the last 200 ns.

Parents netlisted without their children
   With PDK set to another kit in the environment, the kit's xschemrc stopped
   before the project's folder joined the symbol path, so every block instance
   in a parent was netlisted as missing while xschem still wrote a file.
   ``scripts/netlist.py`` sets PDK to ihp-sg13g2, passes the project's folder
   through ``NERVE_STORE_XSCHEM``, and fails on a non-zero exit.

Slice benches too slow
   The first read bench took 4.5 minutes for 45 ns, so the checkerboard would
   have taken over half an hour a corner. ``tran 10p`` had capped the step at
   10 ps, and each of the fifteen column loads carried thirty gate-load devices.
   The step limit is now 100 ps (access time within 0.5% of the 10 ps run), the
   row gate loads of the fifteen missing cells sit once in the slice (30
   devices in place of 450), and the checkerboard decks use the default
   relative tolerance, which they may because they judge logic levels only.

Read bench voided by a wrong read
   With the amplifier's inputs exchanged (the planted fault), the read bench
   found no Q edge, and signoff voided the whole run because later lines used
   the failed measures. The bench then said nothing about the reads
   themselves. Each read's sixteen bits are now sampled before the next rising
   edge and counted by ``scripts/checker.py`` (``read_sequence``), and the
   access and margin figures are printed only when their edges were found.
   With the fault, the read bench at tt now gives 48 bit errors, every bit of
   the three reads (``signoff sim`` on a patched copy).

SA_EN fell late after the pulse
   In the first cut of the pulsed read timing SA_EN fell 0.43 ns after Q_EN at
   ss, because a minimum NOR stage drove a 1.8 um tap and the OAI211's single
   2 um PMOS had to raise the 13 um gate of the SA_EN driver. The stage
   before each tap is now 0.3 um and the OAI211 PMOS 4 um, which gives
   0.26 ns at ss.

Delay chain slowed precharge
   Nine NOR inputs of the new chain hung on READ_LATE1, which delayed it by 0.12 ns
   at ss. READ_LATE1 starts the trailing copy of PRE_N and CLKB, so precharge came
   later after every read. The chain now has its own complement inverter,
   CHAIN_CLEAR.

Latch pulse too short at ff
   Three pulse stages gave an 83 ps Q_EN pulse at ff, because the chain
   speeds up from ss to ff faster than the latch does. Five stages give
   146 ps at ff and 388 ps at ss. For the same reason ff, not sf, sets the
   decide count: eight stages put Q_EN 68 ps after the slowest decision at
   ff, about 40% of that decision.

Slow decision in the first drawn column
   The first layout read in 1.59 ns at ss on the column's own row (RWL15 to
   SA_OUT, limit 1.2 ns). OUTA, OUTB and DECN ran beside switching nets for
   about 20 um (SA_EN to OUTA 5.5 fF, DECN to OUTB 5.1 fF, and DECN is OUTB
   inverted, so its coupling is multiplied by the inverter's gain). The
   inverters now sit together at the well boundary so that DECN stays short,
   no opposing net runs beside OUTA and OUTB, and SA_EN and SA_OUT cross the
   amplifier on Metal4. The row is 1.18 ns at ss. Running OUTB on Metal4
   raised its wiring from 7.85 to 8.79 fF and a VDD shield under the pair
   gained 2 ps, so both were taken back.

Read bitline coupled to SA_EN
   In the first layout RBL ran beside SA_EN down the whole periphery and
   carried 31.5 fF, 7.9 fF of it to SA_EN. The precharge and restore moved
   next to the array so that RBL ends at the input pair, and the VDD strap
   went to Metal4. RBL now carries 17.7 fF of wiring.

NBL.a on the well ties
   A 0.3 um tall ntap1 gives a buried layer narrower than 1 um, and in the
   wide periphery well the tie's buried layer partly overlapped the one the
   rule deck derives from the well, leaving a notch. The well ties are
   0.52 um tall, which set the 2.68 um wordline pitch, and are centred in
   the periphery.

Q_EN before the extracted decision
   On the extracted column the amplifier decides about 1.7 times later than
   on the schematic (0.37 ns against 0.22 ns at tt, 0.64 ns against 0.37 ns
   at ss), because of the wiring on OUTA, OUTB and SA_EN. With the eight
   decide stages sized on the schematic, Q_EN opened 25 to 120 ps before the
   decision at every corner and closed only 68 ps after it at ff
   (read_late, ``signoff sim signoff/nerve_store.toml read_late --corner
   ss,ff,sf,fs``). Q did not glitch, but the margin of D3 was gone and T1
   was 68 ps away. Twelve and fourteen stages were tried on copies of the
   project: twelve opened Q_EN 9 ps after the decision at ff, fourteen 59 ps
   at ff, 147 ps at tt and 243 ps at ss, with the pulse still ending
   0.14 ns before CLK falls at ss. Fourteen were kept. The cost is access
   time (2.40 ns at ss) and the 250 MHz stretch row at the slow corners.

250 MHz at ss on the extracted column
   With six sense and fourteen decide stages the checkerboard at 250 MHz
   read 17 bits wrong at ss (``signoff sim signoff/nerve_store.toml
   checker_250 --corner ss,sf,fs``, extracted column; sf and fs read clean).
   Every wrong bit kept the Q of the read before: at a 2.0 ns high phase
   CLK fell before Q_EN had opened on the decision, so the latch never took
   it. The 200 MHz checkerboard with CLK high for 2.0 ns failed the same way
   (23 bits, ``make duty``). The SA_EN margin was 385 mV at ss and 335 mV at
   sf, far above the 60 mV row, so two sense stages were taken out: SA_EN
   comes about 0.15 ns earlier, access at ss fell from 2.40 to 2.25 ns, the
   margin is 205 mV at ss and 187 mV at sf, and Q_EN still opens 55 ps after
   the latest decision at ff (read and read_late at every corner). The
   250 MHz checkerboard then read clean at ss.

Energy bench missed the worst read
   The energy bench took the worst of four reads (a 0 or a 1 after a 0 or a
   1) and printed 2.94 pJ at tt, but none of them had the address move inside
   its own cycle, as it does when the next access goes to another row, and
   such a read takes more. Two reads were added, each of which changes row
   and every Q and is followed by a read of another row. The worst is now a
   read of 0 after a read of 1 on another row, 3.09 pJ at tt (``signoff sim
   signoff/nerve_store.toml energy --corner tt``, extracted column), against
   the limit of 5 pJ and the target of 3.5 pJ.

Supply stubs joined to a neighbour's gate
   The first spreading of control.sch put each body label on a stub 70
   units long, and where two devices stood 120 units apart the stub ended on
   the next device's gate wire: xschem tied SENSE_START, SENSE_END_N,
   READ_SELECT and Q_EN gates to a supply and exited 10. The devices were
   moved apart first, so that no stub end touches another net, and netgen
   then matched the new netlist uniquely against the old one.

Offset measured away from the read
   The first offset bench held RBL at each level from a DC source through
   about 13 kOhm and judged SA_OUT 1.6 ns after SA_EN. The kick at SA_EN
   recovered through the resistor and the restore lifted RBL by up to 38 mV,
   while a read floats RBL and closes the output latch about 0.9 ns after
   SA_EN. ``bench/offset.sp`` now precharges a floating RBL through the
   precharge device to each level and loads it with the drawn column's wire
   (17.7 fF then, 16.2 fF on the tiled column) and sixteen read ports. The control makes PRE_N, SA_EN and
   Q_EN, and a dout_latch takes the decision when Q_EN closes. The fifteen
   other amplifiers kick VREF down by about 15 mV at tt, so their input
   pairs, tails and SA_EN loads are in the bench as kit devices. On this
   bench the signed-off amplifier gave a trip point of -22.3 mV at tt and a
   sigma of 11.9 mV at ss over the locked row's 30 samples (against -7 mV
   and 9.98 mV before).

Read of 1 lost at fs
   At fs (fast NMOS, slow PMOS, 1.08 V, -20 C) a read of 1 failed once VREF
   was more than 50 mV above VDD - 0.20 V. With RBL and VREF near VDD the
   input pair draws a large tail current, and the slow 0.7 um diode loads
   and 1.6 um cross-coupled loads need most of the supply to carry it, so
   OUTA and OUTB both sat near 0.3 to 0.5 V and never regenerated. INV1's
   high trip point then read OUTB as a 0. The loads were widened to 1.0 and
   2.3 um at the same ratio and length, and a read of 1 then held up to
   106 mV above nominal at fs (the offset bench with RBL precharged to VDD
   and VREF stepped, schematic amplifier). With MN_KICK later sized on the
   extraction it holds up to 97 mV.

Restore on in every read
   The restore gate was a NAND of SA_EN and SA_OUT, and SA_OUT rests high,
   so RESTORE_N fell about 0.12 ns after SA_EN in every read and the restore
   fought a discharging cell at fs. The dummy inverter on OUTA became INVA,
   a copy of INV1, and the restore gate is now a NAND of SA_EN and INVA's
   output (DECA). OUTA falls only when the amplifier decides a 1, so the
   restore stays off through a read of 0 and OUTA and OUTB keep equal loads.
   Without the early restore's lift the nominal trip point at fs moved from
   +0.4 to +24.6 mV, which the wider loads brought to -12.1 mV.

Restore held the pair at balance
   With the restore gate as a NAND of DECA and SA_EN, a read of 0 near the
   trip point at fs and sf let both outputs fall to about 0.45 V (0.53 V at
   sf) before they parted. That is below INVA's high trip point, so DECA rose
   and the restore turned fully on in a read of 0. It lifted RBL by about
   70 mV, and the pair stayed at its common level until SA_EN fell. A third
   input from SA_OUT makes the gate a NAND3, so the restore needs OUTB high
   as well as OUTA low. At the same point RESTORE_N now dips to 0.16 V for
   about 50 ps while INV2 turns over, then stays high, and the outputs part.
   The trip point and the read-1 limit did not move.

Pulsed read timing
------------------

The output latches now open on a pulse. One leading-edge chain from RD_PH,
which starts at its own complement inverter CHAIN_CLEAR, gives SENSE_START (SA_EN) after 4
stages (6 when the timing was first built), LATCH_OPEN (Q_EN opens) 14 stages later, PULSE_END_N (Q_EN closes, falling) 5 stages after
that and SENSE_END_N 2 more. Q_EN is the NAND3 of LATCH_OPEN, PULSE_END_N and
CLK, and SA_EN the OAI211 of Q_EN, CLK, SENSE_START and the complement of SENSE_END_N,
so the amplifier tails conduct from SA_EN to just after the pulse, and CLK
falling during the pulse still ends Q_EN first and SA_EN after it. The
RD_PH driver is larger (OAI NMOS 4.0 um, PMOS 10.5 um). The review of this
change is in the design review (T1 to T3).

The sense count went from 8 to 6 because the SA_EN margin was 700 mV or
more at every corner on the schematic, and later to 4 on the extracted
column (see the failure "250 MHz at ss on the extracted column"). The decide count is set at ff, where the chain is
fastest against the decision. The pulse count is set by the latch at ff.
Figures of the slice at each corner with six sense and eight decide stages, schematic with
the first cut's wire loads (``signoff sim`` of read and read_late on a
private copy of the configuration, run while the column was being drawn).
The extracted column then needed fourteen decide stages (see the failures
above), and its figures are in the README:

.. list-table::
   :header-rows: 1

   * - Corner
     - Access (ns)
     - SA_EN margin (mV)
     - Decision (ns)
     - Q_EN opens after it (ns)
     - Pulse (ns)
     - Q_EN ends before CLK falls (ns)
   * - tt
     - 1.235
     - 885
     - 0.217
     - 0.139
     - 0.228
     - 1.30
   * - ss
     - 2.007
     - 746
     - 0.374
     - 0.229
     - 0.388
     - 0.53
   * - ff
     - 0.862
     - 956
     - 0.167
     - 0.068
     - 0.146
     - 1.67
   * - sf
     - 1.531
     - 713
     - 0.284
     - 0.155
     - 0.283
     - 1.01
   * - fs
     - 1.608
     - 823
     - 0.256
     - 0.226
     - 0.298
     - 0.93

Read access at ss grew from 1.80 to 2.01 ns on the schematic, since Q_EN
now waits for the slowest decision with margin. It stays far inside the 3.5 ns limit, and the
plan's 1.65 ns budget at ss is no longer met. The energy bench at tt
(schematic) gives 2.47 pJ for a read of 1 after a read of 0 (every Q rises),
the worst of its four cases, against 4.20 pJ with the old control on the
same bench. Figures on the extracted column are in the README.

Block budgets
-------------

Four of the plan's block budgets were missed by the first cut. After the
timing change (schematic, ``bench/sense_char.sp`` and ``bench/control_char.sp``,
with six sense stages; four are used now):

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Now
     - Why
   * - CLK to RD_PH, ss
     - 0.15 ns
     - 0.144 ns, met
     - Larger RD_PH driver.
   * - Amplifier decision, SA_EN to SA_OUT, ss
     - 0.35 ns
     - 0.395 ns, missed
     - The decision is set by the tail current of the amplifier, which is a
       switch on SA_EN. A 13 um SA_EN driver PMOS gained 8 ps for about 5 nA
       of leakage and was taken back. Q_EN now follows this decision with
       margin, so the miss costs access time and not data.
   * - Amplifier bias while SA_EN is high, tt
     - 40 uA
     - 63 uA, missed
     - The tail is a switch, so its current tracks the corner. The tails now
       conduct for about 0.75 ns at tt, so their energy (about 0.9 pJ) is
       inside the plan's 1.3 pJ share.
   * - Row decoder, RWL and control energy per read, tt
     - 0.8 pJ
     - 1.35 pJ, missed
     - The pulse adds seven chain stages, CHAIN_CLEAR, the OAI211 and a larger
       RD_PH driver (control 1.07 pJ, decoder 0.14 pJ, clock 0.14 pJ).
       Smaller SA_EN, Q_EN, CLKB and PRE_N drivers would meet it at the cost
       of timing. The whole read is within the limit and the stretch row.

Amplifier at every corner
-------------------------

Both reads must hold at every corner with VREF moved against them by 3 sigma
of that corner's offset, about the nominal run. The nominal run already holds
the systematic part of the offset, so the mean is not added again. The
amplifier keeps the PFOS topology: an NMOS pair on RBL and VREF, diode and
cross-coupled PMOS loads that regenerate, and an inverter on each output.
Six things changed against the signed-off amplifier:

.. list-table::
   :header-rows: 1

   * - Devices
     - Signed off
     - Now
     - Reason
   * - MP_LOADA, MP_LOADB
     - 0.7 / 0.2 um
     - 1.0 / 0.2 um
     - carry the fs tail current with RBL and VREF near VDD
   * - MP_CROSSA, MP_CROSSB
     - 1.6 / 0.2 um
     - 2.3 / 0.2 um
     - keep 2.3 times the diode load
   * - MP_INVA, MN_INVA
     - dummy gate load on OUTA
     - INVA, a copy of INV1, drives DECA
     - the restore waits for OUTA to fall, and OUTA and OUTB keep equal loads
   * - MP_NANDC, MN_NANDC
     - none (NAND of SA_OUT and SA_EN)
     - NAND3 of DECA, SA_OUT and SA_EN
     - the restore turns on only once OUTA has fallen and OUTB has not
   * - MN_TAIL
     - 0.3 / 0.2 um
     - 0.5 / 0.2 um
     - reads the drawn column in time at ss (the failure "Drawn column read
       late at ss")
   * - MN_KICK
     - 0.4 / 0.35 um
     - 0.15 / 0.13 um
     - sized on the tiled column's extraction, where it took the drawn trip
       point from -46.3 to -6.4 mV at tt (-6.4 mV at ss)

Note that fs is fast NMOS and slow PMOS (sf the reverse), both at 1.08 V and
-20 C. The read of 1 is hardest at fs, and the read of 0 at sf, where the
slow read stack develops RBL least by the time SA_EN rises.

Read budget
~~~~~~~~~~~

The control does not change: four sense stages set t_sense, fourteen decide
stages open Q_EN and five pulse stages close it. The nominal VREF stays at
VDD - 0.20 V. At fs the offset bench with RBL precharged to VDD reads a 1 up
to 97 mV of VREF above nominal (50 mV with the signed-off amplifier), which
holds the dip of RBL when the amplifiers switch and leaves 60 mV after
3 sigma (12.3 mV). At sf the SA_EN margin row (60 mV) holds down to about
VDD - 0.33 V. VDD - 0.20 V lies inside both with room. Moving it to the middle
(about VDD - 0.24 V) was weighed and not done, since the read of 1 keeps
enough margin on the extracted column (below) and every signed-off figure
and the datasheet's VREF range would move with it.

The budget lines come from ``bench/read_offset.sp`` on the slice with the
extracted column, VREF moved by 45 mV against each read, and from the read
bench at nominal VREF, both in the CI run of commit d68a28f (extracted
column with the 0.5 um tail and the NAND3 restore gate):

.. list-table::
   :header-rows: 1

   * - Corner
     - Read-1 dip (mV)
     - Read-1 margin, VREF + 45 mV (mV)
     - Read-0 margin, VREF - 45 mV (mV)
     - Bits wrong
     - SA_EN margin at nominal VREF (mV)
   * - tt
     - 105.5
     - 49.5
     - 338.2
     - 0
     - 382.3
   * - ss
     - 87.2
     - 67.7
     - 224.4
     - 0
     - 268.8
   * - ff
     - 124.3
     - 31.6
     - 407.0
     - 0
     - 452.1
   * - sf
     - 78.1
     - 76.6
     - 208.2
     - 0
     - 252.7
   * - fs
     - 95.2
     - 59.7
     - 340.7
     - 0
     - 384.7

The read-1 dip is VDD minus the lowest RBL from SA_EN to the end of the
latch pulse. The read-1 margin is that RBL minus the highest VREF over the
same window, and the read-0 margin is VREF minus RBL when SA_EN crosses half
supply. The SA_EN margin is read.sa_margin_mv. The read access is 1.373 ns
at tt, 2.241 ns at ss, 0.954 ns at ff, 1.715 ns at sf and 1.790 ns at fs,
and t_sense keeps its four stages. The dip grew from about 30 mV (0.3 um
tail, MN_KICK of 0.4 um) to 78 to 124 mV: the minimum MN_KICK lifts RBL
less, and the wider tail kicks it harder. The read of 1 at ff, where the
dip is largest, is the tightest case, with 31.6 mV left over the raised
VREF.

The fifteen load columns carry the amplifier of the schematic, drawn flat
in ``xschem/column_load.sch``, with wire loads taken from the tiled column's
extraction before the sense tile was last redrawn (OUTA and OUTB 7.8 and
6.9 fF there, 6.7 and 6.9 fF on the final layout). They have not been
taken again from the final extraction.

Rows with VREF moved
~~~~~~~~~~~~~~~~~~~~

read_one_offset and read_zero_offset in ``signoff/nerve_store.toml`` count the
bits read wrong in those two reads, at every corner. One shift of 45 mV
serves every corner. It is three times the 15 mV that the outside-CI row
offset_every_corner allows at every corner, so an offset that grows past the
shift's assumption fails that row.

VREF tolerance
~~~~~~~~~~~~~~

``make vref-tolerance`` runs the same two reads with VREF moved by 60, 80
and 100 mV (``bench/read_offset_vref.sp``, extracted column). For this change
only the 80 mV step was run, ``signoff sim signoff/nerve_store.toml
read_offset_vref --corner C --at vref_tolerance_v=0.08`` at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read of 1, VREF + 80 mV: bits wrong, margin (mV)
     - Read of 0, VREF - 80 mV: bits wrong, margin (mV)
   * - tt
     - 0, 89.4
     - 0, 218.2
   * - ss
     - 0, 96.1
     - 0, 123.8
   * - ff
     - 0, 89.7
     - 0, 269.5
   * - sf
     - 0, 98.2
     - 0, 105.8
   * - fs
     - 0, 91.3
     - 0, 228.8

These runs were made before the tail went to 0.5 um and before the sense
tile was redrawn with the NAND3 gate, on the tiled column with the NAND
restore gate and a 0.4 um MN_KICK, and have not been run again. The 60 and
100 mV steps were not run. On the final design the CI rows hold the reads
at 45 mV, where the read of 1 at ff keeps 31.6 mV, so the datasheet gives a
tolerance of 45 mV either way of VDD - 0.20 V.

Schematic redraw
----------------

The seven schematics of the column and the top levels were redrawn as wired
xschem schematics and then compared with the netlists of the Python writer
that they replace, before anything else changed. netgen (with the kit's
``ihp-sg13g2_setup.tcl``, which compares w and l of every MOS) found bitcell,
precharge, pfos_sense_amp, column, column_load, slice and nerve_store equal to
the old netlists, each uniquely matched, and also the slice and nerve_store
flattened to devices (1,653 and 3,378 devices). The device lines of the five
lower blocks were also equal as text, ng included, which netgen does not
compare. The column kept its three estimated wire loads for that comparison
and lost them in the next change, because the extraction now holds them.

write_driver, dout_latch, row_decoder and control were redrawn the same way,
and the Python writer (``xschem/gen``) was then removed. Their repeated gates
are leaf blocks of their own, each with a schematic and a symbol, netlisted as
a ``.subckt`` and listed in ``[library] cells`` of ``signoff/nerve_store.toml``
so that every deck gets them:

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
     - Used in
   * - data_latch
     - Transparent latch with its enable complement
     - write_driver (``xlatch``), dout_latch (``xlatch``)
   * - input_latch
     - Latch open while CLKB is high, with clocked keeper
     - control (``x_cs``, ``x_we``, ``x_a3`` .. ``x_a0``)
   * - predecoder
     - Two-input predecode gate
     - row_decoder (``xlo[3:0]``, ``xhi[3:0]``)
   * - rwl_driver, wwl_driver
     - NAND3 and wordline inverter
     - row_decoder (``xrwl[15:0]``, ``xwwl[15:0]``)
   * - delay_pair
     - Minimum inverter and NOR with CHAIN_CLEAR, two chain stages
     - control (``x_decide[5:0]``, ``x_pulse``)
   * - delay_tap
     - The same pair at 0.3 and 0.6 um, ending on a tap
     - control (``x_sense``, ``x_open``)

The latch nodes moved into the leaves, so the benches reach them one level
down: ``xcontrol.x_cs.store`` (and ``x_we``, ``x_a0`` .. ``x_a3``) in place of
``xcontrol.cs_x``, ``xdout<n>.xlatch.latch`` and ``xwrite<n>.xlatch.latch``
in place of ``xdout<n>.latch`` and ``xwrite<n>.latch``. ``latch_n`` and
``data_n`` stay on the block level. ``scripts/leak_ic.py`` and the probes of
``bench/control_char.sp`` use the new names, and ``make generated`` passes
with the regenerated ``bench/leakage_ic.inc``.

In control.sch the decide chain is the instance array ``x_decide[5:0]`` of
delay_pair followed by the tap ``x_open``, 2 stages a pair plus 2, so 14
stages. To shorten it by two stages, lower the range to ``x_decide[4:0]`` and
drop ``DECIDE5`` from the two bus labels beside the array (the input label
``DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1,SENSE_START`` and the output label
``DECIDE,DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1``). The count must stay even, so that LATCH_OPEN
stays a NOR output.

The control's inner nets carry whole-word names: CHAIN_CLEAR (RD_PH inverted,
which clears the timing chain), SENSE_STAGE2 and SENSE_START (the sense
chain), DECIDE1 to DECIDE5 and DECIDE (the decide chain), LATCH_OPEN,
PULSE_STAGE2 to PULSE_STAGE4 and PULSE_END_N (the latch pulse),
SENSE_END_STAGE and SENSE_END_N (the end of SA_EN), READ_SELECT and
WRITE_SELECT, READ_LATE1, READ_LATE2, READ_LATE_N, WRITE_LATE1, WRITE_LATE2
and WRITE_LATE_N (the trailing copies), READ_ACTIVE_N, CS_LATCHED_N,
WE_LATCHED, WE_LATCHED_N and A_LATCHED_N0 to A_LATCHED_N3. The leaves use
STORE, KEEP_P and KEEP_N (input_latch) and CLEAR (delay_pair, delay_tap).
Supply and body labels sit on short stubs clear of the device texts. After
the renaming and the spreading, netgen matched the control's netlist
uniquely against the one before (``netgen -batch lvs`` on control with its
leaves, the kit's setup file), so the circuit did not change.

The comparison needed the writer's netlists, which a clone does not hold,
so it was a one-time check. It concatenated the old and the new block
netlists and ran, for each block, ``netgen -batch source <block>.tcl`` with
``lvs "$old <block>" "$new <block>" ihp-sg13g2_setup.tcl``. For slice and
nerve_store it first ran ``flatten`` on both cells, so they were compared as
devices. The blocks were compared as cells, and netgen flattened the leaves,
which have no counterpart in the old netlists. Both netlists were also
flattened and their device lines (model, w, l, ng and m) compared as text,
because netgen does not compare ng. Every comparison passed after the last
change:

.. list-table::
   :header-rows: 1

   * - Cell
     - netgen
     - MOS
     - Wire loads
     - Device lines
   * - write_driver
     - Circuits match uniquely
     - 20
     - 0
     - equal
   * - dout_latch
     - Circuits match uniquely
     - 12
     - 0
     - equal
   * - row_decoder
     - Circuits match uniquely
     - 312
     - 8
     - equal
   * - control
     - Circuits match uniquely
     - 202
     - 0
     - equal
   * - slice, flattened
     - Circuits match uniquely
     - 1,701
     - 133
     - equal
   * - nerve_store, flattened
     - Circuits match uniquely
     - 3,426
     - 11
     - equal

The counts hold the column's schematic, not its extraction. The write bench
was run once after the change, ``signoff sim signoff/nerve_store.toml write
--corner tt --out build/signoff/write_tt``, and gave write_ns = 0.190 ns
(extracted column), as before.

The redraw of write_driver and dout_latch moved ``latch`` into the leaf
before the leakage deck's initial conditions followed it, so for one commit
``bench/leakage_ic.inc`` set ``.ic`` on nodes that no longer existed. The
generator now names the leaf's node, and ``make generated`` checks the deck
against it.

Crossings of the ranges
-----------------------

Each block's shortest bench was run once at slow and cold (ss, 1.08 V, -20 C)
and at fast and hot with low supply (ff, 1.08 V, 85 C), and the benches that
hold the kit's rppd and MIM (the VREF source) at the res and cap corner
opposite each MOS corner. The corners are in ``signoff/extra/crossings.toml``
and ``make crossings`` runs them all. Figures are schematic.

``signoff sim signoff/extra/crossings.toml bitcell_char sense_char
decoder_char offset snm --corner ss_cold,ff_hot_low --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
   * - Cell read current (uA)
     - 32.1
     - 49.9
   * - Write, WWL to flip (ns)
     - 0.35
     - 0.20
   * - Amplifier decision (ns)
     - 0.367
     - 0.254
   * - Amplifier bias (uA)
     - 37.2
     - 51.1
   * - Restore current at VREF (uA)
     - 2.90
     - 2.58
   * - RD_PH to RWL (ns)
     - 0.183
     - 0.131
   * - Wrong wordlines
     - 0
     - 0
   * - Offset, nominal (mV)
     - -7.8
     - -4.7
   * - Hold SNM, nominal (mV)
     - 486
     - 400

``signoff sim signoff/extra/crossings.toml offset sense_char --corner
ss_passives_fast,ff_passives_slow --samples 0``: with ss MOS and the fast
passives the nominal offset is -1.6 mV and the decision 0.392 ns; with ff MOS
and the slow passives -5.3 mV and 0.196 ns. Every block works at these
crossings.

The slice benches were run at the same crossings after the pulsed read
timing and the extracted column had landed (commit 9849d61, 24 December
2026, with six sense stages before the change of the failure "250 MHz at ss
on the extracted column"): ``signoff sim signoff/extra/crossings.toml control_char read write
--corner ss_cold,ff_hot_low --samples 0`` and ``signoff sim
signoff/extra/crossings.toml read --corner ss_passives_fast,ff_passives_slow
--samples 0``. read and write simulate the slice with the extracted column,
control_char the schematic of control and row_decoder:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
     - ss MOS, fast passives
     - ff MOS, slow passives
   * - Read access (ns)
     - 2.414
     - 1.428
     - 2.371
     - 1.022
   * - Bits read wrong (read_sequence)
     - 0
     - 0
     - 0
     - 0
   * - SA_EN margin (mV)
     - 403
     - 401
     - 404
     - 528
   * - Q_EN ends before CLK falls (ns)
     - 0.112
     - 1.112
     - 0.153
     - 1.513
   * - Write, WWL to flip (ns)
     - 0.323
     - 0.183
     - not run
     - not run
   * - CLK to RD_PH (ns)
     - 0.140
     - 0.100
     - not run
     - not run
   * - Control, decoder and clock energy per read (pJ)
     - 1.10
     - 1.10
     - not run
     - not run

The read at slow and cold is the slowest of all runs so far (2.414 ns
against the 3.5 ns limit), and its pulse ends 0.112 ns before CLK falls at
the 50% duty cycle. Every block works at these crossings.
The stretch row read_access_typical (2.0 ns) is printed as missed at
ss_cold and ss_passives_fast only because the crossings configuration
evaluates every row at its own corners; the specification holds that row at
tt.

Mismatch beyond the locked rows
-------------------------------

``signoff sim signoff/extra/mismatch.toml offset --corner tt,ss,ff,sf,fs -j 3``
(the offset half of ``make mismatch``) runs the offset bench with 30
mismatch samples at every corner. The bench reads in read conditions (see
the failure "Offset measured away from the read"), and the amplifier is the
one with 1.0 and 2.3 um loads, the NAND3 restore gate and the 0.3 um tail
(commit 429ccb5, schematic). The run has not been repeated with the 0.5 um
tail. With it, the locked row alone (ss, the same 30 seeds) gave a sigma of
11.9 mV around a mean of +22.2 mV in the CI run of commit d68a28f. The
table is the run with the 0.3 um tail:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Range (mV)
   * - tt
     - 20.8
     - 11.8
     - -5.9 to 44.1
   * - ss
     - 13.4
     - 11.4
     - -12.1 to 36.3
   * - ff
     - 10.1
     - 13.3
     - -22.3 to 24.6
   * - sf
     - 9.9
     - 10.6
     - -15.2 to 27.7
   * - fs
     - 23.5
     - 12.3
     - -5.9 to 49.6

One fs sample (18) did not reach an operating point in the run itself. The
MIM's 55 mOhm series resistor stalls the operating point at -20 C in some
samples, and a 1 TOhm shunt on every node (``.options rshunt=1e12``, now in
the bench) mends it without moving any other sample's trip point (fs sample
1 gave 30.86 mV both ways). Sample 18 was rerun that way from signoff's own
deck and gave 25.39 mV, which is in the fs row.

The offset is RBL minus VREF where the decision changes, so a positive mean
means that RBL must rise further above VREF for a 1. The mean is set by
MN_KICK, which is now sized on the tiled column's extraction. The schematic
has no wiring to kick RBL up, so its trip point sits about 10 to 25 mV above
VREF, while the drawn amplifier's is -6.4 mV at tt and ss. The mean is part
of the nominal run, so the read rows move VREF by 3 sigma only. The sigmas replace those of the first
offset bench (11.5, 10.6, 13.2, 8.7 and 24.5 mV at tt, ss, ff, sf and fs),
which held RBL through a resistor. The large fs figure of that bench came
from the stalled outputs of the failure "Read of 1 lost at fs": fs is fast
NMOS and slow PMOS, so the input pair draws a large current that the slow
loads cannot carry, and a small input difference left both outputs low.
The wider loads removed it. The specification holds the offset at ss and
1.08 V. The locked row (pfos_offset) draws the same seeds as this run, so
its figure at ss is the 11.4 mV above. It was not run again on its own
after the node shunt was added, which moved no sample that was checked.

The read bench under mismatch, ``signoff sim signoff/extra/mismatch.toml
read --out build/signoff/mismatch_read`` (the read half of ``make mismatch``),
run on 24 December 2026 at commit 9849d61, with six sense stages before the
change of the failure "250 MHz at ss on the extracted column", reads the slice with the extracted
column, ten mismatch samples at each of sf, ss and fs, with the seeds that
signoff gives each sample. It also printed the nominal read at every corner.
No bit was read wrong in any of the 30 samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits wrong
     - Access, worst (ns)
     - SA_EN margin, least (mV)
     - Q_EN ends before CLK falls, least (ns)
   * - sf
     - 0
     - 1.841
     - 294
     - 0.699
   * - ss
     - 0
     - 2.419
     - 343
     - 0.117
   * - fs
     - 0
     - 1.928
     - 466
     - 0.609

The same run's nominal reads gave access tt 1.463, ss 2.397, ff 1.013, sf
1.816 and fs 1.909 ns, and SA_EN margins of 501, 385, 548, 335 and 509 mV.
The tightest figure is at ss, where the output pulse ends 0.117 ns before CLK
falls in the worst sample.

After the sense count went from six to four, ``signoff sim
signoff/extra/mismatch.toml read --corner sf,ss,fs --out
build/signoff/mismatch_read`` was run again on 24 December 2026 on the
change that brought it (extracted column). 28 of the 30 samples ran and
read no bit wrong. Two samples at sf (3 and 6) gave no figure: the
operating point of the whole slice did not converge at -20 C (gmin and
source stepping both failed, ngspice "Transient op failed, timestep too
small, trouble with node vref"), so those two reads were not simulated.
Raising srcsteps and gminsteps to 200 on sample 3 did not help. This stays a
listed miss of the outside-CI run; the read at sf under mismatch is not
measured for those two samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples run
     - Bits wrong
     - Access, worst (ns)
     - SA_EN margin, least (mV)
     - Q_EN ends before CLK falls, least (ns)
   * - sf
     - 8 of 10
     - 0
     - 1.742
     - 178
     - 0.805
   * - ss
     - 10 of 10
     - 0
     - 2.279
     - 152
     - 0.269
   * - fs
     - 10 of 10
     - 0
     - 1.816
     - 257
     - 0.724

The stalled operating point of those two samples is the one that the
offset bench met at fs sample 18 (see the offset table above): node vref
carries the MIM, whose subcircuit puts a 55 mOhm resistor in series with
the capacitor, and without that capacitor the operating point converges.
With the new amplifier and the tiled column, samples 1 to 6 at sf were run
with a private copy of the read deck that adds ``.options rshunt=1e12``
(``signoff sim`` on a private configuration with ``--corner sf --samples
6``). Samples 1 to 4 and 6 read no bit wrong (access 1.696 to 1.748 ns,
SA_EN margin 176 to 230 mV), and sample 5 stalled at node vref in the same
way. Without the shunt on the same circuit (``signoff sim
signoff/extra/mismatch.toml read --corner sf --samples 3``) sample 3 reached
its operating point and read as before (access 1.737 ns), while sample 2
stalled. The stall therefore moves between samples with the circuit and the
shunt, and the shunt is not a mend for the slice. The cause is traced to
the MIM at vref, and the read decks keep no shunt. This stays a listed miss
of the outside-CI run.

The read under mismatch at fs with 100 samples (``signoff sim
signoff/extra/mismatch.toml read --samples 100 --corner fs -j 2``) was
started and stopped after 9 samples, since a sample takes about four
minutes. Those 9 samples read no bit wrong, with access 1.778 to 1.817 ns
and an SA_EN margin of 283 mV or more. The other 91 samples were not run,
so the 100-sample figure is still owed.

Shortest CLK high time
----------------------

``make duty`` (24 December 2026, with four sense stages, extracted column)
runs the read bench (``bench/read_duty.sp``) and then the checkerboard and
its inverse (``bench/checker_duty.sp``) at 200 MHz with the CLK high time
shortened in 0.1 ns steps, the time taken at half supply of the clock
source:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK high (ns)
     - Read bench, bits wrong
     - Checkerboard, bits wrong
   * - ss
     - 1.7
     - 31
     - not run
   * - ss
     - 1.8
     - 31
     - 31
   * - ss
     - 1.9
     - 0
     - 0
   * - ss
     - 2.0
     - 0
     - 0
   * - ff
     - 0.7
     - 32
     - not run
   * - ff
     - 0.8
     - 0
     - 31
   * - ff
     - 0.9
     - 0
     - 0
   * - ff
     - 1.0
     - 0
     - not run

The checkerboard reads clean with CLK high for 1.9 ns at ss and 0.9 ns at
ff, and fails 0.1 ns below each: these are the shortest high times at
200 MHz, to a step of 0.1 ns. At ff the read bench still reads at 0.8 ns
where the checkerboard does not, so the checkerboard, whose reads move every
Q, sets the figure. Below it, CLK falls before Q_EN opens on the decision
and Q keeps the value of the read before. With six sense stages the same
runs gave 2.0 ns at ss as the shortest clean read bench and 23 wrong bits in
the checkerboard at 2.0 ns.

Drawn column
------------

``layout/column.py`` draws the column as two tiles that abut, and a top cell
``column`` that places them and carries every label. The array tile
(``column_array``, 4.10 um by 43.10 um) holds the sixteen cells at the
2.68 um wordline pitch. The sense tile (``column_sense``, 4.10 um by
40.91 um) sits below it and holds the precharge and the amplifier. A bank
can stack further array tiles on the same sense tile, because every net
that tiles share reaches the tile edge on a set track:

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and track
     - Reaches
   * - RWL0 to RWL15, WWL0 to WWL15
     - Metal3, y = 0.435 and 0.845 um in each row (mirrored in odd rows)
     - left and right edges of the array tile
   * - RBL, WBL, WBLB
     - Metal2, x = 2.30, 0.26 and 3.83 um
     - bottom and top edges of the array tile
   * - VDDA, VSSA (cell supply and ground)
     - Metal4 at x = 2.73 (VDDA) and 3.35 um (VSSA), and Metal3 across every row
     - all four edges of the array tile
   * - VDD, VSS (well and substrate ties, periphery)
     - Metal4 at x = 1.40 (VDD) and 0.80 um (VSS)
     - bottom and top edges of the array tile, into the sense tile
   * - PRE_N, SA_EN, VREF and a VSS shield beside VREF
     - Metal3 across the sense tile at the gate of MP_PRECHARGE, MN_TAIL and MN_REF
     - left and right edges of the sense tile
   * - SA_OUT
     - Metal4 at x = 0.41 um
     - bottom edge of the sense tile

The cells' own supply and ground (VDDA, VSSA) are nets of their own, apart
from the periphery's VDD and VSS and from the ties, so that a later
retention footer does not lift the substrate. Each rail of the array stops
short of the left edge, and the tie of that boundary (a substrate tie under
a VSSA rail, a well tie under a VDDA rail) sits there on an island of
Metal1 with its own via stack up to the VSS or VDD line. Because the rails
of neighbouring columns no longer touch, VSSA and VDDA cross every row on
Metal3 as well. The schematic levels above the column (``column_load``,
``slice``, ``nerve_store``) and the decks that instantiate ``column`` or
``bitcell`` directly (``column_read``, ``model_column``, ``bitcell_char``,
``snm``) join VDDA to VDD and VSSA to VSS, so the generated slice decks need
no change (``make generated`` passes). The two bit cell decks give the same
figures as before the change at tt (schematic, ``signoff sim
signoff/nerve_store.toml bitcell_char --corner tt`` and ``snm --corner tt
--samples 0``): read current 59.34 uA, cell leakage 0.0330 nA, write
0.198 ns, hold SNM 483.1 mV.

Amplifier
~~~~~~~~~

The devices of the amplifier and the precharge stand in one column on the
left of the sense tile, and their sizes are kept in the table ``DEVICES`` at
the head of the sense tile's code, under the names of
``xschem/pfos_sense_amp.sch``. A chain that does not add up to the fingers
of the devices that it names stops the script. The amplifier drawn is the
one with the NAND3 restore gate (RESTORE_N = NAND of DECA, SA_OUT and SA_EN)
and MN_KICK of 0.15 um by 0.13 um. From the array down, the sense tile holds
five well sections:

.. list-table::
   :header-rows: 1

   * - Section
     - Devices, from the top
   * - n-well
     - well tie, MP_PRECHARGE, MP_RESTORE, well tie
   * - substrate
     - substrate tie, MN_KICK, MN_REF and MN_RBL, MN_TAIL
   * - n-well
     - well tie, MP_RESET, MP_LOAD, MP_CROSS, MP_INV1 and MP_INVA
   * - substrate
     - MN_INV1 and MN_INVA, MN_INV2, substrate tie, MN_NAND
   * - n-well
     - MP_INV2, MP_NAND, well tie

The drawing follows these rules:

- The input pair, the diode loads and the cross-coupled pair each put the
  OUTA and OUTB drains on inner diffusions of one chain, with a dummy at each
  end of the same diffusion, shorted to the chain's end net.
- The RBL gates of the input pair are joined in poly and take RBL at the top
  of the pair, so the RBL track ends there. MN_TAIL sits below the pair, so
  TAIL never runs beside RBL, and MN_KICK sits directly above the pair.
- VREF crosses the pair on Metal3 with a VSS shield between it and the RBL
  gates. SA_EN comes down the middle track on Metal4, equally far from OUTA
  and OUTB, and every SA_EN gate below the kick device takes it straight from
  that line.
- The inverters and the restore gate sit below the PMOS loads. OUTA and OUTB
  end at the gates of the first inverters, and DECA and DECN run beside them
  only across MP_INV1 and MN_INV1. DECN, SA_OUT and DECA reach the second
  inverter and the NAND3 in the lowest two sections, and SA_OUT leaves on
  Metal4 at the left edge.
- RESTORE_N climbs from the NAND3 to MP_RESTORE on Metal5 at the right. A
  Metal4 line under it joins the tie of the lower substrate section to VSS.
- The diffusion bars of OUTA and OUTB run to the same length.

Extracted wiring (``signoff extract signoff/column.toml column``, fF):

.. list-table::
   :header-rows: 1

   * - Net or pair
     - Signed-off column
     - Tiled column, first redrawn amplifier
     - Tiled column, inverters below the loads
   * - OUTA total
     - 6.65
     - 7.80
     - 6.69
   * - OUTB total
     - 7.85
     - 7.78
     - 6.87
   * - DECA total
     -
     - 6.96
     - 5.74
   * - DECN total
     -
     - 3.60
     - 3.37
   * - SA_OUT total
     -
     - 3.26
     - 4.67
   * - DECN to OUTA, DECA to OUTB
     -
     -
     - 0.67, 0.71
   * - TAIL to RBL
     - 1.44
     - 0.53
     - 0.53
   * - RBL total
     - 18.58
     - 16.22
     - 15.43
   * - SA_OUT to OUTB
     - 0.70
     - 0.11
     - 0.01

Results
~~~~~~~

The figures below come from the CI run of commit d68a28f (``.ci/run`` on a
clean clone, ``signoff run signoff/column.toml`` and ``signoff run
signoff/column_pair.toml``), on the extracted column with the 0.5 um tail.
The signed-off column (one tile, the first amplifier) is given beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Signed off
     - Now
   * - column_read, RWL15 to SA_OUT, ss / tt / ff / sf / fs (limit 1.2 ns)
     - 1.18 / 0.93 / 0.86 / 1.03 / 0.99 ns
     - 1.151 / 0.912 / 0.839 / 1.005 / 0.967 ns
   * - pair_read, the same read in each column of the abutted pair, ss / tt / ff / sf / fs
     - none
     - 1.177 / 0.928 / 0.849 / 1.022 / 0.989 ns
   * - offset_drawn, drawn minus schematic trip point, tt / ss / ff / sf / fs (limit 5 mV either way)
     - +22.7 mV at tt
     - -12.9 / -8.2 / -32.8 / -7.0 / -12.9 mV, missed
   * - area of the column and of the pair (LVS)
     - 342.9 um2
     - 344.4 and 688.9 um2
   * - DRC, LVS of the column and of the pair
     - column only
     - 0 errors, match, both

The column is 4.10 um by 84.01 um. The failures met on the way are in the
notes "Drawn column read late at ss" and those of the sense tile below.

Trip point of the drawn amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/offset_drawn.sp`` holds both amplifiers in the conditions of the
offset bench (RBL floating at a level set through the precharge device,
PRE_N, SA_EN and Q_EN from the control, the decision taken from an output
latch) and prints the drawn amplifier's trip point minus the schematic's
(``scripts/offset_drawn.py``). The drawn one is the extracted column with
its wordlines low and its own precharge held off. Its RBL is reached as
``xdrawn.rbl``. The schematic one gets the extracted RBL wire load (16.2 fF)
and sixteen read ports. Each measured read follows a read of 0 at -150 mV on
both, because a read of 1 leaves RBL at VDD through the restore and the
next precharge leaves it about 17 mV above its level, which made the two
bisections depend on their own histories. The row offset_drawn (within
5 mV either way, every corner) is open.

.. list-table::
   :header-rows: 1

   * - Layout and amplifier
     - tt
     - ss
     - ff
     - sf
     - fs
   * - signed-off layout, signed-off amplifier
     - +22.7
     -
     -
     -
     -
   * - redrawn amplifier, signed-off amplifier (bench without the read of 0 before each read)
     - -2.3
     - 0
     - -25
     - 0
     - -6.3
   * - redrawn, amplifier with DECA and wider loads, MN_KICK 0.4 um (``signoff run signoff/column.toml -j 2``)
     - -21.1
     - -18.8
     - -39.8
     - -16.4
     - -16.4
   * - NAND3 amplifier, MN_KICK 0.15 um, inverters below the loads (``signoff run signoff/column.toml -j 3``)
     - -18.8
     - -15.2
     - -38.7
     - -14.1
     - -15.2
   * - the same with the 0.5 um tail (CI run of d68a28f)
     - -12.9
     - -8.2
     - -32.8
     - -7.0
     - -12.9

Figures are offset_drawn_mv in mV from ``signoff sim signoff/column.toml
offset_drawn`` unless the row names the sign-off run. With the new amplifier the drawn trip point moves most
through the wire load on OUTA and OUTB (7.8 fF each): their common fall
after SA_EN is slower, so less of it couples onto RBL through the input
device and RBL stays higher than on the schematic (10 to 17 mV higher 0.1 to
0.4 ns after SA_EN at tt). Balancing the two totals to 0.02 fF and moving
DECA off the left edge left the figure at -21 to -29 mV at tt. At ff
neither amplifier regenerates fully near its trip point (OUTA and OUTB stay
near 0.72 V in a read 50 mV below VREF), so a read of 0 that is decided
late reads as 1, and intermediate layouts gave -25 to -100 mV there.

MN_KICK sized on the extraction: with the kit's minimum (0.15 um by
0.13 um) the drawn amplifier trips at -6.4 mV at tt and at ss, against
-46.3 mV with today's 0.4 um by 0.35 um and -24.0 mV with 0.2 um by 0.35 um
(``signoff sim signoff/column.toml offset_drawn --corner tt,ss -j 2``, with
the schematic and the device table edited on a copy). Those were the drawn
trip points, taken with the NAND2 schematic. With the NAND3 schematic on
both sides the schematic amplifier trips at +26.4 mV at tt and the drawn one
at +2.9 mV (-23.4 mV) with MP_INV2 beside MP_INV1, and -18.8 mV with
MP_INV2 in the lowest section, where SA_OUT no longer runs beside OUTB
(``signoff sim signoff/column.toml offset_drawn --corner tt -j 1``). The row
stays open.

Two columns abutted
~~~~~~~~~~~~~~~~~~~

``layout/column_pair.py`` places two columns at the 4.10 um pitch, flattens
them and gives each column's own nets (WBL, WBLB, RBL, SA_OUT and the probed
cell nodes) a side, ``_L`` or ``_R``. Every shared net keeps one name.
``signoff/column_pair.toml`` checks the pair by DRC and LVS against the
hand-drawn ``xschem/column_pair.sch``, an instance array of two columns that
share RWL, WWL, PRE_N, SA_EN, VREF, VDD, VSS, VDDA and VSSA. Its one bench,
``pair_read``, reads 0 on the left column beside a read of 1 on the right
one on the same RWL15, PRE_N, SA_EN and VREF, which reach the right column
only through the left column's tracks. Its rows are the read time (1.2 ns,
as column_read) and the drawn area of the pair (690 um2 or less, so that
abutment adds nothing). ``make rules`` runs the LU.b and wide-metal scripts
on the column and on the pair. With the NAND3 amplifier the sense tile is
40.56 um tall, and the pair's bounding box is 688.9 um2 (``signoff run
signoff/column_pair.toml -j 3``), so the area row has 1.1 um2 left. A
further well section in the sense tile would miss it.

Failures met while tiling
~~~~~~~~~~~~~~~~~~~~~~~~~

Well tie over the cell's PMOS
   A well tie of 0.52 um by 0.6 um put its buried layer over the edge of
   PU_Q, and LVS found eight pnpmpa devices and sixteen PMOS missing. The tie
   is 0.52 um by 0.52 um, whose buried layer stops short of the PMOS.

No room for a tie's Metal2 landing
   A tie in the middle of the rail, with the rail cut on both sides, needed
   a Metal2 pad of 0.144 um2 between the VSSA strap, RBL and the RWL gate
   pad, and there was none. The ties moved to the left end of each rail, the
   Metal2 VSSA strap was removed, and VSSA and VDDA cross every row on
   Metal3.

Dummy ties beside a gate pad
   A dummy at the top end of a chain tied to its inner diffusion, whose
   Metal1 came 0.17 um from the next gate's pad. Top dummies tie to the outer
   diffusion.

Inverter outputs beside their own inputs
   DECN beside OUTB and DECA beside OUTA (0.41 um apart) gave 1.5 fF of
   Miller load on each output, and column_read went to 1.37 ns at ss.
   Exchanged, each inverter output sits beside the other amplifier output,
   which gave 1.33 ns. Moving OUTA and OUTB to 1.48 and 2.30 um beside DECN
   gave 1.35 ns and was taken back.

DECA beside RBL
   DECA on Metal4 at the left edge ran over the RBL gate pads (0.68 fF) and
   rises as soon as OUTA starts to fall. It climbs on Metal5 at the right,
   which left 0.48 fF, most of it where DECA crosses RBL to reach the restore
   gate.

History in the offset measurement
   A bisection that reads each level right after the one before gave trip
   points that depended on whether the previous read was a 1 (RBL 17 mV
   above its level after the precharge). Each measured read now follows a
   read of 0 at a fixed level.

RESTORE_N on one track from top to bottom
   With the NAND3 below the loads, RESTORE_N took the same Metal2 track at
   the top and at the bottom of the tile, and the script drew it as one
   track beside OUTB (4.2 fF between the two, column_read 1.38 ns at ss).
   A track that leaves upwards at a lift now starts afresh below it, and
   RESTORE_N reaches MP_RESTORE only on Metal5.

Restore lift beside the substrate link
   The Metal4 pad of RESTORE_N's lift came 0.16 um from the end of the
   Metal4 line that joins the lower substrate tie to VSS (M3.b, M4.b). The
   lift sits below MN_NAND instead of above it.

SA_OUT beside DECN
   SA_OUT on the track beside DECN gave 1.1 fF between a rising and a
   falling node of the read of 0, and column_read 1.30 ns at ss. On the
   track beside DECA it gave 1.29 ns. SA_OUT is on the outer track, and
   MP_INV2 moved below the lower substrate section so that SA_OUT no longer
   runs beside OUTB.

Planted fault no longer applied
   After the amplifier was redrawn, ``tests/faults/sense_inputs_swapped.patch``
   no longer applied to ``xschem/pfos_sense_amp.sch``, and the slice would not
   have seen it anyway: the critical column is the extraction and the load
   columns now hold a flat copy of the amplifier. The patch was rewritten to
   exchange RBL and VREF at the input pair of both, and is aimed at
   read_zero_offset, whose deck is shorter than the read deck. On a patched
   copy the read at tt gave 15 bits wrong (``signoff sim
   signoff/nerve_store.toml read_offset --corner tt``), and the CI run of
   d68a28f caught it at every corner.

Drawn column read late at ss
   The first redrawn amplifier read in 1.33 ns at ss on the extracted column
   (column_read, limit 1.2 ns), and with the inverters and the NAND3 moved
   below the loads 1.29 ns. On that extraction column_read was simulated
   again with groups of wire capacitors taken out (ngspice on a copy of the
   run folder of ``signoff sim signoff/column.toml column_read --corner
   ss``): all of OUTB's wiring is worth 0.18 ns, of which OUTB to VDD and
   VSS (3.6 fF) is 0.08 ns and OUTB to OUTA 0.03 ns, DECN's wiring 0.10 ns
   and SA_OUT's 0.04 ns. OUTA's own load costs nothing, because a read of 0
   is decided by OUTB falling, DECN rising and SA_OUT falling. Moving OUTB
   next to the devices, or DECN to the middle track, gained nothing. The
   0.3 um tail of the schematic then set the pace: with the same extraction
   and only MN_TAIL changed in the netlist, the read took 1.174 ns at
   0.45 um and 1.117 ns at 0.6 um. MN_TAIL is now 0.5 um in the schematic,
   the load columns' copy and the layout. The tail draws 46 uA at ss and
   90 uA at tt (sense_char, schematic). column_read is now 1.151 ns at ss
   (CI run of d68a28f), and both reads with VREF moved by 45 mV stay clean
   at every corner (read_offset). The price is energy: the worst read at tt
   takes 3.90 pJ against 3.20 pJ with the 0.3 um tail, within the
   specification's 5 pJ but over the 3.5 pJ target, which it met before.
   Ending the tail current at the decision, or a layout that reads in time
   with a smaller tail, would win it back.

Planted fault
~~~~~~~~~~~~~

``tests/faults/sa_en_beside_rbl.patch`` places SA_EN's track in the logic
section of the sense tile at 2.71 um, beside RBL. LVS cannot see it. On the
first redrawn amplifier, where that track ran about 6 um from the NAND
gate to MN_KICK, a patched copy gave -82.0 mV against -21.1 mV on the
design (``signoff sim signoff/column.toml offset_drawn --corner tt``). With
the NAND3 below the loads the track serves MN_KICK alone and is much
shorter. The patch applies to the current script and has not been
simulated on it. It is not listed as a [[fault]] in
``signoff/column.toml``, because a fault must fail a check that passes
without it and offset_drawn is still open. ``tests/faults/rbl_via_missing.patch`` was rewritten
against the tiled script and still removes the RBL contact's Via1.

Neighbour coupling
------------------

``make coupling`` abuts two drawn columns at the 4.10 um pitch
(``layout/column_pair.py``, the same pair that signoff checks), extracts
capacitance only with Magic under the same settings that signoff uses, and
prints the coupling between the two read bitlines (``scripts/coupling.py``).
The shared nets keep one name, and only each column's own nets get a side.
On the tiled column it gave 0.053 fF between the two RBLs, against 16.2 fF
of wiring on each, 0.33% of the bitline (extracted; 0.054 fF and 0.31%
before the tiles). The wiring total leaves out the junction and gate
capacitance of the devices, so the true share is smaller still. RBL couples
nothing measurable to the neighbour's WBL and WBLB. With both neighbours
falling 0.4 V the droop is about 2.6 mV against the 150 mV read-1 margin.
The coupling is under 2% of the bitline, so the slice holds no capacitor
between neighbouring RBLs. The neighbours' write bitlines couple 6.6 fF to
each other (WBL of the right column to WBLB of the left one), which matters
only if they are ever left floating.

Real-number model
-----------------

``model/nerve_store.sv`` is a real-number SystemVerilog model of the whole
16 x 16 macro for Icarus (``iverilog -g2012``). It has the macro's ports, with
VREF, VDD and VSS as reals, and keeps the array as ``logic [15:0] mem
[0:15]`` (word address 0 to 15, bit b on D b and Q b), which a testbench
reaches as ``<instance>.mem`` to inject faults. It reads its parameters from
the file named by ``+params=FILE``, one ``name = value`` a line. A missing
file, a missing, repeated or unreadable parameter, or an unknown name stops
the simulation with ``$fatal``, because there are no defaults. The model
bench writes that file at each corner from its own block decks.

Equations
~~~~~~~~~

Every time below is taken from the rising edge of CLK at half supply, and
every term is measured between the same 50% points that the next term starts
from, so that the terms add up without counting a stage twice.

The input latches are transparent while CLK is low and close on the rising
edge. An input (CS, WE, A or D) that changes less than ``setup_ns`` before
the edge is latched as unknown. Each input has a hold flag (one for CS, one
for WE, one for each bit of A and of D), and a change less than ``hold_ns``
after the edge makes that input, or only those bits of A or D, unknown. The
flags are kept after every edge, a deselected one included, so a CS that
rises inside hold after a deselected edge starts an access that may or may
not happen. An access with an unknown CS or WE may or may not happen: a
read that may happen drives every Q unknown, and a write that may happen
leaves a bit of the word unknown only where D differs from it. An address
with unknown bits writes to every word that matches its known bits, and no
other word changes. D that moves after a read's edge does not touch the
read. A CLK low shorter than ``t_clk_low_ns`` before the edge spoils the
access, as an RBL short of precharge or an input latch that has not passed
its input would.

A read of word A sets each bit of Q at

    t_rd + t_sense + max(t_amp, t_decide) + t_q

where t_amp and t_q are those of the bit's value (``t_amp0_ns`` and
``t_q_fall_ns`` for a 0, ``t_amp1_ns`` and ``t_q_rise_ns`` for a 1). SA_EN
rises at t_rd + t_sense, and the cell is sampled then. Q_EN opens t_decide
after SA_EN and closes ``t_pulse_ns`` later, or when CLK falls if that comes
first. A bit becomes unknown (X) when

- it stores 0 and its bitline has not developed by SA_EN, that is when
  t_rwl + t_rbl is later than t_rd + t_sense,
- its decision (SA_EN + t_amp) comes after Q_EN closes,
- Q_EN closes, at the end of its pulse or ``t_close_ns`` after CLK falls,
  before the output latch has taken the bit, ``t_capture_ns`` after the
  later of the decision and Q_EN opening. This covers CLK falling before
  Q_EN opens and sets the shortest CLK high time,
- VDD is more than ``vdd_tolerance_v`` (0.02 V) from the corner's supply,
  VSS more than that from 0 V, or VREF outside ``vref_low_v`` to
  ``vref_high_v`` (VDD - 0.20 V within 50 mV), all sampled at the edge.

The VDD tolerance and the VREF window are choices of the model, not measured
ranges. Q holds between reads, as the output latches do, and is unknown
until the first read.

A write raises WWL at t_wr_ph after the edge and holds it until CLK falls.
The word takes D at t_wr_ph + t_write. If CLK falls first, the word becomes
unknown and the model prints a warning that gives the wordline time and the
write time. An unknown address writes every word unknown.

The standby current of the macro is the real ``leakage_current_a``, 256
times ``leak_per_bit_na``.

Parameters
~~~~~~~~~~

The bench runs three block decks of its own and the read deck, each
including ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The control deck
(``bench/model_control.sp``) holds control and row_decoder as schematics,
loaded as in the slice by sixteen column_load, sixteen write_driver, sixteen
dout_latch and the slice's wire loads, and is driven with the read bench's
clock and input timing. The column deck (``bench/model_column.sp``) reads
row 15 of two extracted columns at once, one storing 0 and one storing 1,
with fourteen column_load as the rest of the row. Its PRE_N, RWL15 and SA_EN
come through kit buffers whose delays it measures in a first run and takes
out in a second, so that the edges reach the columns at the control deck's
times. The bitcell deck is ``bench/bitcell_char.sp`` as it stands.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured
     - Deck
   * - t_rd_ns
     - CLK to RD_PH, later of the two reads
     - control
   * - t_sense_ns
     - RD_PH to SA_EN, later of the two reads
     - control
   * - t_decide_ns
     - SA_EN to Q_EN rising, later of the two reads
     - control
   * - t_pulse_ns
     - Q_EN high, shorter of the two reads
     - control
   * - t_q_fall_ns, t_q_rise_ns
     - Q_EN to Q15 at 10% (read of 0) and at 90% (read of 1), into a
       flip-flop input and 10 fF. SA_OUT is set before Q_EN opens
     - control
   * - t_rwl_ns
     - CLK to RWL15, later of the two reads
     - control
   * - t_wr_ph_ns
     - CLK to WWL15 in the write
     - control
   * - t_amp0_ns
     - SA_EN to SA_OUT falling, read of 0
     - column (extracted)
   * - t_amp1_ns
     - 0 while SA_OUT stays above half supply in the read of 1, otherwise
       SA_EN to its last rise
     - column (extracted)
   * - t_rbl_ns
     - RWL15 to RBL at VDD - 0.30 V, read of 0
     - column (extracted)
   * - t_write_ns
     - WWL to the cell's flip, later of both writes (``write_ns``)
     - bitcell
   * - leak_per_bit_na
     - standby of one column over 16, plus control, decoder, sixteen
       write drivers and sixteen output latches over 256
     - column, control
   * - t_capture_ns
     - Q_EN rising to the output latch node of bit 15 crossing half supply,
       later of the two reads
     - control
   * - t_close_ns
     - PULSE_END_N falling to Q_EN falling, read of 0, which stands for CLK
       falling to Q_EN falling through the same NAND3
     - control
   * - t_clk_low_ns
     - the later of two paths. Precharge: CLK falling to PRE_N falling, plus
       PRE_N falling to RBL back within 0.1 V of VDD after the read of 0
       (column deck), less CLK rising to PRE_N rising. Input latches: CLK
       falling to CLKB rising, plus CLKB rising to WE_LATCHED falling, less
       CLK rising to CLKB falling
     - control, column (extracted)

Setup (0.20 ns) and hold (0.10 ns) are the worst of ``make setup-hold`` on
the extracted column (A setup and D hold, both at ss), written by the bench
from constants in ``scripts/model_bench.py`` at every corner.

Model bench
~~~~~~~~~~~

``scripts/model_bench.py`` is the command of the bench ``model`` in
``signoff/nerve_store.toml``. It starts the read deck (``bench/read.sp``, the
slice with the extracted column) at once and runs the control, column and
bitcell decks one after the other beside it, one ngspice thread each, so
that no more than two simulations run at a time. It then writes
``nerve_store.params`` in ``$SIGNOFF_DIR``, runs the model in Icarus on the
read bench's sequence (``model/read_bench.sv``: write 1, read, write 0, read,
write 1, read on row 15, 200 MHz, inputs 0.5 ns after each edge), checks
that Q15 moves where the equation puts it, and prints the parameters, the
figures below and ``read_error_pct``. Access is CLK to Q15 at 90% of its
swing. The model's read of 0 is compared with the circuit's read of 0 and
its read of 1 with the circuit's read of 1 (``read0_error_pct`` and
``read1_error_pct``), each as the magnitude of the difference over the
circuit's figure, and ``read_error_pct`` is the worse. The bench also prints
the model's CLK to SA_EN time against the slice's (from the read deck's own
measures) and the model's development margin (SA_EN after RBL reaches
VDD - 0.30 V) against the slice's ``sa_en_margin_ns``. The bench exits
non-zero when a deck exits non-zero or prints an ngspice error, when a
figure is missing or not a number, when the model gives an unknown or wrong
Q. A parameter off by a factor of 2 moves the compared read by less than
the 15% of the limit (t_q_rise halved moves the read of 1 by 8% at tt,
t_amp0 doubled the read of 0 by 11%), so ``tests/test_model_bench.py``
halves and doubles t_q_rise and doubles t_amp0 on the tt figures and checks
that each moves the printed error by more than 4 points, while the unscaled
parameters stay within 3%.

For a command bench, ``$SIGNOFF_NETLIST`` holds exactly the cells listed in
its ``cell`` key and nothing else. With ``column`` in the list, the column
is its flat Magic extraction (the file says "column, extracted by Magic"
and holds 653 capacitors), and the other blocks are their schematics. Kit
cells that a deck uses (sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8,
sg13g2_nand2_1, sg13g2_dfrbpq_1) must be listed too, because signoff adds
them to a plain deck but not to a command's netlist. ngspice finds the
kit's ``.spiceinit`` through ``SPICE_USERINIT_DIR``, which signoff sets.

Results
~~~~~~~

``make params`` (ss), ``signoff sim signoff/nerve_store.toml model --corner
ff -j 1`` and ``signoff sim signoff/nerve_store.toml model --corner
tt,sf,fs -j 2``, 25 December 2026, at commit f6cdde6, with the read-by-read
comparison. Model figures are from the model, circuit figures from the
slice with the extracted column, and the parameters from the decks named
above (control and bitcell schematic, column extracted). The machine was
shared with three other users.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Read of 0, model (ns)
     - 1.338
     - 2.158
     - 0.945
     - 1.662
     - 1.721
   * - Read of 0, circuit (ns)
     - 1.355
     - 2.204
     - 0.952
     - 1.690
     - 1.748
   * - Read of 1, model (ns)
     - 1.329
     - 2.156
     - 0.931
     - 1.645
     - 1.722
   * - Read of 1, circuit (ns)
     - 1.370
     - 2.244
     - 0.951
     - 1.708
     - 1.786
   * - read0_error_pct
     - 1.29
     - 2.10
     - 0.79
     - 1.65
     - 1.55
   * - read1_error_pct
     - 3.00
     - 3.93
     - 2.10
     - 3.71
     - 3.58
   * - CLK to SA_EN, model (ns)
     - 0.589
     - 0.916
     - 0.437
     - 0.723
     - 0.741
   * - CLK to SA_EN, circuit (ns)
     - 0.602
     - 0.937
     - 0.445
     - 0.742
     - 0.762
   * - Development margin, model (ns)
     - 0.139
     - 0.164
     - 0.117
     - 0.121
     - 0.174
   * - Development margin, circuit (ns)
     - 0.110
     - 0.104
     - 0.098
     - 0.077
     - 0.142
   * - t_capture_ns
     - 0.124
     - 0.201
     - 0.086
     - 0.162
     - 0.153
   * - t_close_ns
     - 0.129
     - 0.206
     - 0.090
     - 0.158
     - 0.167
   * - t_clk_low_ns
     - 0.703
     - 1.098
     - 0.510
     - 0.871
     - 0.886
   * - Bench time, wall (min)
     - 4.4
     - 4.6
     - 3.9
     - 5.3
     - 4.9

The read of 1 is the worse at every corner, and the model is 1% to 4%
fast. The read deck, which runs beside the block decks, sets the bench's
time. The bench took 7.0 to 8.4 minutes of CPU a corner in these runs
(``time`` around each command), against about 4.4 minutes in CI. The control
deck's new measures (the output latch node, PULSE_END_N, CLKB and
WE_LATCHED) add saved nodes but no simulated time: the deck as it was and as
it is, run side by side at tt on the same netlists, took 172.7 and 175.5 s
of CPU and gave the same figures for every measure that both print.

At ss the model puts the shortest CLK high at t_rd + t_sense + t_decide +
t_capture - t_close = 1.785 ns, against the circuit's 1.8 ns failing and
1.9 ns clean (``make duty``), and at ff at 0.773 ns, against 0.8 ns failing
for the checkerboard (the read bench reads clean there) and 0.9 ns clean.
It puts the shortest CLK low at 1.098 ns at ss, against 1.0 ns failing and
1.2 ns clean (``make clk-low``), and at 0.510 ns at ff, where 0.7 ns reads
clean. The slice develops RBL more slowly than the block decks and opens
SA_EN 8 to 21 ps later, because RWL15 and SA_EN carry more load in the
slice than the control deck gives them. Neither enters the access, which
waits for Q_EN.

The parameters of the runs of 24 December 2026, which compared the later
read of each side and had no capture, close or CLK low terms, are below.
Their block figures are those of the runs above to within 2 ps.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - t_rd_ns
     - 0.090
     - 0.137
     - 0.069
     - 0.114
     - 0.112
   * - t_sense_ns
     - 0.498
     - 0.779
     - 0.368
     - 0.610
     - 0.629
   * - t_decide_ns
     - 0.518
     - 0.875
     - 0.340
     - 0.646
     - 0.697
   * - t_pulse_ns
     - 0.227
     - 0.386
     - 0.146
     - 0.283
     - 0.296
   * - t_amp0_ns
     - 0.338
     - 0.599
     - 0.254
     - 0.447
     - 0.403
   * - t_amp1_ns
     - 0
     - 0
     - 0
     - 0
     - 0
   * - t_q_fall_ns
     - 0.232
     - 0.367
     - 0.168
     - 0.292
     - 0.282
   * - t_q_rise_ns
     - 0.222
     - 0.364
     - 0.154
     - 0.275
     - 0.283
   * - t_rwl_ns
     - 0.264
     - 0.411
     - 0.199
     - 0.322
     - 0.329
   * - t_rbl_ns
     - 0.186
     - 0.341
     - 0.122
     - 0.281
     - 0.239
   * - t_wr_ph_ns
     - 0.615
     - 0.941
     - 0.467
     - 0.718
     - 0.763
   * - t_write_ns
     - 0.198
     - 0.344
     - 0.137
     - 0.307
     - 0.228
   * - leak_per_bit_na
     - 0.87
     - 0.98
     - 6.47
     - 0.63
     - 0.69
   * - Development before SA_EN (ns)
     - 0.139
     - 0.164
     - 0.117
     - 0.121
     - 0.174

The model is 1% to 4% fast at every corner. The decide chain is longer than
the amplifier's decision at every corner, so each read waits for Q_EN and
the access is t_rd + t_sense + t_decide + t_q. In the slice, RBL reaches
VDD - 0.30 V about 40 ps later after CLK than in the block decks at tt
(0.49 against 0.45 ns), which suggests that RWL15 carries more load in the
slice than the control deck gives it. That difference does not enter the
access, only the development margin.

The model's standby figure at ff (6.47 nA a bit) is 35% above the leakage
bench's 4.79 nA. The model adds standby currents of blocks taken at one data
state each (every cell of the column deck's other rows at 0, the output
latches and write drivers as the control deck leaves them), while the
leakage bench sets every storage node and takes the worst of three
patterns. The leakage row is judged on the leakage bench, and the model's
figure is only a model. Bringing it within 15% would take a standby deck of
the macro's own in the model bench, with every storage node set, which
costs about as much as the leakage bench (9 minutes at ff in CI), so the
datasheet says why the two differ instead.

Planted fault in the decide chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/decide_chain_short.patch`` cuts the decide chain from 14
stages to 4, the count of the sense chain. In ``xschem/control.sch`` it
turns the arrayed decide pairs ``x_decide[5:0]`` into one pair, so the chain
is that pair and the tap ``x_open``. Its [[fault]] entry expects
late_decision to fail, and the CI run of 17c82b8 caught it there
(``read_late`` at ff gave q_peak_pct = 100.1). The model bench was run on a
clone of commit f6cdde6 with the present patch applied and ``make netlist``
(``signoff sim signoff/nerve_store.toml model --corner tt,ff -j 2``, 25
December 2026). The figures that move are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - As built, tt
     - Patched, tt
     - As built, ff
     - Patched, ff
   * - t_decide_ns
     - 0.518
     - 0.154
     - 0.340
     - 0.093
   * - t_sense_ns
     - 0.498
     - 0.482
     - 0.368
     - 0.357
   * - Model bench
     - 3.00% error
     - exits 1, 16 unknown Q bits
     - 2.10% error
     - exits 1, 16 unknown Q bits

Every other parameter moves by 1 ps or less (at tt t_pulse_ns 0.227,
t_capture_ns 0.124, t_close_ns 0.129, t_amp0_ns 0.338; at ff 0.145, 0.086,
0.090 and 0.253). t_sense falls by 11 to 16 ps because CHAIN_CLEAR drives
one decide pair in place of six. At tt the patched read of 0 decides
0.338 ns after SA_EN and the output latch needs 0.124 ns more, while Q_EN
closes 0.154 + 0.227 = 0.381 ns after SA_EN, so the model makes the sixteen
bits of the read of 0 unknown. Before it had the capture time it read the
faulty macro as good at tt. At ff the read of 0 is taken at 0.253 + 0.086 =
0.339 ns, after Q_EN closes at 0.238 ns, and the read of 1, which decides
at SA_EN, is taken in time.

The self-test takes the slow corner's parameters from
``model/params/ss.params``. ``make params`` runs the model bench at ss and
copies its ``nerve_store.params`` there with a header that names the run and
the commit, and ``make generated`` (part of ``make test``) reads the
committed file with the bench's own reader and fails unless the file is
exactly what the bench writes from it.

Failures met
~~~~~~~~~~~~

- A capture time taken at 90% of the output latch node's swing (0.289 ns
  at ss, 0.161 ns at ff) made every read at ff unknown (48 unknown Q bits,
  the model bench exited 1): the node reaches 90% only after the 0.146 ns
  pulse has ended, and the latch's keeper finishes the swing. The capture is
  taken where the node crosses half supply (0.201 ns at ss, 0.086 ns at
  ff), and the read of 0 at ff is then taken 59 ps before Q_EN closes. At
  ss this puts the shortest CLK high at 1.785 ns, so the model reads a CLK
  high of 1.8 ns clean where the checkerboard fails. The slice opens Q_EN
  about 20 ps later than the block decks (SA_EN at 0.937 against 0.916 ns
  after CLK), because RWL15 and SA_EN carry more load there, which accounts
  for most of the difference. This is a known miss of the model, by less
  than 0.1 ns.
- The first shortest CLK low counted only the precharge (0.77 ns at ss),
  while the read bench fails every bit at 1.0 ns low. There the input
  latches open 0.91 ns after CLK falls (CLKB waits for the phase ends) and
  close 0.10 ns after the next edge, so they are open for 0.19 ns, and WE
  needs 0.29 ns to pass. The CLK low minimum is now the later of the two
  paths, 1.10 ns at ss from the control deck, between the circuit's failing
  1.0 ns and clean 1.2 ns.
- The first column deck run printed no SA_EN margin: ``v(vref)`` was not
  saved, ngspice printed "no such vector" and still exited 0. The deck now
  saves it, and the bench fails any deck whose log has an error line.
- The control deck took 148 s at tt with a 10 ps print step, which also
  bounds ngspice's internal step. A 50 ps step took 99 s but moved
  t_decide by 10 ps, and 20 ps is used (about 105 s).
- Icarus 13 kept only the last value when several ``fork ... join_none``
  blocks were started from one task frame, so only Q15 was ever set. The
  read now schedules each bit with a delayed nonblocking assignment.
- Icarus read ``string`` variables from ``$fscanf`` as empty and failed a
  ``case`` on strings, so the parameter names are read into vectors and
  compared with ``if``. ``edge`` is a keyword and cannot name a variable.

You run the model's own tests with ``make model`` (``tests/test_model.py``,
which also runs under ``make unit``). The bench's parsing, parameter file
and error are tested in ``tests/test_model_bench.py`` on inputs in
``tests/cases/model_*``.

March C- controller
-------------------

``rtl/march_c.sv`` runs March C- on the macro once with a solid background
and once with a checkerboard. The elements over addresses 0 to 15 are:
up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; down r0. A 0 of the
solid background is 0x0000 and a 1 is 0xFFFF. The checkerboard is the one
of the macro's checker bench: bit b of row r holds (r + b) mod 2 for a 0
(0xAAAA in even rows, 0x5555 in odd rows), and its inverse for a 1. A pass
takes 320 accesses, and done rises on the 323rd rising edge after the edge
that samples start: one edge registers the last read's q, one compares it
and one raises done.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The macro's CLK
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - start
     - input
     - Starts a pass at the next rising edge while busy is low
   * - cs, we, addr[3:0], data[15:0]
     - output
     - The macro's CS, WE, A0..A3 and D0..D15
   * - q[15:0]
     - input
     - The macro's Q0..Q15
   * - busy
     - output
     - High from start until the last read is compared
   * - done
     - output
     - Set at the end of a pass, cleared by the next start
   * - fail
     - output
     - Set by the first read that differs from its expected word
   * - fail_addr[3:0], fail_element[2:0], fail_background, fail_bits[15:0]
     - output
     - Address, element (0 to 5 in the order above), background (1 for the
       checkerboard) and differing bits of the first failing read

Every register is reset by rst_n without a clock, so no output is unknown
while reset is asserted (design review, finding W3). A pass continues after a
failure, and the fail outputs keep the first one.

Timing
~~~~~~

The macro closes its input latches at the rising edge of CLK, with a setup
of 0.20 ns and a hold of 0.10 ns at worst (ss, make setup-hold). The controller launches cs, we, addr and
data from flip-flops on the falling edge, so they settle 2.5 ns before the
macro's edge at 200 MHz and change 2.5 ns after it. Both windows are far
wider than the macro needs, and they do not depend on the setup and hold
that the model's parameter file states.

Q of a read is valid 2.3 ns after its rising edge at ss and holds until
the next read opens its output latches, which is at least 0.9 ns after the
next edge. The controller registers q on that next edge and compares the
registered word a cycle later. A first cut compared q straight from the
port and left 0.36 ns of setup slack at the slow corner, because the 16-bit
compare and the capture of the first failure sit behind the 2.3 ns input
delay. With q registered, the compare has a whole cycle, and the port path
is a buffer into one flip-flop.

Benches
~~~~~~~

``tb/march_c_tb.sv`` runs the controller against the model at 200 MHz
(5 ns, 50% duty) with the slow corner's parameter file. Each case resets the
controller, fills the model's array with unknowns, injects one fault and
runs a full pass. Array faults act on the model's storage through
hierarchical statements in the testbench, after every change of a word.
Address faults sit in a module of the testbench between the controller and
the macro. The model itself has no fault switch.

.. list-table::
   :header-rows: 1

   * - Case
     - Fault
     - Caught by
   * - fault_free
     - none
     - must pass with done high and fail low
   * - stuck_at_0
     - word 6 bit 3 stuck at 0
     - up r1,w0 at address 6, solid background, bits 0x0008
   * - stuck_at_1
     - word 9 bit 12 stuck at 1
     - up r0,w1 at address 9, solid background, bits 0x1000
   * - transition_rise
     - word 12 bit 7 can't rise
     - up r1,w0 at address 12, solid background, bits 0x0080
   * - transition_fall
     - word 3 bit 0 can't fall
     - down r0,w1 at address 3, solid background, bits 0x0001
   * - coupling_rise_0
     - a rise of word 2 bit 5 forces word 10 bit 5 to 0
     - down r1,w0 at address 10, solid background, bits 0x0020
   * - coupling_fall_1
     - a fall of word 13 bit 1 forces word 4 bit 9 to 1
     - down r0,w1 at address 4, solid background, bits 0x0200
   * - coupling_fall_last
     - a fall of word 4 bit 2 forces word 13 bit 2 to 1
     - down r0 at address 13, solid background, bits 0x0004, the only
       element that reads it
   * - address_alias
     - address 5 reaches word 4, and word 5 is never reached
     - up r0,w1 at address 5, solid background, bits 0xFFFF
   * - address_lost
     - address 11 reaches no word (CS is held low for it)
     - up r0,w1 at address 11, checkerboard, bits 0xFFFF

A case passes only with done high at exactly 323 cycles and, for a fault,
with fail high and the address, element, background and bits of the table.
Word 4 first falls in up r1,w0, and word 13's own r1,w0 then writes the
forced 1 away. In down r1,w0 word 13 is written 0 before word 4 falls, so
coupling_fall_last is seen only by the last element, down r0. A controller
that never compares the last element misses it, and one that raises done a
cycle early fails every case (both tried on a copy of ``rtl/march_c.sv``). Note that the solid
background does not see the lost address. Each read of it leaves Q as the
read before left it, and on the solid background that word is the one
expected, because consecutive reads of one element expect the same value.
The checkerboard's alternate rows expose it.

``tb/march_c_reset_tb.sv`` asserts rst_n at power-up with the clock stopped,
counts the output bits (49 in all) that are unknown under reset, starts a
pass and asserts rst_n again 150 cycles into it, between clock edges, then
releases reset and counts every output bit that becomes unknown at any
time through a whole pass. After the reset in the pass cs, we, busy, done,
fail, addr and data must be at their reset values, or the bench prints an
error line, which fails the bist bench. A controller whose launch registers
miss the asynchronous reset leaves cs high there and fails. A run that does
not finish stops the bench.

``scripts/bist.py`` synthesises the controller with Yosys (``read_slang``,
``synth``, ``check -assert``), runs both benches on the RTL and on the
netlist from synthesis, and prints ``failures`` (fault-free runs that failed
plus faults that were missed, over both) and ``unknown_outputs`` (over
both). It exits non-zero if a tool fails or a line of a log can't be read,
and ``--logs DIR`` judges logs without simulating, which its tests use.

After the flow, ``flow/run.sh`` also runs the routed netlist
(``6_final.v``) through the fault-free pass of ``tb/march_c_tb.sv`` in
Icarus, with the kit's cell models (``libs.ref/sg13g2_stdcell/verilog``)
and without delays, and ``scripts/bist.py --routed`` prints
``routed_failures``, the bist_flow bench's count of failing runs. A log that
holds any other case, or that is cut short, fails the bench.

The planted fault ``tests/faults/march_down_counts_up.patch`` makes every
element run up from address 0. The fault-free pass still passes, because a
good array reads the same in either order, but coupling_rise_0 is missed on
the RTL and on the netlist.

Flow
~~~~

``flow/run.sh`` runs the kit's ORFS flow (``$FLOW_HOME``, platform
ihp-sg13g2) on the controller with ``flow/config.mk`` and
``flow/constraint.sdc``, in an empty folder (``build/flow/orfs``, or the
run folder under signoff). ``scripts/flow_figures.py`` then reads the final
reports. The setup and hold slack are the worse of the final timing report
(``6_finish.rpt``, which rounds to 10 ps) and the final metrics
(``6_report.json``), which must agree within the rounding. The routing
violations are the DRC markers that the detailed router leaves
(``5_route_drc.rpt``, checked against the router's own count) plus the nets
that break the antenna rule after routing. A missing or unreadable report
fails the bench.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - 5 ns, uncertainty 0.10 ns for setup and 0.05 ns for hold
   * - Derate
     - 5%, early and late, on cells and nets
   * - Corners
     - CORNERS = slow fast (the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty)
   * - cs, we, addr, data
     - output delay 0.6 ns (setup) and -0.1 ns (hold)
   * - q
     - input delay 2.3 ns (max) and 0.9 ns (min)
   * - rst_n, start and the status outputs
     - 1.0 ns (max) and 0 ns (min), a fifth of the period
   * - Drivers and loads
     - sg13g2_buf_4 on the inputs, 10 fF on the outputs
   * - Repair margins
     - HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.05 ns
   * - Clock tree
     - CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100
   * - Repair after the tree
     - SKIP_CTS_REPAIR_TIMING = 1, and ``flow/post_cts.tcl`` sources the SDC
       again with the tree built, then repairs and legalises
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
       (``flow/make_tracks.tcl``), layer adjustment 0.3
       (``flow/fastroute.tcl``)
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - Floorplan
     - CORE_UTILIZATION 35, PLACE_DENSITY 0.60
   * - Synthesis
     - SYNTH_HDL_FRONTEND = slang, ABC_CLOCK_PERIOD_IN_PS 5000

Port delays count from the mean clock arrival at the controller's
registers (``at_mean_arrival`` of the sign-off tool's SDC helper), where the
macro's own CLK is taken to arrive. The ABC period is set in the
configuration because the platform reads it from a ``set clk_period`` line
or a literal ``-period``, and this SDC has neither.

The kit's minimal KLayout deck on the final GDS (``make -C $FLOW_HOME
DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow/orfs drc``, 12 s)
reports 15 items, every one a density rule of the active, poly and metal
layers. Those rules apply to the filled chip, not to a block of 170 um by
170 um, so they are not counted as routing violations.

Parameter file
~~~~~~~~~~~~~~

The bist bench reads ``model/params/ss.params``, the slow corner's
parameters as the model bench wrote them. The file is generated by ``make
params``, which runs ``signoff sim signoff/nerve_store.toml model --corner
ss`` and copies ``nerve_store.params`` of that run with a header that names
it. Run ``make params`` again whenever the blocks or the model bench
change, and commit the file.

Runs
~~~~

Each figure below is from the runs of 24 and 25 December 2026, on the model
(bist) or from the flow's own reports (bist_flow).

.. list-table::
   :header-rows: 1

   * - Command
     - Figures
     - Time
   * - ``make bist``, 25 December 2026
     - failures = 0, unknown_outputs = 0 (ten cases, done at 323 cycles in
       each, and the reset test with its reset in a pass, on the RTL and on
       the netlist, model)
     - 5 s
   * - ``make flow``, 25 December 2026
     - route_violations = 0, setup_slack_ns = 0.470, hold_slack_ns = 0.045,
       routed_failures = 0
     - 2.0 minutes on 2 cores
   * - The fault bench on a copy whose controller never compares the last
       element (no read of element 5 is marked for checking)
     - coupling_fall_last missed (first failure at address 13, element 2 of
       the checkerboard), misses = 1
     - 2 s
   * - The fault bench on a copy that raises done one cycle early (done on
       the registered last flag in place of the compared one)
     - every case missed or failed, done after 322 cycles, misses = 10
     - 2 s
   * - The reset bench on a copy whose launch registers have no
       asynchronous reset
     - the reset in the pass leaves cs high, an error line, which fails the
       bench
     - 1 s
   * - The bist bench on a copy with ``tests/faults/march_down_counts_up.patch``
       applied
     - failures = 2 (coupling_rise_0 missed on the RTL and on the netlist),
       bist_bench missed
     - 3 s
   * - The reset bench on a copy whose reset is synchronous (the reset term
       taken out of every sensitivity list)
     - unknown_outputs = 49, every output bit unknown until the first clock
       edge
     - 1 s

The routed block holds 434 cells, 83 of them flip-flops, in 7274 um2 of
cells on a 29111 um2 die (40.6% of the core). The worst setup path is the
release of rst_n into the falling-edge flip-flops (recovery, slow corner),
and the worst hold path is start into done at the fast corner, which the
flow repaired to its 0.05 ns margin. The macro's own ports have more room.
OpenSTA on the final database, with both corners, the final SDC and
placement parasitics, gives 2.23 ns of setup and 0.88 ns of hold slack on q,
and 1.22 ns of setup and 2.50 ns of hold slack on cs, we, addr and data. An
access at the specification's 3.5 ns limit, 1.2 ns later than the input
delay, would still leave about 1 ns on q.

Failures met
~~~~~~~~~~~~

Compare straight from the port
   The first flow run compared q as it arrived from the macro and left
   0.36 ns of setup slack at the slow corner. The compare now works on a
   registered copy of q (see Timing above).

Router stuck on one violation
   In the same first run the detailed router needed 27 iterations to clear
   one Metal3 spacing violation between clk and VDD. After the change above
   it finished in 4 iterations. The bench reads the router's final count,
   so a violation left behind fails it.

Verdicts padded by Icarus
   The fault bench printed a missed case as ``:   missed``, because Icarus
   pads the result of a conditional operator between two string literals to
   the longer one. The log parser refused the line, so the run failed
   rather than miscounting. The verdict is now assigned in an if statement.

RTL refused by read_verilog
   Yosys's own SystemVerilog reader rejected ``return`` in a function. The
   function now assigns its result to its name, so both read_slang (used by
   the bench and the flow) and read_verilog -sv accept the RTL.

Empty antenna report
   The flow writes its antenna report only when a net breaks the rule, so a
   clean run leaves the file empty. The count is taken from the router's log
   after the last check, and the file must still exist.

Setup, hold and CLK low time
----------------------------

``make setup-hold`` runs two generated decks on the slice with the
extracted column (``bench/setup.sp`` and ``bench/hold.sp``, from
``scripts/benchgen.py``). Each moves one input group at a time by the
parameter ``skew_ns`` toward the rising edge of CLK, while every other input
changes 0.5 ns after the edge as in the other benches. The A tests write
row 15 while A moves from row 14 (a wrong or doubled row shows in either
cell) and read row 15 right after a read of row 14. The D, WE and CS tests
write a level that the cell does not hold yet. Each deck prints the skew
at the macro's pins (input and CLK at half supply) and the errors of each
group. Figures are extracted column, 24 December 2026.

Setup (``setup --corner ss,ff``, skews at the pins):

.. list-table::
   :header-rows: 1

   * - Group
     - ss, passes at
     - ss, fails at
     - ff, passes at
     - ff, fails at
   * - A
     - 0.196 ns
     - 0.146 ns
     - 0.125 ns
     - 0.074 ns
   * - D
     - 0.039 ns
     - none run
     - 0.023 ns
     - none run
   * - WE
     - 0.045 ns
     - none run
     - 0.024 ns
     - none run
   * - CS
     - 0.045 ns
     - none run
     - 0.024 ns
     - none run

Only the read fails when A comes late: the newly addressed row's read
returns the old row's data, while the write in the same test stays in its
row. D, WE and CS pass at the shortest skew that was run. The setup is
within the plan's budget of 0.6 ns at ss.

The first hold deck let one failing test hide the next. When D moved too
soon, the cell already held the 1 that the WE test looked for, so WE showed
no error even with its input moving before the edge, and the CS test was
hidden the same way behind WE. The hold deck now writes the cell with plain
timing before each of the D, WE and CS tests, so each starts from the level
opposite to the one it checks. The setup deck needs no change, because in
every setup run the tests ahead of D, WE and CS wrote their rows
correctly.

Hold (``hold --corner ss`` and ``--corner ff``, the deck with the presets,
skews at the pins):

.. list-table::
   :header-rows: 1

   * - Group
     - ss, passes at
     - ss, fails at
     - ff, passes at
     - ff, fails at
   * - A
     - 0.061 ns
     - 0.022 ns
     - 0.037 ns
     - 0.007 ns
   * - D
     - 0.102 ns
     - 0.055 ns
     - 0.074 ns
     - 0.036 ns
   * - WE
     - 0.061 ns
     - 0.022 ns
     - 0.037 ns
     - 0.007 ns
   * - CS
     - 0.061 ns
     - 0.022 ns
     - 0.037 ns
     - 0.007 ns

D holds longest, because its latch sits in the write driver and closes on
CLKB, which the control makes from CLK and spreads to sixteen drivers. A,
WE and CS are latched in the control next to the CLKB driver. Hold is worst
at ss, not at ff as the plan expected, because it is the delay of CLKB
behind CLK. At ff it is within the plan's budget of 0.1 ns. The kit's
flip-flops have a clock-to-output delay well above 0.1 ns, so a flip-flop
that launches on the rising edge covers it at every corner.

CLK low time (``clk-low``, the read bench with a long high phase at
200 MHz): at ss the read bench reads clean with CLK low for 1.5 ns and
1.2 ns and fails every bit at 1.0 ns. At ff it reads clean at 1.5, 1.0 and
0.7 ns, the shortest step run. A shorter low phase precharges RBL less, so
the read access at ss grows from 2.25 ns at 2.5 ns low to 2.45 ns at 1.5 ns
and 2.75 ns at 1.2 ns.

VREF range
----------

``make vref`` runs the read bench (``bench/read_vref.sp``) with VREF moved
from VDD - 0.20 V by ``vref_shift_v`` at ss and ff (extracted column,
24 December 2026). The table gives the read bench's wrong bits and the
SA_EN margin, VREF minus RBL when SA_EN rises in the read of 0.

.. list-table::
   :header-rows: 1

   * - VREF shift (V)
     - ss, wrong bits
     - ss, SA_EN margin (mV)
     - ff, wrong bits
     - ff, SA_EN margin (mV)
   * - -0.50
     - 16
     - -294
     - 1
     - -126
   * - -0.40
     - 16
     - -195
     - 1
     - -26
   * - -0.35
     - 1
     - -145
     - 0
     - 24
   * - -0.30
     - 0
     - -94
     - 0
     - 74
   * - -0.25
     - 0
     - -44
     - 0
     - 124
   * - -0.20
     - 0
     - 6
     - 0
     - 174
   * - -0.15
     - 0
     - 56
     - 0
     - 224
   * - -0.10
     - 0
     - 105
     - 0
     - 275
   * - +0.10
     - 0
     - 306
     - 0
     - 471
   * - +0.12
     - 1
     - 326
     - 0
     - 489
   * - +0.15
     - 32
     - 355
     - 31
     - 517

Low VREF costs the read of 0 its margin. Below a margin of zero the read
still comes out right at ss, since RBL keeps falling after SA_EN and the
amplifier decides before the latch pulse closes, but that leaves nothing for
the amplifier's offset. High VREF costs the read of 1, whose bitline dips
by about 0.1 V when the amplifiers switch, so the reads fail 0.12 V above
nominal at ss. The range that reads correctly is VDD - 0.50 V to
VDD - 0.10 V at ss and VDD - 0.55 V to VDD - 0.08 V at ff. The SA_EN margin
of 60 mV that the sense_enable_margin row asks for holds down to about
0.14 V below nominal at ss.
