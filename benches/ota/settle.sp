OTA settling as a follower and as the second integrator

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vgnd inp 0 0.35
.param vcm = {vdd/2}

* FOLLOWERS, 0.5 V OUTPUT STEPS
* The step source sits in the feedback path, so the output moves by 0.5 V while
* both inputs stay at vgnd, as in the wake-up from the tied output.
vstep step 0 pwl(0 0 1u 0 1.005u 0.5 4u 0.5 4.005u 0)

xfol1 vdd 0 inp inm_fol1 out_fol1 ib_fol1 en en_b ota
iib_fol1 ib_fol1 0 5u
estep_fol1 out_fol1 inm_fol1 step 0 1
cload_fol1 out_fol1 0 0.3p

xfol2 vdd 0 inp inm_fol2 out_fol2 ib_fol2 en en_b ota
iib_fol2 ib_fol2 0 5u
estep_fol2 out_fol2 inm_fol2 step 0 1
cload_fol2 out_fol2 0 10p

* SECOND INTEGRATOR, CHARGE STEP THROUGH THE COUPLING CAPACITOR
xint2 vdd 0 inp inm_int2 out_int2 ib_int2 en en_b ota
iib_int2 ib_int2 0 5u
vcouple v1 0 pwl(0 {vcm} 1u {vcm} 1.005u {vcm+0.5})
ccouple v1 inm_int2 0.6p
cfb_int2 out_int2 inm_int2 2.25p
cdamp_int2 out_int2 inm_int2 0.45p
cload_int2 out_int2 0 10.5p
bdc_int2 dc_int2 0 v = v(out_int2) - ({vcm} - 0.35)
rdc_int2 dc_int2 inm_int2 1e12

.control
set num_threads=1
tran 0.5n 7u

* FOLLOWER RISE AND FALL TO 1 MV
foreach c fol1 fol2
  meas tran top_$c avg v(out_$c) from=3.8u to=4u
  meas tran bottom_$c avg v(out_$c) from=6.8u to=7u
  let err = abs(v(out_$c) - top_$c)
  meas tran tr_$c when err=1m cross=last from=1u to=4u
  let err = abs(v(out_$c) - bottom_$c)
  meas tran tf_$c when err=1m cross=last from=4u to=7u
  let settle_rise_{$c}_us = (tr_$c - 1u)/1u
  let settle_fall_{$c}_us = (tf_$c - 4u)/1u
  print settle_rise_{$c}_us settle_fall_{$c}_us
end

* INTEGRATOR TO 0.1 PERCENT
meas tran before avg v(out_int2) from=0.8u to=1u
meas tran after avg v(out_int2) from=6.8u to=7u
let band = abs(after - before)*1m
let err = abs(v(out_int2) - after)
meas tran ts when err=band cross=last from=1u to=7u
let settle_int2_us = (ts - 1u)/1u
let step_int2_mv = (after - before)/1m
print settle_int2_us step_int2_mv
.endc
.end
