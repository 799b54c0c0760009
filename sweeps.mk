# ----------------------------------------------------------------------------
# sweeps.mk  corner crossings and recalibration, outside CI
# ----------------------------------------------------------------------------
SIGNOFF      ?= signoff
SWEEP_CONFIG := sweeps/crossings.toml
SWEEP_BUILD  := build/sweeps

ifndef LOGIC_OBJECT
include logic.mk
endif

.PHONY: crossings recalibration sweep_force

# ----------------------------------------------------------------------------
# Crossings: every block's shortest bench once, without mismatch
# ----------------------------------------------------------------------------
CROSSING_BENCHES := gain headroom isolation match ripple bias_loop dac system

crossing_slow_cold_fast_passives := --corner slow_cold_fast_passives
crossing_fast_hot_slow_passives  := --corner fast_hot_slow_passives
crossing_fast_hot_low_supply     := --corner fast_hot --at vdd=2.25

CROSSINGS     := slow_cold_fast_passives fast_hot_slow_passives fast_hot_low_supply
CROSSING_LOGS := $(foreach crossing,$(CROSSINGS),\
                   $(foreach bench,$(CROSSING_BENCHES),$(SWEEP_BUILD)/$(crossing)/$(bench).log))

crossings: $(CROSSING_LOGS)
	@grep -h "^row" $(CROSSING_LOGS)

# Each run has its own signoff folder (crossings-CROSSING.sim.BENCH), so the
# runs can go in parallel with make -j.
$(SWEEP_BUILD)/%.log: sweep_force | logic
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(SWEEP_CONFIG) $(*F) $(crossing_$(*D)) --samples 0 -D run=$(*D) \
	    > $@ 2>&1 || { tail -n 20 $@; exit 1; }

sweep_force:

# ----------------------------------------------------------------------------
# Recalibration after a reset pulse, at typical
# ----------------------------------------------------------------------------
RECALIBRATION_LOG     := build/signoff/crossings-recalibration.sim.recalibration/spec/recalibration/tt/run.log
RECALIBRATION_FIGURES := offset_before_mv|offset_first_mv|offset_second_mv|code_first|code_second|code_held|done_first_ns|done_clear_ns|done_second_ns|cal_low_ns|stored_shift_mv

recalibration: logic
	@mkdir -p $(SWEEP_BUILD)/recalibration
	$(SIGNOFF) sim $(SWEEP_CONFIG) recalibration --corner tt --samples 0 -D run=recalibration \
	    > $(SWEEP_BUILD)/recalibration/tt.log 2>&1 || { tail -n 20 $(SWEEP_BUILD)/recalibration/tt.log; exit 1; }
	@grep -E "^($(RECALIBRATION_FIGURES)) +=" $(RECALIBRATION_LOG) | awk '{ print $$1 " = " $$3 }'
	@grep -h "^row" $(SWEEP_BUILD)/recalibration/tt.log

# ----------------------------------------------------------------------------
# Datasheet: model and trim runs at tt, transistor curves, then the plots
# ----------------------------------------------------------------------------
# The plots need matplotlib, which is installed into a venv under build.
DATASHEET_CONFIG := sweeps/datasheet.toml
DATASHEET_CURVES := ds_if_response ds_calibration ds_reflection
DATASHEET_LOGS   := $(foreach curve,$(DATASHEET_CURVES),$(SWEEP_BUILD)/datasheet/$(curve).log)
PLOT_ENV         := build/plot_env

.PHONY: datasheet two-tone trim-compare

datasheet: $(DATASHEET_LOGS) $(SWEEP_BUILD)/datasheet/model.log $(SWEEP_BUILD)/datasheet/trim.log \
           layout-png $(PLOT_ENV)/done
	$(PLOT_ENV)/bin/python sweeps/datasheet_plots.py

$(SWEEP_BUILD)/datasheet/ds_%.log: sweep_force | logic
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(DATASHEET_CONFIG) ds_$* --corner tt --samples 0 -D run=ds_$* \
	    > $@ 2>&1 || { tail -n 20 $@; exit 1; }

$(SWEEP_BUILD)/datasheet/model.log: sweep_force
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) model --corner tt > $@ 2>&1 || { tail -n 20 $@; exit 1; }

$(SWEEP_BUILD)/datasheet/trim.log: sweep_force
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) trim --corner tt > $@ 2>&1 || { tail -n 20 $@; exit 1; }

$(PLOT_ENV)/done:
	python3 -m venv --system-site-packages $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q matplotlib
	touch $@

# transistor two-tone runs of the drawn core at tt, beside the model's IIP3
two-tone: $(SWEEP_BUILD)/datasheet/model.log
	@grep -E "^(chain_|transistor_|im3_|iip3_dbm)" build/signoff/downmixer.sim.model/spec/model/tt/command.log

# ----------------------------------------------------------------------------
# Codes of the model's search against the whole circuit, same draws at tt
# ----------------------------------------------------------------------------
# Reads the system and trim runs of the last signoff run of the configuration.
TRIM_COMPARE_RUN ?= build/signoff/downmixer

trim-compare:
	python3 sweeps/trim_compare.py $(TRIM_COMPARE_RUN)
