* The macro with the sequencer's outputs held at their RUN levels by a kit tie
* cell, for benches in which the logic does not act
.subckt coquill_run vdd vss vin vout vcm ibias bias_on clk
vsup_seq vdd vdd_seq 0
xtie vss vss vdd_seq vdd_seq bias_on low sky130_fd_sc_hd__conb_1
xcore vdd vss vin vout vcm ibias clk bias_on low low low low low bias_on coquill_core
.ends coquill_run

* A plain 500 kHz clock with 5 ns edges serves, because no flip-flop is
* simulated.
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
