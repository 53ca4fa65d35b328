OTA_CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98
OTA_DESIGN := coquill/design.py coquill/design_ota.py coquill/design_spice.py coquill/ztransfer.py

.PHONY: ota-design ota-test

# DESIGN SCRIPT
ota-design: build/design/caps.txt $(OTA_CORNERS:%=build/design/ota_%.txt) build/design/switch_ss_n40C_1v62.txt

build/design/caps.txt: $(OTA_DESIGN)
	@mkdir -p build/design
	$(PYTHON) -m coquill.design caps > $@

build/design/ota_%.txt: build/xschem/ota.spice $(OTA_DESIGN)
	@mkdir -p build/design
	$(PYTHON) -m coquill.design ota --corner $* > $@

build/design/switch_%.txt: build/xschem/tgate.spice coquill/design_switch.py $(OTA_DESIGN)
	@mkdir -p build/design
	$(PYTHON) -m coquill.design switch --corner $* > $@

# TESTS
# The ngspice tests read the schematic netlist, so it is built first.
ota-test: build/xschem/ota.spice
	$(PYTHON) -m pytest -q tests/test_design_ztransfer.py tests/test_design_ota.py \
		tests/test_design_spice.py tests/test_design_ngspice.py
