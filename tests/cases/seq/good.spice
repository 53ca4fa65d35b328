* KIT CELLS WITH JUNCTION AREAS AND WIRE LOADS
.subckt coquill_sc_conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=500000u l=50000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=500000u l=50000u
.ends coquill_sc_conb_1

.subckt coquill_sc_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_cb# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 a_cb# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X2 a_m# a_cb# D VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X3 Q a_m# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 Q a_m# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 a_m# RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_a_cb a_cb# VGND 0.2f
cwire_a_m a_m# VGND 0.2f
.ends coquill_sc_dfrtp_1

.subckt coquill_sc_mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 a_sb# S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 a_sb# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X2 a_m# S A1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X3 a_m# a_sb# A0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X4 X a_m# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 X a_m# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_a_sb a_sb# VGND 0.2f
cwire_a_m a_m# VGND 0.2f
.ends coquill_sc_mux2_1

.subckt coquill_sc_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 Y A a_n1# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 a_n1# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cwire_a_n1 a_n1# VGND 0.2f
.ends coquill_sc_nand2_1

.subckt top clk rst_n a y q vdd vss
X_1_ vss a state_1 vss vss vdd vdd _0_ coquill_sc_mux2_1
X_2_ q one a vss vss vdd vdd y coquill_sc_mux2_1
Xstate_reg_0 clk _0_ rst_n vss vss vdd vdd q coquill_sc_dfrtp_1
X_3_ a q vss vss vdd vdd state_1 coquill_sc_nand2_1
X_4_ vss vss vdd vdd one _4__LO_open coquill_sc_conb_1
* WIRE LOADS
cwire_clk clk vss 1.5f
cwire_rst_n rst_n vss 1.5f
cwire_a a vss 2.5f
cwire_y y vss 1.5f
cwire_q q vss 2.5f
cwire_state_1 state_1 vss 2f
cwire__0_ _0_ vss 2f
cwire_one one vss 2f
.ends top
