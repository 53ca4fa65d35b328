Coquill OTA loop bench: Tian loop gain of the output OTA in the biquad, integrating phase, 10 pF
.include ../spice/biquad.spice
* The blocks around the OTA, as subcircuits from their schematics, because
* the OTA's configuration lists the drawn OTA alone.
.include ../build/xschem/sub/bias.spice
.include ../build/xschem/sub/tgate.spice
.include ../build/xschem/sub/nswitch.spice
.include ../build/xschem/sub/holdswitch.spice
.include ../build/xschem/sub/limiter.spice
.include ../build/xschem/sub/tieswitch.spice
.include ../build/xschem/sub/caparray.spice

* SWITCHES FROZEN IN PHASE 2, RUN
.param sp1=0 sp2=1 shold=1 sfol=0
.include frozen.inc

* BIQUAD, LOOP OPENED AT THE OUTPUT OTA
xbq vdd vdd vdd 0 vin vcm vgnd v1 v1 vout vout_ota a1 a2 ib1 ib2
+ il1 il2 on on_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b hl hl_b biquad
xbias vdd 0 ibias ib1 ib2 vgnd on on_b il1 il2 bias
vprobe vout_ota vout dc 0 ac 0
iprobe 0 vout_ota dc 0 ac 0

* BENCH-ONLY DC PATHS
* As in the biquad's loop bench: each inverting input follows its output at
* DC, shifted by vcm - vgnd, and the resistor damps the resonance of the
* inductor with the integrating capacitor.
bdc1 dc1 0 v={v(v1) - (v(vcm) - v(vgnd))}
ldc1 dc1 a1 1g
rdc1 dc1 a1 10g
bdc2 dc2 0 v={v(vout) - (v(vcm) - v(vgnd))}
ldc2 dc2 a2 1g
rdc2 dc2 a2 10g

* The operating point of the whole biquad is found from a cold start only
* at some corners, so it starts from the held state.
.nodeset v(vout)={vdd/2} v(v1)={vdd/2} v(a1)=0.35 v(a2)=0.35 v(vgnd)=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_vout = v(vout)
let op_a2 = v(a2)
print op_vout op_a2

* The sweep starts far below the dominant pole, so that T is real there.
alter @vprobe[acmag]=1
ac dec 40 1u 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1u 10g
let t = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(vout_ota)-ac1.v(vout_ota)*ac2.i(vprobe))+ac1.v(vout_ota)+ac2.i(vprobe)))
let t_re = real(t)
let t_im = imag(t)
wrdata ota_loop.dat t_re t_im
.endc
.end
