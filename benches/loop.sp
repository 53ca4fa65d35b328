Coquill loop bench: Tian loop gain of each OTA, integrating phases and wake-up followers
.include ../spice/biquad.spice
.param sp1=1 sp2=0 shold=1 sfol=0 kshift=1 ldc=1g

* SOURCES
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 500
vin_src vin_s 0 {vdd/2}
rin vin_s vin 1k
iref vdd ibias 10u
rref vdd ibias 10meg

* FROZEN SWITCH CONTROLS
vp1 p1 0 {vdd*sp1}
vp1b p1_b 0 {vdd*(1-sp1)}
vp1e p1e 0 {vdd*sp1}
vp1eb p1e_b 0 {vdd*(1-sp1)}
vp2 p2 0 {vdd*sp2}
vp2b p2_b 0 {vdd*(1-sp2)}
vp2e p2e 0 {vdd*sp2}
vp2eb p2e_b 0 {vdd*(1-sp2)}
vhv hv 0 {vdd*shold}
vhvb hv_b 0 {vdd*(1-shold)}
vhm hm 0 {vdd*shold}
vhmb hm_b 0 {vdd*(1-shold)}
vfol fol 0 {vdd*sfol}
vfolb fol_b 0 {vdd*(1-sfol)}
vtie tie 0 0
vtieb tie_b 0 {vdd}
von on 0 {vdd}
vonb on_b 0 0

* BIQUAD WITH A PROBE AT EACH OTA OUTPUT
xbq vdd vdd vdd 0 vin vcm vgnd v1 v1_ota vout vout_ota a1 a2 ib1 ib2
+ on on_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b biquad
xbias vdd 0 ibias ib1 ib2 vgnd on on_b bias
cload vout 0 10p
vprobe1 v1_ota v1 dc 0 ac 0
iprobe1 0 v1_ota dc 0 ac 0
vprobe2 vout_ota vout dc 0 ac 0
iprobe2 0 vout_ota dc 0 ac 0

* BENCH-ONLY DC PATHS
* The inductor shorts each inverting input to its output at DC, shifted by
* vcm - vgnd while integrating, so the operating point is the held state.
bdc1 dc1 0 v={v(v1) - kshift*(v(vcm) - v(vgnd))}
ldc1 dc1 a1 {ldc}
bdc2 dc2 0 v={v(vout) - kshift*(v(vcm) - v(vgnd))}
ldc2 dc2 a2 {ldc}

.control

* FIRST INTEGRATOR, PHASE 1
op
let op1_v1 = v(v1)
let op1_vout = v(vout)
print op1_v1 op1_vout
alter @vprobe1[acmag]=1
ac dec 40 100 10g
alter @vprobe1[acmag]=0
alter @iprobe1[acmag]=1
ac dec 40 100 10g
let t = -1/(1-1/(2*(ac1.i(vprobe1)*ac2.v(v1_ota)-ac1.v(v1_ota)*ac2.i(vprobe1))+ac1.v(v1_ota)+ac2.i(vprobe1)))
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf1 when tdb=0
meas ac ph1 find tph when tdb=0
meas ac gdb1 find tdb when tph=-180
let pm1_deg = 180 + ph1
let gm1_db = -gdb1
print pm1_deg gm1_db ugf1
alter @iprobe1[acmag]=0

* SECOND INTEGRATOR, PHASE 2
alterparam sp1=0
alterparam sp2=1
reset
op
let op2_v1 = v(v1)
let op2_vout = v(vout)
print op2_v1 op2_vout
alter @vprobe2[acmag]=1
ac dec 40 100 10g
alter @vprobe2[acmag]=0
alter @iprobe2[acmag]=1
ac dec 40 100 10g
let t = -1/(1-1/(2*(ac3.i(vprobe2)*ac4.v(vout_ota)-ac3.v(vout_ota)*ac4.i(vprobe2))+ac3.v(vout_ota)+ac4.i(vprobe2)))
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf2 when tdb=0
meas ac ph2 find tph when tdb=0
meas ac gdb2 find tdb when tph=-180
let pm2_deg = 180 + ph2
let gm2_db = -gdb2
print pm2_deg gm2_db ugf2

* FOLLOWERS
alterparam sp2=0
alterparam shold=0
alterparam sfol=1
alterparam kshift=0
reset
op
let opf_v1 = v(v1)
let opf_vout = v(vout)
print opf_v1 opf_vout
alter @vprobe1[acmag]=1
ac dec 40 100 10g
alter @vprobe1[acmag]=0
alter @iprobe1[acmag]=1
ac dec 40 100 10g
alter @iprobe1[acmag]=0
alter @vprobe2[acmag]=1
ac dec 40 100 10g
alter @vprobe2[acmag]=0
alter @iprobe2[acmag]=1
ac dec 40 100 10g
let t = -1/(1-1/(2*(ac5.i(vprobe1)*ac6.v(v1_ota)-ac5.v(v1_ota)*ac6.i(vprobe1))+ac5.v(v1_ota)+ac6.i(vprobe1)))
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugff1 when tdb=0
meas ac phf1 find tph when tdb=0
meas ac gdbf1 find tdb when tph=-180
let t = -1/(1-1/(2*(ac7.i(vprobe2)*ac8.v(vout_ota)-ac7.v(vout_ota)*ac8.i(vprobe2))+ac7.v(vout_ota)+ac8.i(vprobe2)))
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugff2 when tdb=0
meas ac phf2 find tph when tdb=0
meas ac gdbf2 find tdb when tph=-180
let pmf1_deg = 180 + phf1
let gmf1_db = -gdbf1
let pmf2_deg = 180 + phf2
let gmf2_db = -gdbf2
print pmf1_deg gmf1_db ugff1 pmf2_deg gmf2_db ugff2

* DC PATH CHECK, TEN TIMES THE INDUCTANCE
alterparam sp1=1
alterparam shold=1
alterparam sfol=0
alterparam kshift=1
alterparam ldc=10g
reset
alter @vprobe1[acmag]=1
ac dec 40 100 10g
alter @vprobe1[acmag]=0
alter @iprobe1[acmag]=1
ac dec 40 100 10g
let t = -1/(1-1/(2*(ac9.i(vprobe1)*ac10.v(v1_ota)-ac9.v(v1_ota)*ac10.i(vprobe1))+ac9.v(v1_ota)+ac10.i(vprobe1)))
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ph1_path find tph when tdb=0
let dc_path_pm_shift_deg = abs(ph1_path - ac2.ph1)

print dc_path_pm_shift_deg
.endc
.end
