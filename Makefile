# Coquill: switched-capacitor Butterworth low-pass macro for SKY130.
#   make        builds every netlist from source and runs the whole filter at
#               the typical corner, printing its main figures
#   make check  runs the tests and the whole sign-off
PYTHON ?= python3
XSCHEM_HOME ?= $(HOME)/.xschem
CELLS := ota bias clkgen tgate nswitch caparray
SIGNOFF_CONFIG := signoff/coquill.toml
TYPICAL := tt_027C_1v80

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all build netlists filter-typical offset-long check pytest loop-aim signoff clean

all: filter-typical

build: netlists seq

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# WHOLE FILTER AT THE TYPICAL CORNER
filter-typical: build
	signoff sim $(SIGNOFF_CONFIG) filter --corner $(TYPICAL)

# LONG RUNS
# The offset row's 30 samples take about 6 CPU hours, beyond the CI run.
offset-long: build
	signoff sim long/offset.toml offset --corner $(TYPICAL)

# TESTS AND SIGN-OFF
check: pytest seq-test schematics-check signoff

pytest: build
	$(PYTHON) -m pytest -q tests

# The loop margins against the design aim, which is above the limits. The
# sign-off runs it too, on a clean copy and with the planted Rc fault.
loop-aim: netlists
	$(PYTHON) -m coquill.loopaim

signoff: build
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build

-include mk/*.mk
