PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/batrim.toml
BENCHES := loop step acquire linearity startup offset idle wake trim trimmed model model_loop
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: all typical tables blocks crossings characterise plots longrun netlist gds pictures test pytest signoff clean

all: typical

# every bench at the typical corner, then one table of rows; the benches run the drawn leaves
typical: gds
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

# each block's shortest bench once at the crossing corners, outside CI, then doc/crossings.md
# A bench that misses a row must not stop the others, because the page keeps misses too, so
# the target fails only after the page is written.
CROSSINGS := ss_cold,ff_hot,fs_hot_high,sf_cold_low,ss_hot_low,ff_cold_high
crossings: gds
	@date=$$(date -u +%F); commit=$$(git rev-parse --short HEAD); \
	dirty=$$(test -z "$$(git status --porcelain)" || echo --dirty); failed=; \
	for bench in loop step linearity trim wake; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || failed="$$failed $$bench"; \
	done; \
	signoff sim benches/crossings.toml startup --corner $(CROSSINGS) --samples 0 --at tramp=100n || failed="$$failed startup"; \
	$(PYTHON) doc/crossings.py --date $$date --commit $$commit $$dirty || failed="$$failed page"; \
	test -z "$$failed" || { echo "crossings: not met or not run:$$failed"; exit 1; }

# datasheet figures without limits and the runs that the plots read, outside CI
CHARACTERISE := noise psrr supply loop linearity
CHARACTERISE_CORNERS := tt,ss_hot,sf_cold,ff_cold,fs_hot
CHARACTERISE_TT := step
# the model against the transistors at tt and the two slowest corners
CHARACTERISE_MODEL := model
CHARACTERISE_MODEL_CORNERS := tt,ss_hot,sf_cold
# the trim curve at tt and at the corners of least and most reference current
CHARACTERISE_TRIM := trim
CHARACTERISE_TRIM_CORNERS := tt,sf_cold,fs_hot
CHARACTERISE_MISMATCH := offset
CHARACTERISE_SAMPLES := 30
CHARACTERISE_RUNS := $(addsuffix :$(CHARACTERISE_CORNERS):0,$(CHARACTERISE)) \
  $(addsuffix :tt:0,$(CHARACTERISE_TT)) \
  $(addsuffix :$(CHARACTERISE_MODEL_CORNERS):0,$(CHARACTERISE_MODEL)) \
  $(addsuffix :$(CHARACTERISE_TRIM_CORNERS):0,$(CHARACTERISE_TRIM)) \
  $(addsuffix :tt:$(CHARACTERISE_SAMPLES),$(CHARACTERISE_MISMATCH))
characterise: gds
	@date=$$(date -u +%F); commit=$$(git rev-parse --short HEAD); \
	dirty=$$(test -z "$$(git status --porcelain)" && echo no || echo yes); failed=; \
	for run in $(CHARACTERISE_RUNS); do \
	  bench=$${run%%:*}; corners=$${run#*:}; samples=$${corners#*:}; corners=$${corners%:*}; \
	  signoff sim benches/characterise.toml $$bench -j 2 --corner $$corners --samples $$samples || failed="$$failed $$bench"; \
	  test -d build/signoff/characterise.sim.$$bench && \
	    echo "date=$$date commit=$$commit dirty=$$dirty corners=$$corners samples=$$samples" > build/signoff/characterise.sim.$$bench/stamp; \
	done; \
	test -z "$$failed" || { echo "characterise: not met or not run:$$failed"; exit 1; }

plots:
	$(PYTHON) doc/plots.py

# the model's thousand-sample acquisition record at tt and fs_hot, outside CI
longrun: gds
	$(PYTHON) benches/longrun.py

netlist:
	$(PYTHON) ip/batrim_ref.py

# the drawn core and reference, into build/gds
gds:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/ref.py
	$(PYTHON) layout/bias.py

# needs KLayout's Python module
pictures: gds
	$(PYTHON_EXE) doc/layout_png.py

test: gds pytest signoff

# the layout tests read the drawn units back from build/gds
pytest: gds
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

clean:
	rm -rf build
