* Made-up cells in the kit's form, for the netlist writer's tests

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_n1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_n1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 a_sb# S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_sb# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 a_m# S A1 VNB sky130_fd_pr__special_nfet_01v8 w=360000u
+ l=150000u
X3 a_m# a_sb# A0 VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X4 X a_m# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 X a_m# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_cb# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_cb# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 a_m# a_cb# D VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X3 Q a_m# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Q a_m# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_m# RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR
+ HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=500000u l=50000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=500000u l=50000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a_ab# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_ab# A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=640000u l=150000u
X2 X a_ab# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_ab# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
