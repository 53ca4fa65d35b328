set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/coquill_seq.sv

# MAP
# FSM extraction stays off, because the state bits are the flip-flops that
# drive the switch controls and a recoded state would decode them with gates.
yosys synth -top coquill_seq -flatten -nofsm
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean
yosys check -assert

# WRITE
yosys tee -q -o build/seq/coquill_seq.stat stat -liberty $liberty
yosys write_verilog -noattr build/seq/coquill_seq.v
