Coquill wake bench: settled DC input 0.5 V above mid-supply, 100 us of power-down, wake-up
.param vin_offset=0.5
.include wake_macro.sp

.control
set wr_singlescale
set wr_vecnames
save vdd vout vin en clk vsup#branch xdut.v1 xdut.a1 xdut.a2 xdut.vgnd xdut.xbq.ca_t xdut.xbq.cb_t xdut.fol xdut.hv
save v.xdut.vsup_ota1#branch v.xdut.vsup_ota2#branch v.xdut.vsup_sw#branch v.xdut.vsup_bias#branch
save v.xdut.vsup_clk#branch v.xdut.vsup_seq#branch
tran 200n 336u
let half = 0.5*v(vdd)[0]
meas tran ipd avg i(vsup) from=230u to=310u
meas tran ipd_ota1 avg i(v.xdut.vsup_ota1) from=230u to=310u
meas tran ipd_ota2 avg i(v.xdut.vsup_ota2) from=230u to=310u
meas tran ipd_sw avg i(v.xdut.vsup_sw) from=230u to=310u
meas tran ipd_bias avg i(v.xdut.vsup_bias) from=230u to=310u
meas tran ipd_clk avg i(v.xdut.vsup_clk) from=230u to=310u
meas tran ipd_seq avg i(v.xdut.vsup_seq) from=230u to=310u
meas tran pd_v1 find v(xdut.v1) at=310u
meas tran pd_a1 find v(xdut.a1) at=310u
meas tran pd_vout find v(vout) at=310u
meas tran pd_a2 find v(xdut.a2) at=310u
meas tran pd_vgnd find v(xdut.vgnd) at=310u
meas tran pd_ca_t find v(xdut.xbq.ca_t) at=310u
meas tran pd_cb_t find v(xdut.xbq.cb_t) at=310u
meas tran gap_follow_hold trig v(xdut.fol) val=$&half fall=1 td=316u targ v(xdut.hv) val=$&half rise=1 td=316u
wrdata wake_pos.dat v(vout) v(en) v(clk)
* The bench supply reads a drawn current as negative. Each block branch runs
* from vdd into its block, so its drawn current reads positive.
let ipd_ua = -ipd*1e6
let ipd_ota1_ua = ipd_ota1*1e6
let ipd_ota2_ua = ipd_ota2*1e6
let ipd_sw_ua = ipd_sw*1e6
let ipd_bias_ua = ipd_bias*1e6
let ipd_clk_ua = ipd_clk*1e6
let ipd_seq_ua = ipd_seq*1e6
let gap_follow_hold_ns = gap_follow_hold*1e9
print ipd_ua ipd_ota1_ua ipd_ota2_ua ipd_sw_ua ipd_bias_ua ipd_clk_ua ipd_seq_ua gap_follow_hold_ns
print pd_v1 pd_a1 pd_vout pd_a2 pd_vgnd pd_ca_t pd_cb_t
.endc
.end
