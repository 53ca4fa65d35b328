# Coquill: switched-capacitor Butterworth low-pass macro for SKY130.
#   make        builds every netlist from source and runs the whole filter at
#               the typical corner, printing its main figures
#   make check  runs the tests and the whole sign-off
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM_HOME ?= $(HOME)/.xschem
CELLS := ota bias clkgen tgate nswitch holdswitch limiter tieswitch caparray
SIGNOFF_CONFIG := signoff/coquill.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_027C_1v80

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all build netlists filter-typical check pytest signoff clean

all: filter-typical

build: netlists seq

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@
	@if grep -n 'IS MISSING' $@; then echo "$@: a symbol is missing" >&2; rm -f $@; exit 1; fi

# WHOLE FILTER AT THE TYPICAL CORNER
filter-typical: build
	signoff sim $(SIGNOFF_CONFIG) filter --corner $(TYPICAL)

# TESTS AND SIGN-OFF
check: pytest seq-test schematics-check signoff

pytest: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them fails.
signoff: build
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

-include mk/*.mk
