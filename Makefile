# ----------------------------------------------------------------------------
# Makefile  build, main run and tests of fogfree-downmixer
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/downmixer.toml

.PHONY: all system test generated signoff pending clean

all: system

include logic.mk

# ----------------------------------------------------------------------------
# Main run: the whole circuit calibrates, then converts, at typical
# ----------------------------------------------------------------------------
system: logic
	$(SIGNOFF) sim $(CONFIG) system --corner tt --samples 0

# ----------------------------------------------------------------------------
# Everything that CI runs
# ----------------------------------------------------------------------------
test: logic generated pending signoff

generated:
	python3 cells/trim_dac_gen.py | diff -q - cells/trim_dac.spice

pending:
	@echo "== signoff/pending: rows not met and parts not built"
	@cat signoff/pending

signoff: logic
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
