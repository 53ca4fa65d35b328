v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 100 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=g}
C {devices/ipin.sym} -300 -160 0 0 {name=p4 lab=g_b}
C {devices/iopin.sym} -300 240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {standard Vt for low leakage, two fingers put the
plate a on the shared drain, the least junction
that can leak the held charge away in power-down} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=g_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {dummy, half of M1, on the OTA side
only: a dummy on the plate would
triple the plate's junction} 40 130 0 0 0.2 0.2 {}
