* Sources and switch controls of the benches that freeze the biquad's
* switches in one state, set by the parameters sp1, sp2, shold and sfol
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
vhl hl 0 {vdd*shold}
vhlb hl_b 0 {vdd*(1-shold)}
vhm hm 0 {vdd*shold}
vhmb hm_b 0 {vdd*(1-shold)}
vfol fol 0 {vdd*sfol}
vfolb fol_b 0 {vdd*(1-sfol)}
vtie tie 0 0
vtieb tie_b 0 {vdd}
von on 0 {vdd}
vonb on_b 0 0

* LOADS
cload vout 0 10p
cwire_ib1 ib1 0 20f
cwire_ib2 ib2 0 20f
