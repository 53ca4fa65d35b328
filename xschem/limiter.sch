v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=o}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=il}
C {devices/ipin.sym} -300 180 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=en_b}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MLIM L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=p}
T {limit, twice MREP: 100 nA from the
plate while the OTA slews, lvt with its
well on p; L 1 keeps the gate charge
that its reset takes from the plate small} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MREP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=g}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=p}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=p}
T {replica diode, holds g one
Vsg at 50 nA below the plate} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MRES L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=g}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=p}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=p}
T {ties g to the plate while disabled,
so MLIM starts off (plates above Vth)} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSINK L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=g}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=il}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {passes the 50 nA sink of bias only
when enabled, L 2 for low leakage} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 420 430 0 1 {name=l19 lab=o}
C {devices/lab_pin.sym} 420 400 0 1 {name=l20 lab=vss}
T {series switch on the OTA side,
so p and g never move in power-down} 440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 780 400 0 0 {name=l22 lab=en_b}
C {devices/lab_pin.sym} 820 430 0 1 {name=l23 lab=o}
C {devices/lab_pin.sym} 820 400 0 1 {name=l24 lab=vdd}
T {as the tgate unit} 840 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=Cwire_g m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 770 0 1 {name=l25 lab=g}
C {devices/lab_pin.sym} 0 830 0 1 {name=l26 lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=Cwire_x m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 770 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 200 830 0 1 {name=l28 lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=Cwell m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 770 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} 400 830 0 1 {name=l30 lab=vss}
T {n-well junction of MLIM, MREP and MRES on p,
about 3 um by 6 um, as its capacitance} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRESN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l31 lab=g}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 lab=en_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l33 lab=p}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l34 lab=vss}
T {with MRES, ties g to the plate at
any plate voltage in power-down} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MLN L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l40 lab=p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l42 lab=x}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l43 lab=vss}
T {limit towards the OTA, twice MREPN: about 90 nA
from the plate when the OTA output is low, where
the plate is below the Vsg that MREP needs} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MREPN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l44 lab=gn}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l45 lab=gn}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l46 lab=x}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l47 lab=vss}
T {replica diode, holds gn one
Vgs at 45 nA above the OTA side} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MSRC L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l49 lab=ib}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l50 lab=s}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l51 lab=vdd}
T {about 45 nA, mirrors the OTA's
bias diode (W/L 6/0.5) at 1/114} 840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MSW L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l52 lab=s}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l53 lab=en_b}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l54 lab=gn}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l55 lab=vdd}
T {passes the source only when
enabled, so no charge reaches
the isolated x in power-down} 1240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MRN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l56 lab=gn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l57 lab=en_b}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l58 lab=x}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l59 lab=vss}
T {ties gn to x while disabled,
so MLN starts off} 1640 1130 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 800 0 0 {name=Cwire_gn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 770 0 1 {name=l60 lab=gn}
C {devices/lab_pin.sym} 600 830 0 1 {name=l61 lab=vss}
