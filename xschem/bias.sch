v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -200 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -600 -140 0 0 {name=p4 lab=ib1}
C {devices/opin.sym} -600 -100 0 0 {name=p5 lab=ib2}
C {devices/opin.sym} -600 -60 0 0 {name=p6 lab=vgnd}
C {devices/ipin.sym} -600 0 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -600 40 0 0 {name=p8 lab=en_b}
C {devices/iopin.sym} -600 80 0 0 {name=p9 lab=il1}
C {devices/iopin.sym} -600 120 0 0 {name=p10 lab=il2}
T {REFERENCE INPUT} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l3 lab=ref}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
T {series switch, off at Vgs = 0 in power-down
wide to pass 10 uA at ss and -40 C} -250 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l7 lab=ref}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l8 lab=vss}
T {parallel NMOS lowers the pin
voltage at tt and ff} -250 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l9 lab=ref}
C {devices/lab_pin.sym} -320 100 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} -280 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -280 100 0 1 {name=l12 lab=vss}
T {input diode, two mirror units} -250 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l13 lab=ref}
C {devices/lab_pin.sym} -320 300 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} -280 330 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -280 300 0 1 {name=l16 lab=vss}
T {input diode, two mirror units} -250 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l17 lab=ref}
C {devices/lab_pin.sym} -320 500 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} -280 530 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -280 500 0 1 {name=l20 lab=vss}
T {clamp, drives a gate only} -250 455 0 0 0.2 0.2 {}
T {OTA CURRENTS} 200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l21 lab=ib1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l22 lab=ref}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l24 lab=vss}
T {one unit, 5 uA
L = 4 for output resistance} 250 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l25 lab=ib2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l28 lab=vss}
T {one unit, 5 uA
L = 4 for output resistance} 250 -145 0 0 0.2 0.2 {}
T {VGND} 700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l29 lab=pgate}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l30 lab=ref}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l32 lab=vss}
T {one unit, 5 uA} 750 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M9 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l34 lab=pgate}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l35 lab=pgate}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l36 lab=vdd}
T {wide, leaves the sink
in saturation at 1.62 V} 750 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M10 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l38 lab=pgate}
C {devices/lab_pin.sym} 720 130 0 1 {name=l39 lab=vgnd}
C {devices/lab_pin.sym} 720 100 0 1 {name=l40 lab=vdd}
T {copy of M9} 750 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 720 330 0 1 {name=l43 lab=pgate}
C {devices/lab_pin.sym} 720 300 0 1 {name=l44 lab=vdd}
T {clamp, drives a gate only} 750 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R1 W=0.35 L=69 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l45 lab=vgnd}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l47 lab=vss}
T {0.35 V at 5 uA} 1230 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l48 lab=vgnd}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l49 lab=vss}
T {three of 0.72 pF, 0.15 us with R1
0.2 us with the OTA gates} 1230 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C2 model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l50 lab=vgnd}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C3 model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l52 lab=vgnd}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l53 lab=vss}
C {devices/capa.sym} 1600 -300 0 0 {name=Cwire_ref m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l56 lab=ref}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l57 lab=vss}
C {devices/capa.sym} 1600 -100 0 0 {name=Cwire_pgate m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l58 lab=pgate}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l59 lab=vss}
C {devices/capa.sym} 1600 100 0 0 {name=Cwire_vgnd m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l60 lab=vgnd}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M12 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l200 lab=il1}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l201 lab=ref}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l202 lab=il1_s1}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=M13 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l204 lab=il1_s1}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l205 lab=ref}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l206 lab=il1_s2}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=M14 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l208 lab=il1_s2}
C {devices/lab_pin.sym} 1580 20 0 0 {name=l209 lab=ref}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l210 lab=il1_s3}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 180 0 0 {name=M15 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l212 lab=il1_s3}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l213 lab=ref}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l214 lab=il1_s4}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 340 0 0 {name=M16 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l216 lab=il1_s4}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l217 lab=ref}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l218 lab=il1_s5}
C {devices/lab_pin.sym} 1620 340 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M17 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l220 lab=il1_s5}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l221 lab=ref}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l222 lab=il1_s6}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M18 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l224 lab=il1_s6}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l225 lab=ref}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l226 lab=il1_s7}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=M19 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l228 lab=il1_s7}
C {devices/lab_pin.sym} 1580 820 0 0 {name=l229 lab=ref}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l231 lab=vss}
T {limiter sink, 50 nA: eight 0.42/5 in series
make W/L 1/95, the unit's density. L 5 keeps
to a bin whose ss model is valid at -40 C} 1650 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M20 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l232 lab=il2}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l233 lab=ref}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l234 lab=il2_s1}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -140 0 0 {name=M21 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l236 lab=il2_s1}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l237 lab=ref}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l238 lab=il2_s2}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 20 0 0 {name=M22 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l240 lab=il2_s2}
C {devices/lab_pin.sym} 1980 20 0 0 {name=l241 lab=ref}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l242 lab=il2_s3}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 180 0 0 {name=M23 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l244 lab=il2_s3}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l245 lab=ref}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l246 lab=il2_s4}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 340 0 0 {name=M24 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l248 lab=il2_s4}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l249 lab=ref}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l250 lab=il2_s5}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M25 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l252 lab=il2_s5}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l253 lab=ref}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l254 lab=il2_s6}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l255 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=M26 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l256 lab=il2_s6}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l257 lab=ref}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l258 lab=il2_s7}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 820 0 0 {name=M27 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l260 lab=il2_s7}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l261 lab=ref}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l263 lab=vss}
T {limiter sink, 50 nA: eight 0.42/5 in series
make W/L 1/95, the unit's density. L 5 keeps
to a bin whose ss model is valid at -40 C} 2050 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l400 lab=il1}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l401 lab=en_b}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l402 lab=vss}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l403 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l404 lab=il2}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l405 lab=en_b}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l406 lab=vss}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l407 lab=vss}
T {clamp each limiter sink to ground while off: the
falling gates of the stack would kick it 0.39 V below} 2400 -420 0 0 0.2 0.2 {}
