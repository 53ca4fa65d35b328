.subckt top clk rst_n a y q vdd vss
X_1_ vss a state_1 vss vss vdd vdd _0_ sky130_fd_sc_hd__mux2_1
X_2_ q one a vss vss vdd vdd y sky130_fd_sc_hd__mux2_1
Xstate_reg_0 clk _0_ rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
X_3_ a q vss vss vdd vdd state_1 sky130_fd_sc_hd__nand2_1
X_4_ vss vss vdd vdd one _4__LO_open sky130_fd_sc_hd__conb_1
.ends top
