# GENERATED SCHEMATICS
# caparray.sch and clkgen.sch are typed out by scripts; the checks regenerate
# them into build/ and compare with the committed files.
.PHONY: caparray-schematic clkgen-schematic schematics-check

caparray-schematic:
	$(PYTHON) scripts/make_caparray.py --output xschem/caparray.sch

clkgen-schematic:
	$(PYTHON) scripts/make_clkgen.py > xschem/clkgen.sch

schematics-check: build/generated/caparray.sch build/generated/clkgen.sch
	cmp build/generated/caparray.sch xschem/caparray.sch
	cmp build/generated/clkgen.sch xschem/clkgen.sch

build/generated/caparray.sch: scripts/make_caparray.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/make_caparray.py --output $@

build/generated/clkgen.sch: scripts/make_clkgen.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/make_clkgen.py > $@

# BENCH CLOCK
.PHONY: bench-clock
bench-clock:
	$(PYTHON) scripts/make_clock.py --output benches/clock.inc

schematics-check: build/generated/clock.inc
build/generated/clock.inc: scripts/make_clock.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/make_clock.py --output $@
	cmp $@ benches/clock.inc
