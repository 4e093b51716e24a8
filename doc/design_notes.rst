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
   Nine NOR inputs of the new chain hung on RDT1, which delayed it by 0.12 ns
   at ss. RDT1 starts the trailing copy of PRE_N and CLKB, so precharge came
   later after every read. The chain now has its own complement inverter,
   RD_C.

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

Pulsed read timing
------------------

The output latches now open on a pulse. One leading-edge chain from RD_PH,
which starts at its own complement inverter RD_C, gives RD_D (SA_EN) after 4
stages (6 when the timing was first built), QS (Q_EN opens) 14 stages later, QE (Q_EN closes) 5 stages after
that and QE_LATE 2 more. Q_EN is the NAND3 of QS, the complement of QE and
CLK, and SA_EN the OAI211 of Q_EN, CLK, RD_D and the complement of QE_LATE,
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
     - The pulse adds seven chain stages, RD_C, the OAI211 and a larger
       RD_PH driver (control 1.07 pJ, decoder 0.14 pJ, clock 0.14 pJ).
       Smaller SA_EN, Q_EN, CLKB and PRE_N drivers would meet it at the cost
       of timing. The whole read is within the limit and the stretch row.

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
     - Minimum inverter and NOR with RD_C, two chain stages
     - control (``x_decide[5:0]``, ``x_pulse``)
   * - delay_tap
     - The same pair at 0.3 and 0.6 um, ending on a tap
     - control (``x_sense``, ``x_qs``)

The latch nodes moved into the leaves, so the benches reach them one level
down: ``xcontrol.x_cs.x`` (and ``x_we``, ``x_a0`` .. ``x_a3``) in place of
``xcontrol.cs_x``, ``xdout<n>.xlatch.latch`` and ``xwrite<n>.xlatch.latch``
in place of ``xdout<n>.latch`` and ``xwrite<n>.latch``. ``latch_n`` and
``data_n`` stay on the block level. ``scripts/leak_ic.py`` and the probes of
``bench/control_char.sp`` use the new names, and ``make generated`` passes
with the regenerated ``bench/leakage_ic.inc``.

In control.sch the decide chain is the instance array ``x_decide[5:0]`` of
delay_pair followed by the tap ``x_qs``, 2 stages a pair plus 2, so 14
stages. To shorten it by two stages, lower the range to ``x_decide[4:0]`` and
drop ``DEC5`` from the two bus labels beside the array (the input label
``DEC5,DEC4,DEC3,DEC2,DEC1,RD_D`` and the output label
``DECIDE,DEC5,DEC4,DEC3,DEC2,DEC1``). The count must stay even, so that QS
stays a NOR output.

You can repeat the comparison with ``make redraw-compare`` while
``build/old_netlist`` holds the writer's netlists (``make clean`` removes
them). It runs ``scripts/redraw_compare.py``, which concatenates the old and
the new block netlists and runs, for each block,
``netgen -batch source <block>.tcl`` in ``build/redraw`` with
``lvs "$old <block>" "$new <block>" ihp-sg13g2_setup.tcl``. For slice and
nerve_store the script first runs ``flatten`` on both cells, so they are
compared as devices. The blocks are compared as cells, and netgen flattens
the leaves, which have no counterpart in the old netlists. The script also
flattens both netlists itself and compares the device lines (model, w, l, ng
and m) as text, because netgen does not compare ng. Every comparison passed
after the last change:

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

``signoff sim signoff/extra/mismatch.toml offset --corner tt,ss,ff,sf,fs``
runs the offset bench with 30 mismatch samples at every corner (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Range (mV)
   * - tt
     - 11.5
     - -29.7 to 14.7
   * - ss
     - 10.6
     - -23.4 to 17.8
   * - ff
     - 13.2
     - -32.2 to 19.7
   * - sf
     - 8.7
     - -30.3 to 5.3
   * - fs
     - 24.5
     - -10.3 to 94.7

The specification holds the offset at ss and 1.08 V, where it is met. At fs
(slow NMOS, fast PMOS, -20 C) the sigma is 24.5 mV around a mean of +25 mV,
because the input pair runs at its smallest overdrive there. This is recorded
as a failure of the 15 mV figure at fs, not a miss of the specification's row.
A positive offset moves the trip point toward VDD, so it eats into the read-1
margin of 200 mV and not the read of 0. The read bench under mismatch
therefore also runs at fs (below). The seeds of this run differ from those of
the locked row, which gives 9.98 mV at ss in CI.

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

Neighbour coupling
------------------

``make coupling`` abuts two drawn columns at the 4.10 um pitch
(``layout/column_pair.py``), extracts capacitance only with Magic under the
same settings that signoff uses, and prints the coupling between the two
read bitlines (``scripts/coupling.py``). The run of 24 December 2026 gave
0.054 fF between the two RBLs, against 17.7 fF of wiring on each, 0.31% of
the bitline (extracted). The wiring total leaves out the junction and gate
capacitance of the devices, so the true share is smaller still. RBL couples
nothing measurable to the neighbour's WBL and WBLB. With both neighbours
falling 0.4 V the droop is about 2.5 mV against the 150 mV read-1 margin.
The coupling is under 2% of the bitline, so the slice holds no capacitor
between neighbouring RBLs. The neighbours' write bitlines couple 6.6 fF to
each other (WBL of one column to WBLB of the next), which matters only if
they are ever left floating.
