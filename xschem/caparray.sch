v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=ca_t}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=ca_b}
C {devices/iopin.sym} -300 200 0 0 {name=p3 lab=cb_t}
C {devices/iopin.sym} -300 240 0 0 {name=p4 lab=cb_b}
C {devices/iopin.sym} -300 400 0 0 {name=p5 lab=c1_t}
C {devices/iopin.sym} -300 440 0 0 {name=p6 lab=c1_b}
C {devices/iopin.sym} -300 600 0 0 {name=p7 lab=c2_t}
C {devices/iopin.sym} -300 640 0 0 {name=p8 lab=c2_b}
C {devices/iopin.sym} -300 800 0 0 {name=p9 lab=c3_t}
C {devices/iopin.sym} -300 840 0 0 {name=p10 lab=c3_b}
C {devices/iopin.sym} -300 1000 0 0 {name=p11 lab=c4_t}
C {devices/iopin.sym} -300 1040 0 0 {name=p12 lab=c4_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C_ca_1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_C_ca_1_t lab=ca_t}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_C_ca_1_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C_ca_2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l_C_ca_2_t lab=ca_t}
C {devices/lab_pin.sym} 120 30 0 0 {name=l_C_ca_2_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C_ca_3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l_C_ca_3_t lab=ca_t}
C {devices/lab_pin.sym} 240 30 0 0 {name=l_C_ca_3_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C_ca_4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l_C_ca_4_t lab=ca_t}
C {devices/lab_pin.sym} 360 30 0 0 {name=l_C_ca_4_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C_ca_5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l_C_ca_5_t lab=ca_t}
C {devices/lab_pin.sym} 480 30 0 0 {name=l_C_ca_5_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C_ca_6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l_C_ca_6_t lab=ca_t}
C {devices/lab_pin.sym} 600 30 0 0 {name=l_C_ca_6_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C_ca_7 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l_C_ca_7_t lab=ca_t}
C {devices/lab_pin.sym} 720 30 0 0 {name=l_C_ca_7_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C_ca_8 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l_C_ca_8_t lab=ca_t}
C {devices/lab_pin.sym} 840 30 0 0 {name=l_C_ca_8_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C_ca_9 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l_C_ca_9_t lab=ca_t}
C {devices/lab_pin.sym} 960 30 0 0 {name=l_C_ca_9_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C_ca_10 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l_C_ca_10_t lab=ca_t}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l_C_ca_10_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C_ca_11 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l_C_ca_11_t lab=ca_t}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l_C_ca_11_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=C_ca_12 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l_C_ca_12_t lab=ca_t}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l_C_ca_12_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C_ca_13 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l_C_ca_13_t lab=ca_t}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l_C_ca_13_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C_ca_14 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l_C_ca_14_t lab=ca_t}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l_C_ca_14_b lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C_ca_15 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l_C_ca_15_t lab=ca_t}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l_C_ca_15_b lab=ca_b}
T {CA: 15 units of 8.5 x 8.5 um, about 150 fF each} -150 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C_cb_1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l_C_cb_1_t lab=cb_t}
C {devices/lab_pin.sym} 0 230 0 0 {name=l_C_cb_1_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 0 0 {name=C_cb_2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l_C_cb_2_t lab=cb_t}
C {devices/lab_pin.sym} 120 230 0 0 {name=l_C_cb_2_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=C_cb_3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l_C_cb_3_t lab=cb_t}
C {devices/lab_pin.sym} 240 230 0 0 {name=l_C_cb_3_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=C_cb_4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l_C_cb_4_t lab=cb_t}
C {devices/lab_pin.sym} 360 230 0 0 {name=l_C_cb_4_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=C_cb_5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l_C_cb_5_t lab=cb_t}
C {devices/lab_pin.sym} 480 230 0 0 {name=l_C_cb_5_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C_cb_6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l_C_cb_6_t lab=cb_t}
C {devices/lab_pin.sym} 600 230 0 0 {name=l_C_cb_6_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C_cb_7 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l_C_cb_7_t lab=cb_t}
C {devices/lab_pin.sym} 720 230 0 0 {name=l_C_cb_7_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=C_cb_8 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l_C_cb_8_t lab=cb_t}
C {devices/lab_pin.sym} 840 230 0 0 {name=l_C_cb_8_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=C_cb_9 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l_C_cb_9_t lab=cb_t}
C {devices/lab_pin.sym} 960 230 0 0 {name=l_C_cb_9_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=C_cb_10 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l_C_cb_10_t lab=cb_t}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l_C_cb_10_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C_cb_11 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l_C_cb_11_t lab=cb_t}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l_C_cb_11_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 200 0 0 {name=C_cb_12 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l_C_cb_12_t lab=cb_t}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l_C_cb_12_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=C_cb_13 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l_C_cb_13_t lab=cb_t}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l_C_cb_13_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=C_cb_14 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l_C_cb_14_t lab=cb_t}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l_C_cb_14_b lab=cb_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 200 0 0 {name=C_cb_15 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l_C_cb_15_t lab=cb_t}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l_C_cb_15_b lab=cb_b}
T {CB: 15 units of 8.5 x 8.5 um, about 150 fF each} -150 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C_c1_1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l_C_c1_1_t lab=c1_t}
C {devices/lab_pin.sym} 0 430 0 0 {name=l_C_c1_1_b lab=c1_b}
T {C1: 1 units of 8.5 x 8.5 um, about 150 fF each} -150 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C_c2_1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_C_c2_1_t lab=c2_t}
C {devices/lab_pin.sym} 0 630 0 0 {name=l_C_c2_1_b lab=c2_b}
T {C2: 1 units of 8.5 x 8.5 um, about 150 fF each} -150 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C_c3_1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l_C_c3_1_t lab=c3_t}
C {devices/lab_pin.sym} 0 830 0 0 {name=l_C_c3_1_b lab=c3_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 800 0 0 {name=C_c3_2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 0 {name=l_C_c3_2_t lab=c3_t}
C {devices/lab_pin.sym} 120 830 0 0 {name=l_C_c3_2_b lab=c3_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 800 0 0 {name=C_c3_3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l_C_c3_3_t lab=c3_t}
C {devices/lab_pin.sym} 240 830 0 0 {name=l_C_c3_3_b lab=c3_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=C_c3_4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 0 {name=l_C_c3_4_t lab=c3_t}
C {devices/lab_pin.sym} 360 830 0 0 {name=l_C_c3_4_b lab=c3_b}
T {C3: 4 units of 8.5 x 8.5 um, about 150 fF each} -150 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C_c4_1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l_C_c4_1_t lab=c4_t}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l_C_c4_1_b lab=c4_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1000 0 0 {name=C_c4_2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l_C_c4_2_t lab=c4_t}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l_C_c4_2_b lab=c4_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1000 0 0 {name=C_c4_3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 0 {name=l_C_c4_3_t lab=c4_t}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l_C_c4_3_b lab=c4_b}
T {C4: 3 units of 8.5 x 8.5 um, about 150 fF each} -150 920 0 0 0.2 0.2 {}
T {Generated by scripts/make_caparray.py. Every unit is its own instance so that each gets its own mismatch draw.} -300 -200 0 0 0.3 0.3 {}
