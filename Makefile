# Piadif: patterns, tests, benches and sign-off. Every bench runs through the signoff command.

CONFIG := signoff/piadif.toml
CORNER ?= tt
BENCHES := function prbs fast pwd delay spread trip tails
PYTHON ?= python3

.PHONY: all patterns tools test signoff function $(BENCHES) ss-cold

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
