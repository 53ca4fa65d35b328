OTA power-down current, restart as a follower and active current

* SUPPLIES AND CONTROLS
* Power-down for 20 us, then en rises. The ties hold out and inm at vcm while
* en is low, the follower switch closes when it rises, vgnd recovers with the
* time constant of its decoupling and the bias sink switches on.
.param vcm = {vdd/2}
.param ton = 20u
vdd_fol1 vdd_fol1 0 {vdd}
vdd_fol2 vdd_fol2 0 {vdd}
ven en 0 pwl(0 0 {ton} 0 {ton+5n} {vdd})
venb en_b 0 pwl(0 {vdd} {ton} {vdd} {ton+5n} 0)
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 500
vgnd_src vgnd_src 0 pwl(0 0 {ton} 0 {ton+5n} 0.35)
rgnd vgnd_src inp 2k
cgnd inp 0 100p
.model tie sw vt={vdd/2} vh=0.1 ron=1k roff=1e12

* FIRST OTA, SMALL LOAD
xfol1 vdd_fol1 0 inp inm_fol1 out_fol1 ib_fol1 en en_b ota
gib_fol1 ib_fol1 0 cur='5u*(v(en) > {vdd/2})'
rib_fol1 ib_fol1 0 10g
sfollow_fol1 out_fol1 inm_fol1 en 0 tie
stieo_fol1 out_fol1 vcm en_b 0 tie
stiei_fol1 inm_fol1 vcm en_b 0 tie
cload_fol1 out_fol1 0 0.3p

* SECOND OTA, 10 PF
xfol2 vdd_fol2 0 inp inm_fol2 out_fol2 ib_fol2 en en_b ota
gib_fol2 ib_fol2 0 cur='5u*(v(en) > {vdd/2})'
rib_fol2 ib_fol2 0 10g
sfollow_fol2 out_fol2 inm_fol2 en 0 tie
stieo_fol2 out_fol2 vcm en_b 0 tie
stiei_fol2 inm_fol2 vcm en_b 0 tie
cload_fol2 out_fol2 0 10p

* FIRST OTA WITH VGND HELD, FOR THE OTA ALONE
vdd_hold vdd_hold 0 {vdd}
vgnd_hold inp_hold 0 0.35
xhold vdd_hold 0 inp_hold inm_hold out_hold ib_hold en en_b ota
gib_hold ib_hold 0 cur='5u*(v(en) > {vdd/2})'
rib_hold ib_hold 0 10g
sfollow_hold out_hold inm_hold en 0 tie
stieo_hold out_hold vcm en_b 0 tie
stiei_hold inm_hold vcm en_b 0 tie
cload_hold out_hold 0 0.3p

.control
set num_threads=1
tran 2n 26u
foreach c fol1 fol2
  meas tran ipd_$c avg i(vdd_$c) from=15u to=20u
  meas tran iq_$c avg i(vdd_$c) from=25u to=26u
  let ipd_{$c}_ua = -ipd_$c/1u
  let iq_{$c}_ua = -iq_$c/1u
  print ipd_{$c}_ua iq_{$c}_ua

  meas tran final_$c avg v(out_$c) from=25.5u to=26u
  let err = abs(v(out_$c) - final_$c)
  meas tran tout_$c when err=1m cross=last from=20u to=26u
  let restart_{$c}_us = (tout_$c - 20u)/1u

  let diff = v(out_$c) - v(inp)
  meas tran follow_$c avg diff from=25.5u to=26u
  let err = abs(diff - follow_$c)
  meas tran tdiff_$c when err=1m cross=last from=20u to=26u
  let restart_ota_{$c}_us = (tdiff_$c - 20u)/1u
  print restart_{$c}_us restart_ota_{$c}_us
end

meas tran final_hold avg v(out_hold) from=25.5u to=26u
let err = abs(v(out_hold) - final_hold)
meas tran thold when err=1m cross=last from=20u to=26u
let restart_hold_us = (thold - 20u)/1u
print restart_hold_us
.endc
.end
