# ----------------------------------------------------------------------------
# rules.mk  own measurement of LU.b and wide-metal spacing
# ----------------------------------------------------------------------------
# Needs pytest in the Python that holds klayout:
#   $(PYTHON_EXE) -m pip install pytest

PYTHON_EXE ?= /opt/eda/bin/python3
RULES_GDS  := build/layout/mixer_core.gds
RULES_TOP  := mixer_core
RULES_LOG  := build/kit_rules/mixer_core.txt

.PHONY: rules rules-test

rules-test:
	$(PYTHON_EXE) -m pytest -p no:cacheprovider -q tests/test_kit_rules.py

# The figures are kept in build/kit_rules, and the script's status is the target's.
rules:
	@test -f $(RULES_GDS) || { echo "rules: $(RULES_GDS) is missing" >&2; exit 1; }
	mkdir -p $(dir $(RULES_LOG))
	$(PYTHON_EXE) layout/kit_rules.py $(RULES_GDS) $(RULES_TOP) > $(RULES_LOG); \
	    status=$$?; cat $(RULES_LOG); exit $$status
