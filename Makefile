# Piadif: patterns, tests, benches and sign-off. Every bench runs through the signoff command.

CONFIG := signoff/piadif.toml
CORNER ?= tt
BENCHES := function prbs fast pwd delay spread trip tails enable
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
GDS := build/gds/piadif_core.gds

.PHONY: all patterns tools test signoff layout picture function $(BENCHES) ss-cold headroom noise mismatch crossings codes

all: patterns test

patterns:
	$(PYTHON) scripts/prbs.py tests/cases

tools:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest

test: tools patterns
	$(PYTHON) -m pytest -q tests

# The drawn input core; a Magic error leaves no GDS behind, so it fails here
layout:
	rm -f $(GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/piadif_core.tcl </dev/null
	test -s $(GDS)

picture: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(GDS) doc/piadif_core.png 420

signoff: patterns layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# One bench at one corner, for example: make delay CORNER=ss_cold
$(BENCHES): patterns layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The slow, cold runs that are recorded outside CI
ss-cold: patterns layout
	signoff sim $(CONFIG) spread --corner ss_cold
	signoff sim $(CONFIG) prbs --corner ss_cold

# Recorded runs outside CI. headroom and noise read devices of the core by name, so they run on
# the schematic; the others run on what signoff/piadif.toml gives them.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := sf_cold fs_cold sf_hot fs_hot ss_cold_1v98 ff_hot_1v6 ff_cold_1v6 ss_hot_1v98

headroom noise: patterns layout
	for corner in $(RECORD_CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner --schematic; done

mismatch: patterns layout
	signoff sim $(CONFIG) trip --corner ss_hot --samples 300
	signoff sim $(CONFIG) trip --corner ff_cold --samples 300

crossings: patterns layout
	for corner in $(CROSSINGS); do \
		for bench in trip delay pwd tails; do \
			signoff sim signoff/sweeps/crossings.toml $$bench --corner $$corner; \
		done; \
	done

codes: patterns layout
	for corner in tt ss_cold ss_hot; do signoff sim $(CONFIG) $@ --corner $$corner; done
