.PHONY: flow

# SEQUENCER THROUGH THE STOCK FLOW
# The slack, violation and datasheet figures are printed, and every report of
# the run is kept under build/flow.
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) scripts/flow_seq.py
