** a two-stage fragment with the OTA's net and device names
**.subckt ota vdd vss inp inm out ib en en_b
XMS2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMD2 o2 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.1 nf=1 mult=1 m=1
XML2 o2 ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=19.2 nf=1 mult=1 m=1
XCC o1 cz sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XRC out cz vss sky130_fd_pr__res_high_po W=1.41 L=16.7 mult=1 m=1
Cwire_o2 o2 vss 3f m=1
**.ends
.end
