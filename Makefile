# ----------------------------------------------------------------------------
# Makefile  build, main run and tests of fogfree-downmixer
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/downmixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

IQ_CONFIG := signoff/iq_downmixer.toml

.PHONY: all system iq-system test generated signoff pending clean

all: layout system

include logic.mk
include layout.mk
include rules.mk
include sweeps.mk
include model.mk
include flow.mk

# ----------------------------------------------------------------------------
# Main run: the whole circuit calibrates, then converts, at typical
# ----------------------------------------------------------------------------
system: logic layout
	$(SIGNOFF) sim $(CONFIG) system --corner tt --samples 0

# The quadrature pair calibrates both channels, then converts, at typical
iq-system: logic layout
	$(SIGNOFF) sim $(IQ_CONFIG) iq_system --corner tt

# ----------------------------------------------------------------------------
# Everything that CI runs
# ----------------------------------------------------------------------------
test: logic layout generated pending rules-test model-test rules signoff

generated:
	python3 cells/trim_dac_gen.py | diff -q - cells/trim_dac.spice
	python3 cells/trim_dac_gen.py half | diff -q - cells/trim_dac_half.spice

pending:
	@echo "== signoff/pending: rows not met and parts not built"
	@cat signoff/pending

rules: layout

# Every configuration runs whole, and the target fails if any of them fails.
signoff: logic layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
