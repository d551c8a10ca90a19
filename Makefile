PYTHON ?= python3
CONFIG := signoff/batrim.toml
BENCHES := loop step acquire startup offset idle trim
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: all typical tables test pytest signoff clean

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
