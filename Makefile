# nerve-store build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: checker netlist layout rules benches unit model params generated default signoff \
	pending test bist flow crossings mismatch duty clk-low setup-hold vref vref-tolerance plots coupling clean

# checkerboard at the typical corner, on the netlists and the drawn column
checker: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml checker --corner tt

netlist:
	$(PYTHON) scripts/netlist.py

# the drawn column and its picture, and two columns abutted
KIT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech
layout:
	KLAYOUT_PATH=$(KIT_TECH)/klayout klayout -zz -r layout/column.py
	KLAYOUT_PATH=$(KIT_TECH)/klayout klayout -zz -r layout/column_pair.py

# the project's own measure of LU.b and of the space beside wide metal
rules: layout
	$(PYTHON) scripts/check_latchup.py build/gds/column.gds
	$(PYTHON) scripts/check_wide_space.py build/gds/column.gds
	$(PYTHON) scripts/check_latchup.py build/gds/column_pair.gds
	$(PYTHON) scripts/check_wide_space.py build/gds/column_pair.gds

benches:
	$(PYTHON) scripts/benchgen.py
	$(PYTHON) scripts/leak_ic.py --extracted

unit:
	$(PYTHON) -m pytest -q tests

# the real-number model alone in Icarus
model:
	$(PYTHON) -m pytest -q tests/test_model.py

# the slow corner's model parameters for the self-test, from the model bench
params: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml model --corner ss -j 2 --out build/signoff/params_ss
	$(PYTHON) scripts/model_bench.py --install build/signoff/params_ss --corner ss \
	  --output model/params/ss.params

# committed decks and parameters must equal what their generators write
generated: benches
	git diff --exit-code -- bench
	$(PYTHON) scripts/model_bench.py --check model/params/ss.params

# the default target must build the layout that its deck simulates
default:
	@$(MAKE) -n checker | grep -q "layout/column.py" \
	  || { echo "make: the default target does not draw the column"; exit 1; }
	@echo "make: the default target netlists and draws the column before it simulates"

signoff: netlist layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: generated default netlist layout unit rules signoff pending

# the March C- controller against the model in Icarus, and through the OpenROAD flow
bist:
	$(SIGNOFF) sim signoff/nerve_store.toml bist --out build/signoff/bist

flow:
	bash flow/run.sh

# Runs outside CI, whose figures are kept in doc/design_notes.rst

# crossings of the supply and temperature ranges, and passives against MOS
CROSSING_BENCHES = bitcell_char sense_char control_char decoder_char read write offset snm
crossings: netlist layout
	$(SIGNOFF) sim signoff/extra/crossings.toml $(CROSSING_BENCHES) --corner ss_cold,ff_hot_low \
	  --samples 0 --out build/signoff/crossings
	$(SIGNOFF) sim signoff/extra/crossings.toml offset sense_char read --corner \
	  ss_passives_fast,ff_passives_slow --samples 0 --out build/signoff/crossings_passives

# the read under mismatch at sf, ss and fs, and the offset at every corner
mismatch: netlist layout
	$(SIGNOFF) sim signoff/extra/mismatch.toml read --out build/signoff/mismatch_read
	$(SIGNOFF) sim signoff/extra/mismatch.toml offset --corner tt,ss,ff,sf,fs \
	  --out build/signoff/mismatch_offset

# the shortest CLK high time at 200 MHz, at ss and ff: the read bench around
# the edge, then the checkerboard at the shortest time that reads clean
duty: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml read_duty --corner ss --at clk_high_ns=1.7,1.8,1.9,2.0 \
	  --out build/signoff/duty_read_ss
	$(SIGNOFF) sim signoff/nerve_store.toml read_duty --corner ff --at clk_high_ns=0.7,0.8,0.9,1.0 \
	  --out build/signoff/duty_read_ff
	$(SIGNOFF) sim signoff/nerve_store.toml checker_duty --corner ss --at clk_high_ns=1.8,1.9,2.0 \
	  --out build/signoff/duty_ss
	$(SIGNOFF) sim signoff/nerve_store.toml checker_duty --corner ff --at clk_high_ns=0.8,0.9 \
	  --out build/signoff/duty_ff

# the shortest CLK low time at 200 MHz, at ss and ff: the read bench with a
# long high phase, so that precharge and the input latches have the rest
clk-low: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml read_duty --corner ss,ff --at clk_high_ns=3.5,3.8,4.0,4.3 \
	  --out build/signoff/clk_low

# setup and hold of A, D, WE and CS at ss and ff: each input moved toward
# the rising edge until a write or read goes wrong
setup-hold: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml setup --corner ss,ff --at skew_ns=0.4,0.2,0.15,0.1,0.05,0.0 \
	  --out build/signoff/setup
	$(SIGNOFF) sim signoff/nerve_store.toml hold --corner ss,ff --at skew_ns=0.0,0.03,0.06,0.1,0.15,0.2 \
	  --out build/signoff/hold

# the VREF range that the reads stand at ss and ff, VREF moved from VDD - 0.2 V
vref: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml read_vref --corner ss,ff \
	  --at vref_shift_v=-0.5,-0.4,-0.35,-0.3,-0.25,-0.2,-0.15,-0.1,0.1,0.12,0.15,0.18,0.2 --out build/signoff/vref

# the VREF tolerance: both reads with VREF moved against each, every corner
vref-tolerance: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml read_offset_vref --corner tt,ss,ff,sf,fs \
	  --at vref_tolerance_v=0.06,0.08,0.1 --out build/signoff/vref_tolerance

# the datasheet's plots: the extracted read at tt, butterflies at ff and
# offsets at ss under mismatch; the column layout comes with make layout
plots: netlist layout
	$(SIGNOFF) sim signoff/nerve_store.toml read_waves --corner tt --out build/signoff/plots_read
	$(SIGNOFF) sim signoff/nerve_store.toml snm --corner ff --at vdd=1.08 --samples 30 \
	  --out build/signoff/plots_snm
	$(SIGNOFF) sim signoff/nerve_store.toml offset --corner ss --samples 30 --out build/signoff/plots_offset
	$(PYTHON) scripts/plots.py

# read bitline coupling between two abutted columns, from Magic's capacitance extraction
PAIR_EXTRACTION = crashbackups stop; drc off; gds read ../gds/column_pair.gds; load column_pair; \
  extract do local; extract no resistance; extract do aliases; extract all; \
  ext2spice lvs; ext2spice hierarchy off; ext2spice cthresh 0; ext2spice -o column_pair.spice; quit -noprompt

coupling: layout
	rm -rf build/coupling && mkdir -p build/coupling
	cd build/coupling && echo "$(PAIR_EXTRACTION)" \
	  | magic -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc > magic.log 2>&1
	$(PYTHON) scripts/coupling.py build/coupling/column_pair.spice

clean:
	rm -rf build
