CROSSINGS_CONFIG := long/crossings.toml
CROSSINGS_OUT ?= build/crossings
CROSSINGS_NETLISTS ?= build/xschem

.PHONY: crossings

# CORNER CROSSINGS
# Run once before the corners count as closed, not on every landing, so make
# check leaves it out. Two runs at a time, one ngspice thread each.
crossings: netlists
	signoff run $(CROSSINGS_CONFIG) -j 2 --out $(CROSSINGS_OUT) -D netlists=$(CROSSINGS_NETLISTS)
