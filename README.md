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

Every figure below comes from one run of `signoff run
signoff/nerve_store.toml`, made by `.ci/run` on a clean clone on 24 December
2026: a transistor-level simulation of the schematics with the kit's
estimated wire loads, since no layout is drawn yet. The bench
column names the testbench in `bench/`, and "worst" is over the corners that
the row lists. Corners are those of the specification's limits file: tt
(1.2 V, 27 C), ss (1.08 V, 85 C), ff (1.32 V, 85 C), sf and fs (1.08 V, -20 C).

| Row | Limit | Result | Bench and corners | Source |
|---|---|---|---|---|
| Checkerboard and inverse, 200 MHz | 0 bit errors | 0 at tt, ss, ff, sf and fs | checker, slice | schematic |
| Checkerboard and inverse, 250 MHz (stretch) | 0 bit errors | 0 at tt, ss, ff, sf and fs | checker_250, slice | schematic |
| Read access, CLK to Q at 90% of swing | 3.5 ns or less, extracted column | 1.80 ns worst (ss); 1.12 tt, 0.81 ff, 1.39 sf, 1.43 fs | read, slice | schematic |
| Read access at tt (stretch) | 2.0 ns or less, extracted column | 1.12 ns | read, slice, tt | schematic |
| Write time, WWL to cell flip | 2.0 ns or less, extracted column | 0.18 ns worst (ss); 0.11 tt, 0.08 ff, 0.15 sf, 0.13 fs | write, slice | schematic |
| Hold SNM, mean minus 3 sigma, 1.08 V | 100 mV or more | 373 mV worst (ff), 30 mismatch samples a corner | snm, bitcell | schematic |
| PFOS input offset sigma, ss, 1.08 V | 15 mV or less | 9.98 mV over 30 mismatch samples | offset, pfos_sense_amp | schematic |
| Standby leakage per bit, ff, 1.32 V, 85 C | 12 nA or less | 4.74 nA (all 0 worst; all 1 3.88, checkerboard 4.52) | leakage, nerve_store | schematic |
| Energy per 16-bit read of 0, tt | 5 pJ or less | 3.19 pJ | energy, slice | schematic |
| Four distinct words on the top level, 200 MHz (the project's own row) | 0 bit errors | 0 at tt | words, nerve_store | schematic |
| Write 1, read, write 0, read, write 1, read on the critical row (the project's own row) | 0 bit errors | 0 at tt, ss, ff, sf and fs | read, slice | schematic |
| Model read access against the extracted column | 15% or less | not built yet | model | model |
| March C- controller rows (bench, reset, routing, slack) | as the limits file | not built yet | bist, bist_flow | model |

The read and write rows are the specification's figures for the extracted
column. No column is drawn yet, so they are met on the schematic only, and
the extracted figures are still to come.

Rows that are not met yet, and parts not built yet, are listed in
`signoff/pending`, which `make test` prints.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, KLayout,
Magic and netgen, Python 3 with NumPy, pytest and the klayout module, and
the project's sign-off tool `signoff`. Only a run
of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics and writes and reads the checkerboard and its inverse at 200 MHz at the typical corner, printing the bit errors |
| `make test` | Builds everything from source (schematics, netlists and the column's GDS), checks the committed generated files, runs the unit tests and the project's LU.b and wide-metal checks on the column, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | Draws the column into `build/gds/column.gds` and `doc/column_layout.png` |
| `make crossings` | Runs each block's shortest bench at slow and cold, at fast and hot with low supply, and with the passives opposite the MOS corner |
| `make mismatch` | Runs the read bench with ten mismatch samples at sf, ss and fs, and the offset bench with thirty at every corner |
| `make duty` | Runs the read bench and then the checkerboard at 200 MHz at ss and ff with shortened CLK high times |
| `make coupling` | Extracts two abutted columns and prints the coupling between their read bitlines |

The last four are kept out of CI, and their results are in `doc/design_notes.rst`.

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
| VREF | analog input | Sense reference, VDD - 0.20 V through 1 kOhm |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The xschem schematics and symbols. bitcell, precharge, pfos_sense_amp, column, column_load, slice and nerve_store are drawn; write_driver, dout_latch, row_decoder and control are still generated by `xschem/gen/generate.py` from one Python description a block |
| `layout/` | `column.py`, the KLayout script that draws the column, and `column_pair.py`, which abuts two of them for the coupling extraction |
| `bench/` | ngspice testbenches. The slice decks are generated by `scripts/benchgen.py`, the leakage deck's initial conditions by `scripts/leak_ic.py`, and the rest are written by hand |
| `scripts/` | Netlisting, bench generators, the measurements that post-process benches, and the project's LU.b and wide-metal checks |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list; `signoff/extra/` holds the configurations of the runs kept outside CI |
| `tests/` | Unit tests of the measurements and checks, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | Design notes and the design review |
