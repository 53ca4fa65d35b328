SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_DEVICE_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
SEQ_MODELS := $(SEQ_KIT)/verilog/primitives.v $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v
SEQ_PORTS := clk rst_n en bias_en follow hold hold_main clear ties clk_en ready
SEQ_IVERILOG := iverilog -g2012 -DFUNCTIONAL
SEQ_TB := rtl/tb/coquill_seq_tb.sv
SEQ_RESET_TB := rtl/tb/coquill_seq_reset_tb.sv
SEQ_SHORT := -Pcoquill_seq_tb.N_WAKE=2 -Pcoquill_seq_tb.N_READY=3 -Pcoquill_seq_tb.N_CLEAR_READY=5

.PHONY: seq seq-test

seq: build/seq/coquill_seq.v build/seq/coquill_seq.spice build/seq/sequence_clock.inc

# SYNTHESIS
# abc can hang under a long TMPDIR, so its scratch folder is kept short.
build/seq/coquill_seq.v: rtl/coquill_seq.sv scripts/synth_seq.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/seq/tmp
	TMPDIR=build/seq/tmp yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

# NETLIST
# The kit's cells are copied under their own names with junction areas and
# wire loads, because signoff replaces any cell that keeps a kit name with the
# kit's bare one.
build/seq/coquill_seq.spice: build/seq/coquill_seq.v scripts/seq_spice.py coquill/seqnet.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) scripts/seq_spice.py $< --top coquill_seq --cells $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice \
		--models $(SEQ_DEVICE_MODELS) --liberty $(SEQ_LIBERTY) --ports "$(SEQ_PORTS)" -o $@

# SEQUENCER BENCH CLOCK
# The whole-macro clock, written out over the 210 us of benches/seq/sequence.sp,
# which the wake benches (187 us) share
build/seq/sequence_clock.inc: benches/clock.inc benches/seq/unroll_clock.py
	@mkdir -p build/seq
	$(PYTHON) benches/seq/unroll_clock.py $< --until-us 210 --output $@

# LOGIC TESTS
# The kit's flip-flop models switch 1 ns after the edge, so the gate-level
# run of the testbench allows 2 ns.
seq-test: build/seq/coquill_seq.v
	@mkdir -p build/seq/sim
	$(SEQ_IVERILOG) -DUNIT_DELAY= -s coquill_seq_tb -o build/seq/sim/rtl.vvp \
		$(SEQ_TB) rtl/coquill_seq.sv $(SEQ_MODELS)
	vvp -n build/seq/sim/rtl.vvp
	$(SEQ_IVERILOG) -DUNIT_DELAY= $(SEQ_SHORT) -s coquill_seq_tb -o build/seq/sim/rtl_short.vvp \
		$(SEQ_TB) rtl/coquill_seq.sv $(SEQ_MODELS)
	vvp -n build/seq/sim/rtl_short.vvp
	$(SEQ_IVERILOG) -DUNIT_DELAY= -s coquill_seq_reset_tb -o build/seq/sim/reset.vvp \
		$(SEQ_RESET_TB) rtl/coquill_seq.sv $(SEQ_MODELS)
	vvp -n build/seq/sim/reset.vvp
	$(SEQ_IVERILOG) -DUNIT_DELAY=#1 -DGATE_LEVEL -Pcoquill_seq_tb.TOLERANCE=2 -s coquill_seq_tb \
		-o build/seq/sim/gates.vvp $(SEQ_TB) build/seq/coquill_seq.v $(SEQ_MODELS)
	vvp -n build/seq/sim/gates.vvp
	$(SEQ_IVERILOG) -DUNIT_DELAY=#1 -s coquill_seq_reset_tb -o build/seq/sim/gates_reset.vvp \
		$(SEQ_RESET_TB) build/seq/coquill_seq.v $(SEQ_MODELS)
	vvp -n build/seq/sim/gates_reset.vvp
