v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -1200 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -500 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -1120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -500 -1080 0 0 {name=p4 lab=inm}
C {devices/opin.sym} -300 -1040 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -500 -1040 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -500 -1000 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -500 -960 0 0 {name=p8 lab=en_b}
T {BIAS} 0 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPB L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 lab=vdd}
T {ib diode, W/L 12 keeps
ib above 0.4 V at ss} -60 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MB1 L=0.5 W=5.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l7 lab=vbc}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l8 lab=vdd}
T {4.75 uA into the
vbc and vbn branch} 340 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MPD L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l10 lab=xpc}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l11 lab=xpc}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l12 lab=vdd}
T {vbpc diode, 0.25 uA/um,
under the MPC density} 740 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=RB2 W=0.35 L=139 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l13 lab=xpc}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l15 lab=vss}
T {139 kOhm at 2.5 uA leaves
0.28 V across MP1 and MP2} 740 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=RB1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l16 lab=vbc}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 lab=vss}
T {43 kOhm sets the
fold nodes near 0.2 V} 340 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNB L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l22 lab=vss}
T {vbn diode,
copy of the sinks} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB2 L=8 W=8.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l23 lab=vbpc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l26 lab=vss}
T {2.5 uA for vbpc} 740 50 0 0 0.15 0.15 {}
T {STAGE 1} 1200 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MT L=0.5 W=8.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l28 lab=ib}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l30 lab=vdd}
T {tail 6.3 uA,
1.4 x MPB} 1140 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M2 L=0.8 W=150 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l32 lab=inm}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l33 lab=f1}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l34 lab=tail}
T {pair 120 um2 for offset, body at the
tail, 8 fingers for ABBA in the layout} 1140 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M1 L=0.8 W=150 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l36 lab=inp}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l37 lab=f2}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l38 lab=tail}
T {W/L 190 leaves the
tail 0.2 V at ss} 1540 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN1 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l39 lab=f1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l42 lab=vss}
T {sink 4.6 uA, 128 um2
for offset, Vdsat 0.13 V} 1540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN2 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l43 lab=f2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l46 lab=vss}
T {copy of MN1} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l47 lab=m}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l48 lab=vbc}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l49 lab=f1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l50 lab=vss}
T {cascode 1.5 uA, short L
for a fast fold node} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l51 lab=o1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l52 lab=vbc}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l53 lab=f2}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l54 lab=vss}
T {copy of MC1} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=MP1 L=3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l56 lab=m}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l57 lab=pc1}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l58 lab=vdd}
T {mirror, 12 um2 keeps
its pole near 15 MHz} 1540 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MP2 L=3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l60 lab=m}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l61 lab=pc2}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l62 lab=vdd}
T {copy of MP1} 1940 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPC1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l63 lab=pc1}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l64 lab=vbpc}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l65 lab=m}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l66 lab=vdd}
T {cascode, 0.30 uA/um,
over the MPD density} 1540 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MPC2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l67 lab=pc2}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l68 lab=vbpc}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l69 lab=o1}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l70 lab=vdd}
T {copy of MPC1} 1940 -550 0 0 0.15 0.15 {}
T {STAGE 2} 2400 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=ML2 L=0.5 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l72 lab=ib}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l73 lab=o2}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l74 lab=vdd}
T {load 14 uA,
3.2 x MPB} 2340 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MS2 L=0.5 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l75 lab=o2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l76 lab=o1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l78 lab=vss}
T {gm2, current
density of MF} 2340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MD2 L=0.5 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l79 lab=o2}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l80 lab=o2}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l82 lab=vss}
T {diode sets the low Ro2
that damps the output pair} 2740 50 0 0 0.15 0.15 {}
T {STAGE 3 AND FEEDFORWARD} 2800 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=MM3 L=0.35 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -930 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l84 lab=g3}
C {devices/lab_pin.sym} 2820 -870 0 1 {name=l85 lab=g3}
C {devices/lab_pin.sym} 2820 -900 0 1 {name=l86 lab=vdd}
T {mirror diode, L 0.35
for a fast gate node} 2740 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -900 0 0 {name=MO3 L=0.35 W=13.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -930 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 3180 -900 0 0 {name=l88 lab=g3}
C {devices/lab_pin.sym} 3220 -870 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 3220 -900 0 1 {name=l90 lab=vdd}
T {4 x MM3,
24 uA output source} 3140 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MS3 L=0.5 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l91 lab=g3}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l92 lab=o2}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l94 lab=vss}
T {2 x MD2,
7.4 uA} 2740 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MF L=0.5 W=8.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l95 lab=out}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l96 lab=o1}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l98 lab=vss}
T {gmf, W 1.96 x MS2
sets the output current} 3140 -250 0 0 0.15 0.15 {}
T {COMPENSATION} 3600 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -630 0 1 {name=l99 lab=o1}
C {devices/lab_pin.sym} 3600 -570 0 1 {name=l100 lab=cz}
T {1.8 pF, GBW 4.6 MHz,
bottom plate on the Rc side} 3540 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -300 0 0 {name=RC W=1.41 L=16.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -330 0 1 {name=l101 lab=cz}
C {devices/lab_pin.sym} 3600 -270 0 1 {name=l102 lab=out}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l103 lab=vss}
T {4.1 kOhm, gmf Rc of
1.1 at ff and 2.0 at ss} 3540 -250 0 0 0.15 0.15 {}
T {CLAMPS} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=KP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l105 lab=en}
C {devices/lab_pin.sym} 20 630 0 1 {name=l106 lab=ib}
C {devices/lab_pin.sym} 20 600 0 1 {name=l107 lab=vdd}
T {small, L 0.5
for low leakage} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=KP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 420 630 0 1 {name=l110 lab=vbpc}
C {devices/lab_pin.sym} 420 600 0 1 {name=l111 lab=vdd}
T {as KP1} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=KP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l113 lab=en}
C {devices/lab_pin.sym} 820 630 0 1 {name=l114 lab=m}
C {devices/lab_pin.sym} 820 600 0 1 {name=l115 lab=vdd}
T {as KP1} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=KP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l117 lab=en}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l118 lab=g3}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l119 lab=vdd}
T {as KP1} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=KN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l120 lab=vbn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l121 lab=en_b}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l123 lab=vss}
T {as KP1, vbc
follows through RB1} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=KN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l124 lab=k2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l125 lab=en_b}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l127 lab=vss}
T {as KP1, in series with KD2} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=KD2 L=0.5 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l300 lab=o1}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l301 lab=o1}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l302 lab=k2}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l303 lab=vss}
T {diode under the o1 clamp: o1 falls only to
about Vt, so Cc kicks out by a quarter volt, not
0.6 V; a quarter of MF, so MF carries only four
times its decay current from out in power-down} 1940 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=KN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l128 lab=o2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l129 lab=en_b}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l131 lab=vss}
T {as KP1} 2340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=KP5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l161 lab=en}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l162 lab=pc1}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l163 lab=vdd}
T {as KP1, pc1 to vdd
across the off MP1} 2740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=KP6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l165 lab=en}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l166 lab=pc2}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l167 lab=vdd}
T {as KP1, pc2 to vdd
across the off MP2} 3140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=KP7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l169 lab=en}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l170 lab=tail}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l171 lab=vdd}
T {as KP1, tail and the pair's
well rise, so inp and inm
are kicked up, never down} 3540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=KN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l172 lab=tail}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l173 lab=en_b}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l174 lab=f1}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l175 lab=vss}
T {as KP1, lets the fold node rise
with the tail that KP7 lifts, so MN1
holds Vgs = 0. An NMOS, because a
PMOS here stopped the operating
point. Runs with Vgs of -0.2 V} 3940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=KN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l176 lab=tail}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l177 lab=en_b}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l178 lab=f2}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l179 lab=vss}
T {as KN4, MN2 holds Vgs = 0} 4340 650 0 0 0.15 0.15 {}
T {PAIR WELL} 4800 520 0 0 0.3 0.3 {}
C {devices/capa.sym} 4800 600 0 0 {name=Cwell_tail m=1 value=94f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 4800 570 0 1 {name=l180 lab=tail}
C {devices/lab_pin.sym} 4800 630 0 1 {name=l181 lab=vss}
T {n-well of the pair to the substrate, 775 um2
and 114 um as drawn (34 x 23 um), ps2nw at 1.0 V
reverse. A capacitor, because signoff calls every
kit device as a subcircuit and ps2nw is a model} 4740 680 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 820 0 0 0.3 0.3 {}
T {3 fF on each internal net, about 30 um of route at 0.1 fF/um} 0 1000 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 900 0 0 {name=Cwire_o1 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 0 870 0 1 {name=l132 lab=o1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l133 lab=vss}
C {devices/capa.sym} 200 900 0 0 {name=Cwire_o2 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 200 870 0 1 {name=l134 lab=o2}
C {devices/lab_pin.sym} 200 930 0 1 {name=l135 lab=vss}
C {devices/capa.sym} 400 900 0 0 {name=Cwire_m m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 400 870 0 1 {name=l136 lab=m}
C {devices/lab_pin.sym} 400 930 0 1 {name=l137 lab=vss}
C {devices/capa.sym} 600 900 0 0 {name=Cwire_f1 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 600 870 0 1 {name=l138 lab=f1}
C {devices/lab_pin.sym} 600 930 0 1 {name=l139 lab=vss}
C {devices/capa.sym} 800 900 0 0 {name=Cwire_f2 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 800 870 0 1 {name=l140 lab=f2}
C {devices/lab_pin.sym} 800 930 0 1 {name=l141 lab=vss}
C {devices/capa.sym} 1000 900 0 0 {name=Cwire_tail m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l142 lab=tail}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l143 lab=vss}
C {devices/capa.sym} 1200 900 0 0 {name=Cwire_g3 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l144 lab=g3}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l145 lab=vss}
C {devices/capa.sym} 1400 900 0 0 {name=Cwire_pc1 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1400 870 0 1 {name=l146 lab=pc1}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l147 lab=vss}
C {devices/capa.sym} 1600 900 0 0 {name=Cwire_pc2 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l148 lab=pc2}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l149 lab=vss}
C {devices/capa.sym} 1800 900 0 0 {name=Cwire_cz m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l150 lab=cz}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l151 lab=vss}
C {devices/capa.sym} 2000 900 0 0 {name=Cwire_vbn m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l152 lab=vbn}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l153 lab=vss}
C {devices/capa.sym} 2200 900 0 0 {name=Cwire_vbc m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2200 870 0 1 {name=l154 lab=vbc}
C {devices/lab_pin.sym} 2200 930 0 1 {name=l155 lab=vss}
C {devices/capa.sym} 2400 900 0 0 {name=Cwire_vbpc m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l156 lab=vbpc}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l157 lab=vss}
C {devices/capa.sym} 2600 900 0 0 {name=Cwire_xpc m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2600 870 0 1 {name=l158 lab=xpc}
C {devices/lab_pin.sym} 2600 930 0 1 {name=l159 lab=vss}
