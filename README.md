# nerve-store

nerve-store is a 256-bit synchronous SRAM macro, 16 words by 16 bits, on IHP
SG13G2 with sg13_lv MOS only. It is the scratchpad of a wearable biosignal
DSP and runs from a 200 MHz clock over 1.08 to 1.32 V and -20 to 85 C. Each bit
is a plain 8T cell whose read port discharges a single-ended read bitline
(RBL). A positive-feedback op-amp sense amplifier (PFOS) compares RBL with the
bench reference VREF, and its decision drives a weak PMOS restore that holds an
undischarged bitline at full swing.

The clock sets all internal timing. While CLK is low the address and data
latches are transparent and every RBL is precharged. The rising edge closes
the latches and opens the access. When CLK falls, Q_EN falls first and the
output latches hold Q, then SA_EN falls, then the wordlines, and only then do
precharge and the latches open again, so nothing of one access reaches the
next.

```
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
```

## Results

The datasheet, `doc/datasheet.rst`, gives the macro's timing, supplies,
VREF range, leakage, energy and area for the user. The figures below come
from the run of `.ci/run` on a clean clone of commit d68a28f on 25 December
2026, which ran `signoff run` on `signoff/column.toml`,
`signoff/column_pair.toml` and `signoff/nerve_store.toml`. The verdicts were
SIGNOFF OPEN for the column (its own requirement offset_drawn is missed and
listed in `signoff/pending`), SIGNOFF PASS for the two-column array, and
SIGNOFF PASS for the macro. The run took 45 minutes on 8 cores and 307 CPU
minutes, more than the 210 CPU minutes within which it would finish in CI's
120 minutes on two cores. The two checkerboard benches took 156 of them. The slice and macro benches simulate the drawn
column as extracted by Magic (capacitance only) in the critical column,
with every other block and the fifteen other columns from their schematics;
signoff prints these figures "on the schematic" because those blocks have
no layout. "Extracted column" in the source column means this. The
testbench column names the bench, and "worst" is over the corners at which
the requirement is judged. Corners are the specification's: tt (1.2 V,
27 C), ss (1.08 V, 85 C), ff (1.32 V, 85 C), sf and fs (1.08 V, -20 C).

| Requirement | Limit | Result | Testbench | Source |
|---|---|---|---|---|
| Checkerboard and inverse, 200 MHz | 0 bit errors | 0 at tt, ss, ff, sf and fs | checker, slice | extracted column |
| Checkerboard and inverse, 250 MHz (target) | 0 bit errors | 0 at tt, ss, ff, sf and fs | checker_250, slice | extracted column |
| Read access, CLK to Q at 90% of swing | 3.5 ns or less, extracted column | 2.24 ns worst (ss); 1.37 tt, 0.95 ff, 1.72 sf, 1.79 fs | read, slice | extracted column |
| Read access at tt (target) | 2.0 ns or less, extracted column | 1.37 ns | read, slice, tt | extracted column |
| Write time, WWL to cell flip | 2.0 ns or less, extracted column | 0.32 ns worst (ss); 0.19 tt, 0.12 ff, 0.26 sf, 0.23 fs | write, slice | extracted column |
| Hold SNM, mean minus 3 sigma, 1.08 V | 100 mV or more | 371 mV worst (ff), 30 mismatch samples a corner | snm, bitcell | schematic |
| PFOS input offset sigma, ss, 1.08 V | 15 mV or less | 11.9 mV over 30 mismatch samples (mean +22.2 mV) | offset, pfos_sense_amp | schematic |
| Standby leakage per bit, ff, 1.32 V, 85 C | 12 nA or less | 5.09 nA, worst of all 0 (5.09), all 1 (4.23) and checkerboard (4.87) | leakage, nerve_store | extracted column |
| Energy per 16-bit read, tt | 5 pJ or less | 3.90 pJ, worst of six data and row cases (a read of 1 after a read of 0 on another row; 3.75 pJ for the same in one row, 3.49 pJ for a read of 0 after a read of 1 on another row, 3.34 pJ for a 0 after a 0 or a 1, 3.45 pJ for a 1 after a 1) | energy, slice | extracted column |
| Read energy for the worst data, tt (target) | 3.5 pJ or less | 3.90 pJ, missed (3.09 pJ with the signed-off amplifier and 3.20 pJ with the new one at a 0.3 um tail, `signoff sim ... energy --corner tt` outside CI; the 0.5 um tail that the column read needs costs the rest) | energy, slice | extracted column |
| Model read access against the extracted column, read by read | 15% or less at every corner | 4.17% worst (sf, read of 1, model 1.644 ns against 1.715 ns); 3.12 tt, 3.78 ss, 2.47 ff, 3.93 fs | model, blocks and slice | model against extracted column |
| March C- controller against the model, 200 MHz | 0 failures | 0 (fault-free pass and nine injected faults, done at exactly its cycle count, on the RTL and the netlist from synthesis) | bist | model |
| March C- reset test | 0 unknown outputs | 0, with a reset in the middle of a pass | bist | model |
| March C- controller through the kit's OpenROAD flow, 200 MHz | 0 violations, slack 0 or more | 0 violations, setup slack 0.47 ns, hold slack 0.045 ns (slow and fast corners, 5% derate); the routed netlist passes the fault-free run with the kit's cell models | bist_flow | routed controller |
| Four distinct words on the top level, 200 MHz (project requirement) | 0 bit errors | 0 at tt | words, nerve_store | extracted column |
| Write 1, read, write 0, read, write 1, read on the critical row (project requirement) | 0 bit errors | 0 at tt, ss, ff, sf and fs | read, slice | extracted column |
| Read of 1 with VREF raised 45 mV, and read of 0 with VREF lowered 45 mV (project requirements) | 0 bit errors | 0 at tt, ss, ff, sf and fs; RBL stays 31.6 mV or more above the raised VREF (ff) and 208 mV or more below the lowered one (sf) | read_offset, slice | extracted column |
| SA_EN margin, VREF minus RBL when SA_EN rises (project requirement) | 60 mV or more | 253 mV worst (sf); 382 tt, 269 ss, 452 ff, 385 fs | read, slice | extracted column |
| Q in a read of 0 after a read of 0, VREF moved by 3 sigma of offset (project requirement) | 10% of VDD or less | 0.087% worst (ff) | read_late, slice | extracted column |
| Column read, RWL at 50% to SA_OUT at 50%, read of 0 (project requirement) | 1.2 ns or less | 1.151 ns worst (ss); 0.912 tt, 0.839 ff, 1.005 sf, 0.967 fs | column_read, column | extracted column |
| Drawn amplifier's trip point against the schematic's (project requirement) | within 5 mV | missed: -12.9 tt, -8.2 ss, -32.8 ff, -7.0 sf, -12.9 fs mV, listed in `signoff/pending` | offset_drawn, column | extracted column against schematic |
| The same read in each column of two abutted columns (project requirement) | 1.2 ns or less | 1.177 ns worst (ss); 0.928 tt, 0.849 ff, 1.022 sf, 0.989 fs | pair_read, column_pair | extracted pair |
| Column and two-column array DRC, LVS and extraction | zero errors, a match | 0 errors, LVS match for both | signoff/column.toml, signoff/column_pair.toml | layout |

The four planted faults of the specification were caught in the same run:
the swapped amplifier inputs (`tests/faults/sense_inputs_swapped.patch`,
in the amplifier and in the load columns' copy of it) by read_zero_offset,
the Via1 of the read bitline contact left out of the bit cell
(`tests/faults/rbl_via_missing.patch`) by LVS of the column, a decide chain
of four stages in place of fourteen (`tests/faults/decide_chain_short.patch`)
by late_decision, and a down element of the controller that counts up
(`tests/faults/march_down_counts_up.patch`) by bist_bench. The short decide
chain also moves the model's t_decide from 0.518 to 0.154 ns at tt, and the
model bench then stops on 16 unknown Q bits (a run on a patched copy,
recorded in the design notes). A second layout fault,
`tests/faults/sa_en_beside_rbl.patch` (SA_EN's track beside RBL), is meant
for offset_drawn and is not yet a [[fault]] entry, because that requirement
is still missed. The drawn column is 4.10 um by 84.01 um (344.44 um2,
`layout/column.py`), drawn as an array tile and a sense tile that abut, and
the project's LU.b and wide-metal checks find no violation in it or in the
two-column array. The macro is not drawn yet, and its area is estimated
from the floorplan at about 16,000 um2.

Figures of runs kept outside CI (crossings of the ranges, mismatch beyond the
locked requirements, the shortest CLK high and low times, setup and hold, the VREF
range, neighbour coupling) are in `doc/design_notes.rst`, each with its
command and date.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, KLayout,
Magic and netgen, Icarus Verilog, Yosys and OpenROAD-flow-scripts in
`$FLOW_HOME`, Python 3 with NumPy, pytest and the klayout module (matplotlib
for `make plots`), and the project's sign-off tool `signoff`. Only a run
of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics, draws the column, and writes and reads the checkerboard and its inverse at 200 MHz at the typical corner, printing the bit errors |
| `make test` | Builds everything from source (netlists and the column's GDS), checks the committed generated files and the model's parameter file, checks that `make` draws the column before it simulates, runs the unit tests and the project's LU.b and wide-metal checks on the column, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | Draws the column into `build/gds/column.gds` and `doc/column_layout.png`, and the two-column array into `build/gds/column_pair.gds` |
| `make model` | Runs the Icarus tests of the real-number model alone |
| `make params` | Runs the model bench at ss and writes its parameters, with a header naming the run, to `model/params/ss.params` |
| `make crossings` | Runs each block's shortest bench at slow and cold, at fast and hot with low supply, and with the passives opposite the MOS corner |
| `make mismatch` | Runs the read bench with ten mismatch samples at sf, ss and fs, and the offset bench with thirty at every corner |
| `make duty` | Runs the read bench and then the checkerboard at 200 MHz at ss and ff with shortened CLK high times |
| `make clk-low` | Runs the read bench at 200 MHz at ss and ff with shortened CLK low times |
| `make setup-hold` | Moves each input group toward the rising edge at ss and ff and prints the errors of a write and read-back |
| `make vref` | Runs the read bench at ss and ff with VREF moved from VDD - 0.20 V |
| `make vref-tolerance` | Runs the reads of 1 and 0 with VREF moved up and down by 60, 80 and 100 mV at every corner |
| `make plots` | Runs the extracted read at tt, the butterflies at ff and the offsets at ss under mismatch, and draws the datasheet's plots (needs matplotlib) |
| `make coupling` | Extracts two abutted columns and prints the coupling between their read bitlines |
| `make bist` | Runs the March C- controller against the model in Icarus, with injected faults and the reset test, and prints failures and unknown outputs |
| `make flow` | Runs the kit's OpenROAD flow on the controller in `build/flow` and prints routing violations and the worst setup and hold slack |

Crossings, mismatch, duty, CLK low, setup and hold, VREF, plots and coupling are kept out of CI, and their results are in `doc/design_notes.rst`. The benches of `make bist` and `make flow` also run in CI as part of `signoff run`.

`.ci/run` installs what the tests use and calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | Clock. The rising edge samples A, D, WE and CS and starts the access |
| CS | input | Chip select, active high |
| WE | input | Write enable, active high |
| A0..A3 | input | Word address (A3 is the MSB) |
| D0..D15 | input | Write data |
| Q0..Q15 | output | Read data, held until the next read |
| VREF | analog input | Sense reference, VDD - 0.20 V through 1 kOhm, held within 45 mV |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The hand-drawn xschem schematics and symbols, one block a file, with the leaf blocks that the larger blocks array (data_latch, input_latch, predecoder, rwl_driver, wwl_driver, delay_pair, delay_tap) |
| `model/` | `nerve_store.sv`, the real-number SystemVerilog model, `nerve_store_words.sv`, the same with bussed ports for the testbenches, `read_bench.sv`, the read sequence that the model bench runs on it, and `params/ss.params`, the slow corner's parameters for the self-test |
| `layout/` | `column.py`, the KLayout script that draws the column as an array tile and a sense tile, and `column_pair.py`, which abuts two columns for the two-column LVS and the coupling extraction |
| `rtl/` | `march_c.sv`, the March C- controller |
| `tb/` | The controller's Icarus testbenches, with fault injection and the reset test |
| `flow/` | The controller's OpenROAD flow: `run.sh`, `config.mk`, the SDC and the track and post-CTS scripts |
| `bench/` | ngspice testbenches. The slice decks are generated by `scripts/benchgen.py`, the leakage deck's initial conditions by `scripts/leak_ic.py`, and the rest are written by hand |
| `scripts/` | Netlisting, bench generators, the measurements that post-process benches, and the project's LU.b and wide-metal checks |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list; `signoff/extra/` holds the configurations of the runs kept outside CI |
| `tests/` | Unit tests of the measurements and checks, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | The datasheet, the design notes and the design review, with the datasheet's plots |
