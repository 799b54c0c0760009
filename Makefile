# ----------------------------------------------------------------------------
# Makefile  build, main run and tests of fogfree-downmixer
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/downmixer.toml

.PHONY: all system test signoff pending clean

all: system

include logic.mk

# ----------------------------------------------------------------------------
# Main run: the whole circuit calibrates, then converts, at typical
# ----------------------------------------------------------------------------
system: logic
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# ----------------------------------------------------------------------------
# Everything that CI runs
# ----------------------------------------------------------------------------
test: logic pending signoff

pending:
	@echo "== signoff/pending: rows not met and parts not built"
	@cat signoff/pending

signoff: logic
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
