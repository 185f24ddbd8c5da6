SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DRAWN := addit_input addit_core addit_detector addit_output
MODULES := $(patsubst model/%.va,build/%.osdi,$(wildcard model/*.va))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim wake sizing test check results blocks layout latchup pictures crossings model model-sweep datasheet clean

# a missed row makes signoff sim exit non-zero; the summary still fails if a figure is missing
sim:
	@mkdir -p build
	@$(SIGNOFF) sim signoff/addit.toml tone --corner $(CORNER) --samples 0 --at pin_dbm=0 --at fin_ghz=12.5 \
		--out build/sim/tone.$(CORNER) > build/sim.tone.$(CORNER).log || true
	@$(PYTHON) -m measure.summary tone build/sim.tone.$(CORNER).log

wake:
	@mkdir -p build
	@$(SIGNOFF) sim signoff/addit.toml wake --corner $(CORNER) --out build/sim/wake.$(CORNER) \
		> build/sim.wake.$(CORNER).log || true
	@$(PYTHON) -m measure.summary wake build/sim.wake.$(CORNER).log

sizing:
	$(PYTHON) sizing/npn13g2.py

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

check: test layout latchup model
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# drawn every time, because a few seconds is less than the risk of a stale cell
# a cell that does not match its schematic leaves no extracted netlist, and signoff run's lvs check
# then reports it, so a planted layout fault is judged there rather than stopping the build
layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
		$(LAYOUT_PYTHON) layout/$$cell.py build/layout/$$cell.gds || exit 1; \
		rm -f build/extracted/$$cell.spice; \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell || \
			echo "make layout: $$cell does not extract; signoff run's lvs check reports why" >&2; \
	done

# LU.b for every part of N+ Activ, which the kit's deck in signoff run's drc check judges only shape by shape
latchup: layout
	@$(LAYOUT_PYTHON) scripts/latchup.py $(patsubst %,build/layout/%.gds,$(DRAWN))

# the committed layout pictures in doc/
pictures:
	@for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py build/layout/$$cell.gds --png || exit 1; done

# the crossings of the specification's ranges and the supply and temperature ends of each corner,
# once, outside CI; a missed row fails the target only after every run has recorded its figures
crossings: layout
	@mkdir -p build
	@status=0; \
	$(SIGNOFF) sim crossings/addit_crossings.toml tone --samples 0 --at pin_dbm=0 --at fin_ghz=12.5 \
		--corner fast_hot_low,slow_fast_passives,fast_slow_passives,tt_half_beta \
		--out build/sim/crossings-tone > build/crossings-tone.log || status=1; \
	$(SIGNOFF) sim crossings/addit_crossings.toml tone --samples 0 --at pin_dbm=0 --at fin_ghz=11.7,12.5,13.3 \
		--corner slow_hot_low,slow_hot_high \
		--out build/sim/crossings-hot > build/crossings-hot.log || status=1; \
	$(SIGNOFF) sim crossings/addit_crossings.toml tone --samples 0 --at pin_dbm=0 --at fin_ghz=11.7,12.5,13.3 \
		--at vdd=1.425,1.575 --at temp=-20,85 --corner tt,slow,fast \
		--out build/sim/crossings-ends > build/crossings-ends.log || status=1; \
	$(SIGNOFF) sim crossings/addit_crossings.toml input_block core_block detector_block output_block \
		--corner fast_hot_low,slow_fast_passives,fast_slow_passives,slow_hot_low,slow_hot_high \
		--out build/sim/crossings-blocks > build/crossings-blocks.log || status=1; \
	grep -h "^row" build/crossings-tone.log build/crossings-hot.log build/crossings-ends.log \
		build/crossings-blocks.log; \
	exit $$status

# the Verilog-A blocks; a generic target, because a native build may not load on another CPU
model: $(MODULES)

build/%.osdi: model/%.va
	@mkdir -p build
	openvaf --target_cpu generic $< -o $@

# refits the model at every corner, then sweeps it; writes build/model-sweep and doc/model-sweep.rst
# JOBS=N holds the sweep to N simulations at once (default: one per core)
model-sweep: layout model
	$(PYTHON) scripts/model_sweep.py $(if $(JOBS),--jobs $(JOBS))

# from the last signoff run and the last model sweep; matplotlib draws the plots
datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build

results:
	$(PYTHON) scripts/results_table.py

# block benches at every corner; signoff run skips them, because no row names their figures
blocks:
	@mkdir -p build
	$(SIGNOFF) sim signoff/addit.toml input_block core_block detector_block output_block \
		--corner tt,slow,fast --out build/sim/blocks | tee build/blocks.log
