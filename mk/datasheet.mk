.PHONY: datasheet

# DATASHEET RECORDS
# The results table and the plots come from one signoff run, named by
# MADE_BY, whose output folder is SIGNOFF_RUN (for .ci/run's run of a clean
# clone, that clone's build/signoff). The frequency response comes from
# make model-sweeps and the layout plot from make ota-layout-plot.
SIGNOFF_RUN ?= build/signoff
WAKE_WORST ?= tt_027C_1v80
datasheet:
	@test -n "$(MADE_BY)" || { echo "MADE_BY must name the run" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_table.py $(SIGNOFF_RUN)/coquill --made-by "$(MADE_BY)" --output doc/results.rst --targets doc/targets.rst --flow doc/flow_area.rst
	$(PYTHON) scripts/plot_wake.py --trace --title "Wake at $(WAKE_WORST), input vcm + 0.5 V: $(MADE_BY)" --output doc/wake.png \
		"transistors=$(SIGNOFF_RUN)/coquill/spec/agreement/$(WAKE_WORST)/wake_transistor.dat" \
		"model=$(SIGNOFF_RUN)/coquill/spec/agreement/$(WAKE_WORST)/wake_model.dat"
	$(PYTHON) scripts/plot_loop.py --title "Loop gain of the extracted OTA, tt_027C_1v80: $(MADE_BY)" --output doc/loop.png \
		"output integrator=$(SIGNOFF_RUN)/coquill/spec/loop/tt_027C_1v80/loop_int2_full.dat" \
		"output follower=$(SIGNOFF_RUN)/coquill/spec/loop/tt_027C_1v80/loop_fol2_full.dat" \
		"first integrator=$(SIGNOFF_RUN)/coquill/spec/loop/tt_027C_1v80/loop_int1_full.dat"
	$(PYTHON) scripts/plot_offset.py --title "Output offset, tt_027C_1v80: $(MADE_BY)" --output doc/offset.png \
		$(SIGNOFF_RUN)/coquill/spec/offset/tt_027C_1v80_sample_*/run.log
