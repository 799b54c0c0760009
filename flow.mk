# ----------------------------------------------------------------------------
# flow.mk  OpenROAD flow of the calibration search
# ----------------------------------------------------------------------------
.PHONY: flow

# Work goes to build/flow, or to $SIGNOFF_DIR under signoff. Only the three
# figures reach standard output.
flow:
	@python3 flow/run_flow.py
