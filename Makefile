PYTHON ?= python3
CONFIG := signoff/batrim.toml
BENCHES := loop step acquire startup offset idle trim trimmed
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: all typical tables blocks netlist test pytest signoff clean

all: typical

# every bench at the typical corner, then one table of rows
typical:
	@set -e; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt; \
	done
	@echo
	@head -n 2 build/signoff/batrim.sim.loop/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/batrim.sim.$$bench/spec/table.md; done

tables:
	$(PYTHON) -m batrim.gmid --out build/tables

# each block's own bench at the typical corner
BLOCK_BENCHES := ref_dc ref_startup stage1_ac stage1_headroom stage1_offset stage2_ac stage2_slew
blocks:
	@set -e; for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner tt; \
	done

netlist:
	$(PYTHON) ip/batrim_ref.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

clean:
	rm -rf build
