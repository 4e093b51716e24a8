# nerve-store build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: checker schematics netlist benches unit generated signoff pending test clean

# checkerboard at the typical corner
checker: netlist
	$(SIGNOFF) sim signoff/nerve_store.toml checker --corner tt

schematics:
	$(PYTHON) xschem/gen/generate.py

netlist: schematics
	$(PYTHON) scripts/netlist.py

benches:
	$(PYTHON) scripts/benchgen.py
	$(PYTHON) scripts/leak_ic.py

unit:
	$(PYTHON) -m pytest -q tests

# committed schematics and decks must equal what their generators write
generated: schematics benches
	git diff --exit-code -- xschem bench

signoff: netlist
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: generated netlist unit signoff pending

clean:
	rm -rf build
