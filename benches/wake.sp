Coquill wake bench: settled DC input, 100 us of power-down, wake-up
.include ../spice/coquill.spice
.param vin_offset=0.5

* SOURCES
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 500
vin_src vin_s 0 {vdd/2 + vin_offset}
rin vin_s vin 1k
* The clock is a 5 ns ramp with a breakpoint at mid-swing, so that ngspice
* takes short steps where the kit flip-flops switch. With a plain pulse it
* steps across their internal race and some capture on the wrong edge.
vclk clk 0 pwl(0 0 2.5n {vdd/2} 5n {vdd} 1u {vdd} 1.0025u {vdd/2} 1.005u 0 2u 0) r=0
vrst rst_n 0 pwl(0 0 1.5u 0 1.505u {vdd})
ven en 0 pwl(0 0 2.5u 0 2.505u {vdd} 180.5u {vdd} 180.505u 0 290.1u 0 290.105u {vdd})
bref vdd ibias i={10u*(1+tanh(40*(v(bias_on)-vdd/2)))/2}
rref vdd ibias 10meg

* MACRO AND LOAD
xdut vdd 0 vin vout vcm ibias bias_on clk en rst_n ready coquill
cload vout 0 10p

.control
set wr_singlescale
set wr_vecnames
save vout vin en clk vsup#branch xdut.v1 xdut.a1 xdut.a2 xdut.vgnd xdut.xbq.ca_t xdut.xbq.cb_t xdut.fol xdut.hv
save v.xdut.vsup_ota1#branch v.xdut.vsup_ota2#branch v.xdut.vsup_sw#branch v.xdut.vsup_bias#branch
save v.xdut.vsup_clk#branch v.xdut.vsup_seq#branch
tran 200n 330u
meas tran ipd avg i(vsup) from=200u to=285u
meas tran ipd_ota1 avg i(v.xdut.vsup_ota1) from=200u to=285u
meas tran ipd_ota2 avg i(v.xdut.vsup_ota2) from=200u to=285u
meas tran ipd_sw avg i(v.xdut.vsup_sw) from=200u to=285u
meas tran ipd_bias avg i(v.xdut.vsup_bias) from=200u to=285u
meas tran ipd_clk avg i(v.xdut.vsup_clk) from=200u to=285u
meas tran ipd_seq avg i(v.xdut.vsup_seq) from=200u to=285u
meas tran pd_v1 find v(xdut.v1) at=285u
meas tran pd_a1 find v(xdut.a1) at=285u
meas tran pd_vout find v(vout) at=285u
meas tran pd_a2 find v(xdut.a2) at=285u
meas tran pd_vgnd find v(xdut.vgnd) at=285u
meas tran pd_ca_t find v(xdut.xbq.ca_t) at=285u
meas tran pd_cb_t find v(xdut.xbq.cb_t) at=285u
meas tran gap_follow_hold trig v(xdut.fol) val={vdd/2} fall=1 td=290u targ v(xdut.hv) val={vdd/2} rise=1 td=290u
wrdata wake_pos.dat v(vout) v(en) v(clk)
let ipd_ua = -ipd*1e6
let ipd_ota1_ua = -ipd_ota1*1e6
let ipd_ota2_ua = -ipd_ota2*1e6
let ipd_sw_ua = -ipd_sw*1e6
let ipd_bias_ua = -ipd_bias*1e6
let ipd_clk_ua = -ipd_clk*1e6
let ipd_seq_ua = -ipd_seq*1e6
let gap_follow_hold_ns = gap_follow_hold*1e9
print ipd_ua ipd_ota1_ua ipd_ota2_ua ipd_sw_ua ipd_bias_ua ipd_clk_ua ipd_seq_ua gap_follow_hold_ns
print pd_v1 pd_a1 pd_vout pd_a2 pd_vgnd pd_ca_t pd_cb_t
alterparam vin_offset=-0.5
reset
tran 200n 330u
wrdata wake_neg.dat v(vout) v(en) v(clk)
.endc
.end
