# Piadif: patterns, tests, benches and sign-off. Every bench runs through the signoff command.

CONFIG := signoff/piadif.toml
CORNER ?= tt
BENCHES := function prbs fast pwd delay spread trip tails
PYTHON ?= python3

.PHONY: all patterns tools test signoff function $(BENCHES) ss-cold headroom noise mismatch crossings

all: patterns test

patterns:
	$(PYTHON) scripts/prbs.py tests/cases

tools:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest

test: tools patterns
	$(PYTHON) -m pytest -q tests

signoff: patterns
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# One bench at one corner, for example: make delay CORNER=ss_cold
$(BENCHES): patterns
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The slow, cold runs that are recorded outside CI
ss-cold: patterns
	signoff sim $(CONFIG) spread --corner ss_cold
	signoff sim $(CONFIG) prbs --corner ss_cold

# Recorded runs outside CI. headroom and noise read devices of the core by name, so they run on
# the schematic; the others run on what signoff/piadif.toml gives them.
RECORD_CORNERS := tt ss_cold ff_hot
CROSSINGS := sf_cold fs_cold sf_hot fs_hot ss_cold_1v98 ff_hot_1v6 ff_cold_1v6 ss_hot_1v98

headroom noise: patterns
	for corner in $(RECORD_CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner --schematic; done

mismatch: patterns
	signoff sim $(CONFIG) trip --corner ss_hot --samples 300
	signoff sim $(CONFIG) trip --corner ff_cold --samples 300

crossings: patterns
	for corner in $(CROSSINGS); do \
		for bench in trip delay pwd tails; do \
			signoff sim signoff/sweeps/crossings.toml $$bench --corner $$corner; \
		done; \
	done
