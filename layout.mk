# ----------------------------------------------------------------------------
# layout.mk  drawn blocks: PCells, Magic layouts and their pictures
# ----------------------------------------------------------------------------
PDK_ROOT      ?= /opt/pdk
MAGIC         ?= magic
KLAYOUT       ?= klayout
LAYOUT_BUILD  := build/layout
LAYOUT_CELLS  := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
LAYOUT_PNG    := $(LAYOUT_CELLS:%=doc/%.png)
KLAYOUT_TECH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

export PDK_ROOT

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)
layout-png: $(LAYOUT_PNG)

# ----------------------------------------------------------------------------
# Kit PCells, one GDS each
# ----------------------------------------------------------------------------
$(LAYOUT_BUILD)/devices.done: layout/devices.py layout.mk
	mkdir -p $(LAYOUT_BUILD)
	KLAYOUT_PATH=$(KLAYOUT_TECH) LAYOUT_BUILD=$(LAYOUT_BUILD) \
	    $(KLAYOUT) -zz -r layout/devices.py > $(LAYOUT_BUILD)/devices.log 2>&1 \
	    || { cat $(LAYOUT_BUILD)/devices.log; exit 1; }
	touch $@

# ----------------------------------------------------------------------------
# Block layouts in Magic
# ----------------------------------------------------------------------------
# Magic goes on after a Tcl error and leaves no GDS, so the file is the
# verdict. Stale .mag files would be loaded in place of a fresh cell, so the
# blocks are drawn one at a time.
.NOTPARALLEL: $(LAYOUT_GDS)
$(LAYOUT_BUILD)/%.gds: $(LAYOUT_BUILD)/devices.done layout/%.tcl layout/procs/drawing.tcl
	rm -f $@ $(LAYOUT_BUILD)/*.mag
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath layout/$*.tcl) < /dev/null > $*.magic.log 2>&1
	@test -f $@ || { cat $(LAYOUT_BUILD)/$*.magic.log; echo "layout: no $@" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Pictures for the docs
# ----------------------------------------------------------------------------
doc/%.png: $(LAYOUT_BUILD)/%.gds layout/render.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) LAYOUT_GDS=$< LAYOUT_PNG=$@ \
	    $(KLAYOUT) -zz -r layout/render.py
