# ----------------------------------------------------------------------------
# layout.mk  drawn core: PCells, Magic layout and its picture
# ----------------------------------------------------------------------------
PDK_ROOT     ?= /opt/pdk
MAGIC        ?= magic
KLAYOUT      ?= klayout
LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/mixer_core.gds
LAYOUT_PNG   := doc/mixer_core.png
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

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
# Core layout in Magic
# ----------------------------------------------------------------------------
# Magic goes on after a Tcl error and leaves no GDS, so the file is the
# verdict. Stale .mag files would be loaded in place of a fresh cell.
$(LAYOUT_GDS): $(LAYOUT_BUILD)/devices.done layout/mixer_core.tcl
	rm -f $@ $(LAYOUT_BUILD)/*.mag
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath layout/mixer_core.tcl) < /dev/null > magic.log 2>&1
	@test -f $@ || { cat $(LAYOUT_BUILD)/magic.log; echo "layout: no $@" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Picture for the docs
# ----------------------------------------------------------------------------
$(LAYOUT_PNG): $(LAYOUT_GDS) layout/render.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) LAYOUT_GDS=$(LAYOUT_GDS) LAYOUT_PNG=$@ \
	    $(KLAYOUT) -zz -r layout/render.py
