.include ../spice/coquill.spice
.include sources.inc

* SIMULATOR
* Device bypass skips the evaluation of a transistor whose terminals have not
* moved. It saves about 40 % of this deck's time, most of it in the
* sequencer's cells, and moved the filter's gain at tt by 0.001 dB. It stays
* out of the other benches, because it gave the loop bench a false operating
* point at ss_n40C_1v62 (vgnd at 0.15 V, 58 mA from the supply). This deck's
* operating point is the power-down state, and it read the same node voltages
* with and without bypass at ss_n40C_1v62 and ff_125C_1v98.
.option bypass=1

* CLOCK
* The kit's flip-flops are upset by steps longer than their latch time across
* a clock edge, so the clock of the whole macro is a piecewise-linear 5 ns ramp
* whose points, written by scripts/make_clock.py, are breakpoints. It is
* written out period by period (benches/seq/unroll_clock.py, 210 us), because
* a repeating source sets no breakpoint at some edges after 60 us, and a run
* at ss_n40C_1v62 then opened the hold switches at STOP, 4 us early.
.include ../build/seq/sequence_clock.inc

* SETTLED START
* Instead of simulating the 200 us that the filter takes to settle after
* CLEAR, bench-only DC paths preset both integrators in RUN. From 16 to 20 us
* each virtual ground is joined through 1 kOhm to its output, shifted so that
* the OTA holds the settled state of the DC input: vout - vcm follows the
* input, and v1 - vcm is -C4/C3 = -3/4 of it. The paths then open (1e15 Ohm)
* and stay open.
bdc1 dc1 0 v={v(xdut.xcore.v1) + 0.75*(v(vin) - v(vcm)) - v(vcm) + v(xdut.xcore.vgnd)}
sdc1 dc1 xdut.xcore.a1 dcctl 0 dcpath
bdc2 dc2 0 v={v(vout) - v(vin) + v(xdut.xcore.vgnd)}
sdc2 dc2 xdut.xcore.a2 dcctl 0 dcpath
vdcctl dcctl 0 pwl(0 0 16u 0 16.005u 1 20u 1 20.005u 0)
.model dcpath sw vt=0.5 vh=0 ron=1k roff=1e15

* INPUT, RESET AND ENABLE
* The first wake after reset runs CLEAR and enters RUN at 8 us. A reset at
* 9.1 us, with en still high, drops the macro to OFF from RUN, and the next
* CLEAR enters RUN at 14 us. The preset leaves a few millivolts of offset and
* injection to settle, so the macro runs 40 us more before it powers down.
* The record runs 26 us past the wake, longer than the wake-up limit.
vin_src vin_s 0 {vdd/2 + vin_offset}
rin vin_s vin 1k
vrst rst_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 9.1u {vdd} 9.105u 0 9.6u 0 9.605u {vdd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 2.5u 0 2.505u {vdd} 60.5u {vdd} 60.505u 0 161.1u 0 161.105u {vdd})
ren en_s en 50

* MACRO
xdut vdd 0 vin vout vcm ibias bias_on clk en rst_n ready coquill

.control
* One thread a run. ngspice here is built with OpenMP, two threads by
* default, and two two-thread runs of this deck at tt_027C_1v80 that differed
* only in the nodes saved ended with the held voltage of CA 194 mV and 0.3 mV
* from its value before power-down (input below mid-supply).
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vcm vout en clk ready vsup#branch vcm_src#branch xdut.clk_en xdut.xcore.fol xdut.xcore.hv
save xdut.xcore.v1 xdut.xcore.a1 xdut.xcore.a2 xdut.xcore.vgnd
save xdut.xcore.xbq.ca_t xdut.xcore.xbq.cb_t xdut.xcore.xbq.ca_b xdut.xcore.xbq.cb_b
save v.xdut.xcore.vsup_ota1#branch v.xdut.xcore.vsup_ota2#branch v.xdut.xcore.vsup_sw#branch
save v.xdut.xcore.vsup_bias#branch v.xdut.xcore.vsup_clk#branch v.xdut.vsup_seq#branch
tran 200n 187u
rusage all
wrdata $datfile v(vout) v(en) v(clk)
let half = 0.5*v(vdd)[0]
let supply = v(vdd)[0]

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
meas tran pd_vcm find v(vcm) at=155u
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
* Every tied node sits at vcm, and each floating virtual-ground plate stays
* clear of both rails.
let pd_tie_error_mv = 1e3*max(max(abs(pd_v1 - pd_vcm), abs(pd_a1 - pd_vcm)), max(abs(pd_vout - pd_vcm), abs(pd_a2 - pd_vcm)))
let pd_plate_margin_v = min(min(pd_ca_t, supply - pd_ca_t), min(pd_cb_t, supply - pd_cb_t))
print pd_tie_error_mv pd_plate_margin_v

* SEQUENCE
* clk_en must stay high in RUN until en falls, and again after the wake, and
* the follower must open at least 10 ns before the first reconnection.
meas tran t_run_clear when v(xdut.clk_en)=$&half rise=1 td=12u
meas tran t_stop when v(xdut.clk_en)=$&half fall=1 td=60u
meas tran t_hold when v(xdut.xcore.hv)=$&half fall=1 td=60u
meas tran t_release when v(xdut.xcore.hv)=$&half rise=1 td=161u
meas tran t_run_wake when v(xdut.clk_en)=$&half rise=1 td=161u
* Taking the OTAs off must not kick any OTA input or output below ground
* through Cc, from STOP_TIES on.
let pd_entry = t_hold + 2u
let pd_entry_end = t_hold + 20u
meas tran entry_v1 min v(xdut.xcore.v1) from=$&pd_entry to=$&pd_entry_end
meas tran entry_a1 min v(xdut.xcore.a1) from=$&pd_entry to=$&pd_entry_end
meas tran entry_vout min v(vout) from=$&pd_entry to=$&pd_entry_end
meas tran entry_a2 min v(xdut.xcore.a2) from=$&pd_entry to=$&pd_entry_end
let pd_entry_low_v = min(min(entry_v1, entry_a1), min(entry_vout, entry_a2))
print pd_entry_low_v
let from_clear = t_run_clear + 100n
let from_wake = t_run_wake + 100n
meas tran clk_en_min_start min v(xdut.clk_en) from=$&from_clear to=60u
meas tran clk_en_min_wake min v(xdut.clk_en) from=$&from_wake to=187u
meas tran gap_follow_hold trig v(xdut.xcore.fol) val=$&half fall=1 td=161u targ v(xdut.xcore.hv) val=$&half rise=1 td=161u
let run_held = min(clk_en_min_start, clk_en_min_wake)/supply
let gap_follow_hold_ns = gap_follow_hold*1e9
let t_run_wake_us = t_run_wake*1e6
print run_held gap_follow_hold_ns t_run_wake_us

* RECONNECTION
* The held voltage of each integrating capacitor is read just before its
* plates are isolated and again just before the first phase after RUN entry.
* Through RELEASE and RUN entry each virtual ground must stay 0.1 V clear of
* both rails, and at the end of RELEASE each output must have followed its
* plate, so that the main switch closes on no step.
let before = t_hold - 50n
let after = t_run_wake + 950n
let entry = t_run_wake - 20n
let release_from = t_release - 10n
let release_to = t_run_wake + 1u
let held_ca = v(xdut.xcore.xbq.ca_b) - v(xdut.xcore.xbq.ca_t)
let held_cb = v(xdut.xcore.xbq.cb_b) - v(xdut.xcore.xbq.cb_t)
meas tran ca_before find held_ca at=$&before
meas tran ca_after find held_ca at=$&after
meas tran cb_before find held_cb at=$&before
meas tran cb_after find held_cb at=$&after
let held_error1_mv = 1e3*abs(ca_after - ca_before)
let held_error2_mv = 1e3*abs(cb_after - cb_before)
meas tran a1_low min v(xdut.xcore.a1) from=$&release_from to=$&release_to
meas tran a2_low min v(xdut.xcore.a2) from=$&release_from to=$&release_to
meas tran a1_high max v(xdut.xcore.a1) from=$&release_from to=$&release_to
meas tran a2_high max v(xdut.xcore.a2) from=$&release_from to=$&release_to
let release_headroom_v = min(min(a1_low, a2_low), supply - max(a1_high, a2_high))
let gap1 = v(xdut.xcore.v1) - v(xdut.xcore.xbq.ca_b)
let gap2 = v(vout) - v(xdut.xcore.xbq.cb_b)
meas tran follow1 find gap1 at=$&entry
meas tran follow2 find gap2 at=$&entry
let release_follow_mv = 1e3*max(abs(follow1), abs(follow2))
print held_error1_mv held_error2_mv release_headroom_v release_follow_mv

* VCM PIN
* The peak current of the vcm pin after the reset in RUN, from the end of the
* last phase 1 through power-down, and through the wake up to RUN entry. In
* RUN the switched capacitors draw their charge from the pin at each phase.
let stop_from = t_stop + 1.1u
meas tran icm_reset_max max i(vcm_src) from=9.1u to=13u
meas tran icm_reset_min min i(vcm_src) from=9.1u to=13u
meas tran icm_stop_max max i(vcm_src) from=$&stop_from to=161.1u
meas tran icm_stop_min min i(vcm_src) from=$&stop_from to=161.1u
meas tran icm_wake_max max i(vcm_src) from=161.1u to=$&t_run_wake
meas tran icm_wake_min min i(vcm_src) from=161.1u to=$&t_run_wake
let vcm_reset_ua = 1e6*max(icm_reset_max, -icm_reset_min)
let vcm_stop_ua = 1e6*max(icm_stop_max, -icm_stop_min)
let vcm_wake_ua = 1e6*max(icm_wake_max, -icm_wake_min)
let vcm_peak_ua = max(vcm_reset_ua, max(vcm_stop_ua, vcm_wake_ua))
print vcm_reset_ua vcm_stop_ua vcm_wake_ua vcm_peak_ua
.endc
