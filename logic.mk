# ----------------------------------------------------------------------------
# logic.mk  d_cosim shared objects of the calibration logic
# ----------------------------------------------------------------------------

LOGIC_BUILD   := build/logic
LOGIC_OBJECT  := $(LOGIC_BUILD)/sar_logic.so
LOGIC_SOURCES := rtl/sar_wrap.sv rtl/sar_calibration.sv
IQ_BUILD      := build/logic_iq
IQ_OBJECT     := $(IQ_BUILD)/sar_iq_logic.so
IQ_SOURCES    := rtl/sar_iq_wrap.sv rtl/sar_iq.sv rtl/sar_calibration.sv
VLNGGEN       ?= vlnggen

.PHONY: logic
logic: $(LOGIC_OBJECT) $(IQ_OBJECT)

# vlnggen names its output after a source ending in .v and falls back to a
# bare ".so" for SystemVerilog names, so the object is renamed afterwards.
# Verilator compiles with its own -Os flags; never add -march=native here
# because gcc 12.2 miscompiles under it on some hosts.
# Arguments: build folder, top module, sources.
define vlnggen_object
	rm -rf $(1)
	mkdir -p $(1)
	cd $(1) && ngspice -b $(VLNGGEN) -- -Wall --top-module $(2) \
	    $(abspath $(3)) > vlnggen.log 2>&1
	test -f $(1)/.so || { cat $(1)/vlnggen.log; exit 1; }
	mv $(1)/.so $@
endef

# single mixer
$(LOGIC_OBJECT): $(LOGIC_SOURCES) logic.mk
	$(call vlnggen_object,$(LOGIC_BUILD),sar_wrap,$(LOGIC_SOURCES))

# quadrature pair
$(IQ_OBJECT): $(IQ_SOURCES) logic.mk
	$(call vlnggen_object,$(IQ_BUILD),sar_iq_wrap,$(IQ_SOURCES))

# ----------------------------------------------------------------------------
# Search testbench and Icarus reset test
# ----------------------------------------------------------------------------
.PHONY: logic-bench
logic-bench:
	sh benches/logic.sh
