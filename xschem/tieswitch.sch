v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 100 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=g}
C {devices/ipin.sym} -200 -160 0 0 {name=p4 lab=g_b}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {as the tgate unit} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=g_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {as the tgate unit} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=n}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {200 kOhm on the vcm side: a tie moves
10 pF by 0.5 V at under 2.5 uA} 640 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=Cwire_n m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l12 lab=n}
C {devices/lab_pin.sym} 900 30 0 1 {name=l13 lab=vss}
