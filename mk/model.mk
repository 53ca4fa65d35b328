MODEL_DIR := build/model
MODEL_BENCH_PARAMS := $(MODEL_DIR)/signoff/spec/model/$(TYPICAL)/model_params.txt
MODEL_PARAMS ?= $(MODEL_BENCH_PARAMS)
NOISE_CONFIG := $(MODEL_DIR)/noise.toml
NOISE_CELLS := "ota", "bias", "tgate", "nswitch", "holdswitch", "limiter", "tieswitch", "caparray"

.PHONY: model-sweeps noise response-png

# MODEL BENCH AT THE TYPICAL CORNER
# signoff empties its own output folder, so the bench runs in a folder of its
# own below build/model. MODEL_PARAMS=FILE skips it and reuses a parameter file.
$(MODEL_BENCH_PARAMS): $(NETLISTS) build/xschem/lvs/ota.spice build/layout/ota.gds coquill/model.py \
		model/coquill_model.sv model/model_tb.sv rtl/coquill_seq.sv
	signoff sim $(SIGNOFF_CONFIG) model --corner $(TYPICAL) --out $(MODEL_DIR)/signoff
	@test -s $@

# FREQUENCY RESPONSE AND ALIASES
model-sweeps: $(MODEL_PARAMS)
	$(PYTHON) -m coquill.sweeps response --params $(MODEL_PARAMS) --out $(MODEL_DIR)

# OUTPUT NOISE ESTIMATE
# A command bench in a configuration of its own, so that signoff supplies the
# extracted OTA and the other blocks at the corner. CI never runs it.
noise: $(MODEL_PARAMS)
	@mkdir -p $(MODEL_DIR)
	printf '%s\n' 'include = "$(SIGNOFF_CONFIG)"' '' '[[bench]]' 'name = "noise"' \
		'command = "$(PYTHON) -m coquill.sweeps noise --params $(abspath $(MODEL_PARAMS))"' \
		'cell = [$(NOISE_CELLS)]' 'minutes = 5' > $(NOISE_CONFIG)
	signoff sim $(NOISE_CONFIG) noise --corner $(TYPICAL) --out $(MODEL_DIR)/noise
	@cat $(MODEL_DIR)/noise/spec/noise/$(TYPICAL)/command.log

# RESPONSE PLOT
# RUN names the run that wrote response.csv. TRANSISTOR=FREQ_HZ,GAIN_DB adds
# the transistor filter's point.
response-png:
	@test -n "$(RUN)" || { echo "response-png: give RUN=TEXT, naming the run" >&2; exit 1; }
	$(PYTHON) scripts/plot_response.py $(MODEL_DIR)/response.csv --output doc/response.png --run "$(RUN)" \
		$(if $(TRANSISTOR),--transistor $(TRANSISTOR))
