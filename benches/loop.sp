Coquill loop bench: Tian loop gain of each OTA, integrating phases and wake-up followers
.include ../spice/biquad.spice
.param sp1=1 sp2=0 shold=1 sfol=0 kshift=1 ldc=1g rdc=10g

.include frozen.inc

* BIQUAD WITH A PROBE AT EACH OTA OUTPUT
xbq vdd vdd vdd 0 vin vcm vgnd v1 v1_ota vout vout_ota a1 a2 ib1 ib2
+ il1 il2 on on_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b hl hl_b biquad
xbias vdd 0 ibias ib1 ib2 vgnd on on_b il1 il2 bias
vprobe1 v1_ota v1 dc 0 ac 0
iprobe1 0 v1_ota dc 0 ac 0
vprobe2 vout_ota vout dc 0 ac 0
iprobe2 0 vout_ota dc 0 ac 0

* BENCH-ONLY DC PATHS
* The inductor shorts each inverting input to its output at DC, shifted by
* vcm - vgnd while integrating, so the operating point is the held state.
* The resistor damps the inductor's resonance with the integrating capacitor
* (near 3 Hz), which would otherwise flip the sign of the feedback over a
* narrow band and leave the unwrapped phase ambiguous.
bdc1 dc1 0 v={v(v1) - kshift*(v(vcm) - v(vgnd))}
ldc1 dc1 a1 {ldc}
rdc1 dc1 a1 {rdc}
bdc2 dc2 0 v={v(vout) - kshift*(v(vcm) - v(vgnd))}
ldc2 dc2 a2 {ldc}
rdc2 dc2 a2 {rdc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The sweep starts far below the OTA's dominant pole, so that T is real there.
* Each state's T goes to its own file for coquill.loopgain. Every state runs
* twice, the second time with the DC path ten times weaker near the crossing,
* where its resistor sets it. The inductor grows a hundredfold to keep the
* damping.
foreach weak 0 1
  set name = full
  if $weak = 1
    set name = weak
    alterparam ldc=100g
    alterparam rdc=100g
  end

  * FIRST INTEGRATOR, PHASE 1
  alterparam sp1=1
  alterparam sp2=0
  alterparam shold=1
  alterparam sfol=0
  alterparam kshift=1
  reset
  op
  * Output's distance inside vcm +- 0.5 V
  if $weak = 0
    let swing1_v = 0.5 - abs(v(v1) - v(vcm))
    let op1_v1 = v(v1)
    let op1_vout = v(vout)
    print op1_v1 op1_vout swing1_v
  end
  alter @vprobe1[acmag]=1
  ac dec 40 1u 10g
  alter @vprobe1[acmag]=0
  alter @iprobe1[acmag]=1
  ac dec 40 1u 10g
  alter @iprobe1[acmag]=0
  let t = -1/(1-1/(2*(ac1.i(vprobe1)*ac2.v(v1_ota)-ac1.v(v1_ota)*ac2.i(vprobe1))+ac1.v(v1_ota)+ac2.i(vprobe1)))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_int1_{$name}.dat t_re t_im
  destroy all

  * SECOND INTEGRATOR, PHASE 2
  alterparam sp1=0
  alterparam sp2=1
  reset
  op
  if $weak = 0
    let swing2_v = 0.5 - abs(v(vout) - v(vcm))
    let op2_v1 = v(v1)
    let op2_vout = v(vout)
    print op2_v1 op2_vout swing2_v
  end
  alter @vprobe2[acmag]=1
  ac dec 40 1u 10g
  alter @vprobe2[acmag]=0
  alter @iprobe2[acmag]=1
  ac dec 40 1u 10g
  alter @iprobe2[acmag]=0
  let t = -1/(1-1/(2*(ac1.i(vprobe2)*ac2.v(vout_ota)-ac1.v(vout_ota)*ac2.i(vprobe2))+ac1.v(vout_ota)+ac2.i(vprobe2)))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_int2_{$name}.dat t_re t_im
  destroy all

  * FOLLOWERS OF WAKE
  alterparam sp2=0
  alterparam shold=0
  alterparam sfol=1
  alterparam kshift=0
  reset
  op
  if $weak = 0
    let opf_v1 = v(v1)
    let opf_vout = v(vout)
    print opf_v1 opf_vout
  end
  alter @vprobe1[acmag]=1
  ac dec 40 1u 10g
  alter @vprobe1[acmag]=0
  alter @iprobe1[acmag]=1
  ac dec 40 1u 10g
  alter @iprobe1[acmag]=0
  alter @vprobe2[acmag]=1
  ac dec 40 1u 10g
  alter @vprobe2[acmag]=0
  alter @iprobe2[acmag]=1
  ac dec 40 1u 10g
  alter @iprobe2[acmag]=0
  let t = -1/(1-1/(2*(ac1.i(vprobe1)*ac2.v(v1_ota)-ac1.v(v1_ota)*ac2.i(vprobe1))+ac1.v(v1_ota)+ac2.i(vprobe1)))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_fol1_{$name}.dat t_re t_im
  let t = -1/(1-1/(2*(ac3.i(vprobe2)*ac4.v(vout_ota)-ac3.v(vout_ota)*ac4.i(vprobe2))+ac3.v(vout_ota)+ac4.i(vprobe2)))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_fol2_{$name}.dat t_re t_im
  destroy all
end
.endc
.end
