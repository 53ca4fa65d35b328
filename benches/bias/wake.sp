bias power-down current and wake-up

* SUPPLIES
vdd vdd 0 {vdd}
vsupply_bias vdd vdd_bias 0
vsupply_ref vdd vdd_ref 0
vsupply_ota vdd vdd_ota 0

* ENABLE
ven en_source 0 pwl(0 0 20u 0 20.005u {vdd})
venb en_b_source 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
ren en_source en 1k
renb en_b_source en_b 1k

* REFERENCE
* The chip's 10 uA reference is gated with the enable and has 10 MOhm across it.
iref vdd_ref ibias pwl(0 0 20u 0 20.01u 10u)
rref vdd_ref ibias 10meg

* OTA BIAS INPUTS
vmeter1 vdd_ota ota1 0
vmeter2 vdd_ota ota2 0
xload1 ib1 ib1 ota1 vdd_ota sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 ota2 vdd_ota sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VGND LOAD
* Both OTA input gates and the switch junctions on vgnd, about 0.6 pF.
xload_vgnd vgnd 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1

* BLOCK
x1 vdd_bias 0 ibias ib1 ib2 vgnd en en_b il1 il2 bias

.control
tran 5n 30u
meas tran pd_bias avg i(vsupply_bias) from=15u to=19.9u
meas tran pd_ref avg i(vsupply_ref) from=15u to=19.9u
meas tran active_bias avg i(vsupply_bias) from=29u to=30u
meas tran active_ref avg i(vsupply_ref) from=29u to=30u
meas tran current1 avg i(vmeter1) from=29u to=30u
meas tran current2 avg i(vmeter2) from=29u to=30u
meas tran bias_vgnd_v find v(vgnd) at=30u
meas tran vgnd_pd find v(vgnd) at=19.9u
meas tran bias_pin_v find v(ibias) at=30u
meas tran bias_pin_pd_v find v(ibias) at=19.9u
let error = abs(v(vgnd) - bias_vgnd_v)
meas tran settled when error=1m fall=last
let bias_ipd_na = (pd_bias + pd_ref) / 1n
let bias_idd_ua = active_bias / 1u
let bias_iref_ua = active_ref / 1u
let bias_ib1_ua = current1 / 1u
let bias_ib2_ua = current2 / 1u
let bias_vgnd_settle_us = (settled - 20u) / 1u
let bias_vgnd_pd_mv = vgnd_pd / 1m
echo "bias_ipd_na = $&bias_ipd_na"
echo "bias_idd_ua = $&bias_idd_ua"
echo "bias_iref_ua = $&bias_iref_ua"
echo "bias_ib1_ua = $&bias_ib1_ua"
echo "bias_ib2_ua = $&bias_ib2_ua"
echo "bias_vgnd_settle_us = $&bias_vgnd_settle_us"
echo "bias_vgnd_pd_mv = $&bias_vgnd_pd_mv"
.endc
.end
