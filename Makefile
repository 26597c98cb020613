# Piadif: patterns, tests, benches and sign-off. Every bench runs through the signoff command.

CONFIG := signoff/piadif.toml
CORNER ?= tt
BENCHES := function prbs handover fast pwd delay spread trip tails enable breakdown trip_grid
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
GDS := build/gds/piadif_core.gds
comma := ,
space := $(subst ,, )

.PHONY: all patterns tools plot-tools test model model-parameters signoff layout picture plots function $(BENCHES) ss-cold headroom noise mismatch crossings codes grid prbs-grid

all: patterns test

patterns:
	$(PYTHON) scripts/prbs.py tests/cases

tools:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest

plot-tools:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

test: tools patterns model
	$(PYTHON) -m pytest -q tests

# The model's testbench at each corner's parameters; vvp exits 0 on a failed check, so the
# last line of its log decides
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model:
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
		iverilog -g2012 -Wall -o build/model/piadif_tb_$$corner.vvp model/corners/piadif_$$corner.svh \
			model/piadif.sv model/piadif_tb.sv || exit 1; \
		vvp -n build/model/piadif_tb_$$corner.vvp > build/model/piadif_tb_$$corner.log || exit 1; \
		grep -q '^PASS$$' build/model/piadif_tb_$$corner.log || { cat build/model/piadif_tb_$$corner.log; exit 1; }; \
		echo "model testbench at $$corner: PASS"; \
	done

# The parameter files in model/corners, from the model bench at each corner
model-parameters: patterns layout
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner || exit 1; \
		cp build/signoff/piadif.sim.model/spec/model/$$corner/piadif_$$corner.svh model/corners/ || exit 1; \
	done
	$(PYTHON) scripts/model_table.py model/corners doc/model_parameters.rst

# The drawn input core; a Magic error leaves no GDS behind, so it fails here
layout:
	rm -f $(GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/piadif_core.tcl </dev/null
	test -s $(GDS)

picture: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(GDS) doc/piadif_core.png 420

# The configurations sign off side by side. Each prints its log when it ends, and any verdict
# that exits non-zero fails the target once the others have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: patterns layout
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

# One bench at one corner, for example: make delay CORNER=ss_cold
$(BENCHES): patterns layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# PRBS-7 on the whole 50 mV common-mode grid at the five corners, recorded outside CI
prbs-grid: patterns layout
	signoff sim $(CONFIG) prbs_grid --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) -j $(JOBS) --out build/prbs_grid

# The slow, cold runs that are recorded outside CI
ss-cold: patterns layout
	signoff sim $(CONFIG) spread --corner ss_cold
	signoff sim $(CONFIG) prbs --corner ss_cold

# Recorded runs outside CI. headroom and noise read devices of the core by name, so they run on
# the schematic; the others run on what signoff/piadif.toml gives them.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := sf_cold fs_cold sf_hot fs_hot ss_cold_1v98 ff_hot_1v6 ff_cold_1v6 ss_hot_1v98 ff_cold_1v6_low ss_hot_1v98_high ff_hot_1v6_high ss_cold_1v98_low

headroom noise: patterns layout
	for corner in $(RECORD_CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner --schematic; done

# 300 fixed-seed samples at the two corners whose worst trip point and least hysteresis come
# closest to their limits, and 90 at ff_cold, where a sample takes longest
MISMATCH_RUNS := ss_cold:300 ff_hot:300 ff_cold:90
MISMATCH_CORNERS := $(foreach run,$(MISMATCH_RUNS),$(firstword $(subst :, ,$(run))))
JOBS ?= 2

mismatch: patterns layout
	-for run in $(MISMATCH_RUNS); do \
		corner=$${run%%:*}; samples=$${run##*:}; \
		signoff sim $(CONFIG) trip --corner $$corner --samples $$samples -j $(JOBS) --out build/mc_$$corner; \
	done

# The trip bench on a common-mode grid of 0.1 V steps, at the five corners, at the two crossings
# where the first release missed the hysteresis limits and at the two where this one has its
# least and largest hysteresis
GRID_CROSSINGS := ff_cold_1v6_low ss_hot_1v98_high ff_hot_1v6_high ss_cold_1v98_low

grid: patterns layout
	for corner in $(RECORD_CORNERS); do \
		signoff sim $(CONFIG) trip_grid --corner $$corner --out build/grid_$$corner || exit 1; \
	done
	for corner in $(GRID_CROSSINGS); do \
		signoff sim signoff/sweeps/crossings.toml trip_grid --corner $$corner --out build/grid_$$corner || exit 1; \
	done

crossings: patterns layout
	for corner in $(CROSSINGS); do \
		for bench in trip delay pwd tails; do \
			signoff sim signoff/sweeps/crossings.toml $$bench --corner $$corner; \
		done; \
	done

# Datasheet plots in doc/, each from its own run in build/plots. The trip plot adds the runs of
# `make mismatch` when they are there, and refuses them if they simulated other cells. A run that
# misses a row still gives its curve, so the sims may fail here, and the scripts judge their logs.
PLOTS := build/plots
SPREAD_CORNERS := tt ss_cold ff_hot

plots: patterns layout plot-tools mismatch
	-for corner in $(SPREAD_CORNERS); do \
		signoff sim $(CONFIG) spread --corner $$corner --out $(PLOTS)/spread_$$corner; \
	done
	-signoff sim $(CONFIG) waveform --corner tt --out $(PLOTS)/waveform_tt
	$(PYTHON) scripts/plot_delay.py doc/piadif_delay.png $(SPREAD_CORNERS:%=$(PLOTS)/spread_%)
	$(PYTHON) scripts/plot_trip.py doc/piadif_trip.png $(MISMATCH_CORNERS:%=build/mc_%) \
		--table $(PLOTS)/trip_table.txt
	$(PYTHON) scripts/plot_waveform.py doc/piadif_waveform.png $(PLOTS)/waveform_tt

codes: patterns layout
	for corner in tt ss_cold ss_hot; do signoff sim $(CONFIG) $@ --corner $$corner; done
