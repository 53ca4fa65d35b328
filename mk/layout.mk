PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OTA_LAYOUT := build/layout/ota.gds

.PHONY: ota-layout ota-layout-png ota-loop-blocks

# DRAWN OTA
# Magic writes the GDS, the .mag cells and the C-only extraction into
# build/layout. The LVS netlist leaves out the wire-load estimates and the
# pair's well capacitor, which the extraction replaces.
ota-layout: $(OTA_LAYOUT) build/xschem/lvs/ota.spice

$(OTA_LAYOUT): layout/ota.tcl
	@rm -rf build/layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/ota.tcl) > magic.log 2>&1 \
		|| { tail -20 magic.log >&2; exit 1; }
	@if grep -n 'Error\|error:' build/layout/magic.log; then echo "$@: Magic reported an error" >&2; exit 1; fi
	@test -s $@

build/xschem/lvs/ota.spice: xschem/ota.sch xschem/xschemrc
	@mkdir -p build/xschem/lvs $(XSCHEM_HOME)
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set lvs_ignore 1' -o build/xschem/lvs $<
	@test -s $@
	@if grep -n 'IS MISSING' $@; then echo "$@: a symbol is missing" >&2; rm -f $@; exit 1; fi

# The OTA's loop bench takes the blocks around it as plain subcircuits
OTA_NEIGHBOURS := bias tgate nswitch holdswitch limiter tieswitch caparray
ota-loop-blocks: $(OTA_NEIGHBOURS:%=build/xschem/sub/%.spice)

build/xschem/sub/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem/sub $(XSCHEM_HOME)
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem/sub $<
	@test -s $@
	@if grep -n 'IS MISSING' $@; then echo "$@: a symbol is missing" >&2; rm -f $@; exit 1; fi

# The committed picture of the layout
ota-layout-png: $(OTA_LAYOUT)
	$(PYTHON_EXE) scripts/plot_layout.py $(OTA_LAYOUT) doc/ota_layout.png --cell ota

# The OTA's own sign-off and the typical filter run simulate the layout
signoff: ota-layout ota-loop-blocks
filter-typical: ota-layout
