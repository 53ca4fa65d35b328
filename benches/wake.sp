Coquill wake bench: settled DC input 0.5 V above mid-supply, 100 us of power-down, wake-up
.param vin_offset=0.5
.include wake_macro.sp

.control
set wr_singlescale
set wr_vecnames
save vdd vout en clk ready vsup#branch xdut.clk_en xdut.xcore.fol xdut.xcore.hv
save xdut.xcore.v1 xdut.xcore.a1 xdut.xcore.a2 xdut.xcore.vgnd xdut.xcore.xbq.ca_t xdut.xcore.xbq.cb_t
save v.xdut.xcore.vsup_ota1#branch v.xdut.xcore.vsup_ota2#branch v.xdut.xcore.vsup_sw#branch
save v.xdut.xcore.vsup_bias#branch v.xdut.xcore.vsup_clk#branch v.xdut.vsup_seq#branch
tran 200n 187u
rusage all
wrdata wake.dat v(vout) v(en) v(clk)
let half = 0.5*v(vdd)[0]

* POWER-DOWN CURRENTS AND NODES
meas tran ipd avg i(vsup) from=75u to=155u
meas tran ipd_ota1 avg i(v.xdut.xcore.vsup_ota1) from=75u to=155u
meas tran ipd_ota2 avg i(v.xdut.xcore.vsup_ota2) from=75u to=155u
meas tran ipd_sw avg i(v.xdut.xcore.vsup_sw) from=75u to=155u
meas tran ipd_bias avg i(v.xdut.xcore.vsup_bias) from=75u to=155u
meas tran ipd_clk avg i(v.xdut.xcore.vsup_clk) from=75u to=155u
meas tran ipd_seq avg i(v.xdut.vsup_seq) from=75u to=155u
meas tran pd_v1 find v(xdut.xcore.v1) at=155u
meas tran pd_a1 find v(xdut.xcore.a1) at=155u
meas tran pd_vout find v(vout) at=155u
meas tran pd_a2 find v(xdut.xcore.a2) at=155u
meas tran pd_vgnd find v(xdut.xcore.vgnd) at=155u
meas tran pd_ca_t find v(xdut.xcore.xbq.ca_t) at=155u
meas tran pd_cb_t find v(xdut.xcore.xbq.cb_t) at=155u
* The bench supply reads a drawn current as negative. Each block branch runs
* from vdd into its block, so its drawn current reads positive.
let ipd_ua = -ipd*1e6
let ipd_ota1_ua = ipd_ota1*1e6
let ipd_ota2_ua = ipd_ota2*1e6
let ipd_sw_ua = ipd_sw*1e6
let ipd_bias_ua = ipd_bias*1e6
let ipd_clk_ua = ipd_clk*1e6
let ipd_seq_ua = ipd_seq*1e6
print ipd_ua ipd_ota1_ua ipd_ota2_ua ipd_sw_ua ipd_bias_ua ipd_clk_ua ipd_seq_ua
print pd_v1 pd_a1 pd_vout pd_a2 pd_vgnd pd_ca_t pd_cb_t

* SEQUENCE
* clk_en must stay high in RUN until en falls, and again after the wake, and
* the follower must open at least 10 ns before the first reconnection.
meas tran t_run_clear when v(xdut.clk_en)=$&half rise=1
meas tran t_run_wake when v(xdut.clk_en)=$&half rise=2
let from_clear = t_run_clear + 100n
let from_wake = t_run_wake + 100n
meas tran clk_en_min_start min v(xdut.clk_en) from=$&from_clear to=60u
meas tran clk_en_min_wake min v(xdut.clk_en) from=$&from_wake to=187u
meas tran gap_follow_hold trig v(xdut.xcore.fol) val=$&half fall=1 td=161u targ v(xdut.xcore.hv) val=$&half rise=1 td=161u
let run_held = min(clk_en_min_start, clk_en_min_wake)/v(vdd)[0]
let gap_follow_hold_ns = gap_follow_hold*1e9
let t_run_wake_us = t_run_wake*1e6
print run_held gap_follow_hold_ns t_run_wake_us
.endc
.end
