# ----------------------------------------------------------------------------
# rules.mk  own measurement of LU.b and wide-metal spacing
# ----------------------------------------------------------------------------
# Needs pytest in the Python that holds klayout:
#   $(PYTHON_EXE) -m pip install pytest

PYTHON_EXE ?= /opt/eda/bin/python3
RULES_LOGS := build/kit_rules

.PHONY: rules rules-test

rules-test:
	$(PYTHON_EXE) -m pytest -p no:cacheprovider -q tests/test_kit_rules.py

# Every drawn block is measured, the figures are kept in build/kit_rules, and
# the target fails if any block fails or has no GDS.
rules: layout
	@mkdir -p $(RULES_LOGS); status=0; for cell in $(LAYOUT_CELLS); do \
	    echo "== kit rules: $$cell"; \
	    if [ ! -f $(LAYOUT_BUILD)/$$cell.gds ]; then \
	        echo "rules: $(LAYOUT_BUILD)/$$cell.gds is missing" >&2; status=1; continue; \
	    fi; \
	    $(PYTHON_EXE) layout/kit_rules.py $(LAYOUT_BUILD)/$$cell.gds $$cell > $(RULES_LOGS)/$$cell.txt \
	        || status=1; \
	    cat $(RULES_LOGS)/$$cell.txt; \
	done; exit $$status
