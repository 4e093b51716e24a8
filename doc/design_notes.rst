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

Budgets missed by the first cut
-------------------------------

Every row of the specification that is built is met, but four of the plan's
block budgets are not. They are kept here so that the corner work can take
them up. Figures are from the block characterisation decks
(``bench/sense_char.sp``, ``bench/control_char.sp``), schematic.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - First cut
     - Effect
   * - Amplifier decision, SA_EN to SA_OUT, ss
     - 0.35 ns
     - 0.394 ns
     - In the block decks Q_EN rises 0.361 ns after SA_EN at ss, 33 ps
       before this decision. In the slice at ss, on the bitline of the
       critical cell, SA_OUT crosses half supply 2 ps before Q_EN rises, and
       Q held 0 (peak 0.9 mV) through a second read of 0: the margin is
       nil, not negative. That check was a copy of the energy bench run by
       ngspice at ss outside CI. Read access at ss is 1.80 ns.
   * - Amplifier bias while SA_EN is high, tt
     - 40 uA
     - 63 uA (93 uA at ff)
     - The tail is a switch, so its current tracks the corner. Read energy at
       tt is 3.19 pJ against the 5 pJ limit.
   * - CLK to RD_PH, ss
     - 0.15 ns
     - 0.18 ns
     - A wider RD_PH driver costs 15 nA of leakage at ff for 20 ps.
   * - Row decoder, RWL and control energy per read, tt
     - 0.8 pJ
     - 1.20 pJ
     - Mostly the SA_EN, Q_EN, CLKB and PRE_N loads; within the limit overall.
