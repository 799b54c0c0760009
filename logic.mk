# ----------------------------------------------------------------------------
# logic.mk  d_cosim shared object of the calibration logic
# ----------------------------------------------------------------------------

LOGIC_BUILD   := build/logic
LOGIC_OBJECT  := $(LOGIC_BUILD)/sar_logic.so
LOGIC_SOURCES := rtl/sar_wrap.sv rtl/sar_calibration.sv
VLNGGEN       ?= vlnggen

.PHONY: logic
logic: $(LOGIC_OBJECT)

# vlnggen names its output after a source ending in .v and falls back to a
# bare ".so" for SystemVerilog names, so the object is renamed afterwards.
# Verilator compiles with its own -Os flags; never add -march=native here
# because gcc 12.2 miscompiles under it on some hosts.
$(LOGIC_OBJECT): $(LOGIC_SOURCES) logic.mk
	rm -rf $(LOGIC_BUILD)
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && ngspice -b $(VLNGGEN) -- -Wall --top-module sar_wrap \
	    $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	test -f $(LOGIC_BUILD)/.so || { cat $(LOGIC_BUILD)/vlnggen.log; exit 1; }
	mv $(LOGIC_BUILD)/.so $@

# ----------------------------------------------------------------------------
# Search testbench and Icarus reset test
# ----------------------------------------------------------------------------
.PHONY: logic-bench
logic-bench:
	sh benches/logic.sh
