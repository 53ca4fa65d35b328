coquill_seq gate netlist through reset, two wakes and power-down

.include $ROOT/build/seq/coquill_seq.spice
.param tper=2u

* SIMULATOR
* The kit's cell netlists carry no junction or wiring capacitance, so every
* node gets 1 fF. Without it, and with the default charge tolerance, ngspice
* steps over the internal switching of the flip-flops and flips their latches
* on the wrong clock edge.
.option cshunt=1e-15 chgtol=1e-16 trtol=1

* SUPPLIES
* The sequencer has its own source, so its current excludes drivers and loads.
vseq vdd_seq 0 {vdd}
vaux vdd_aux 0 {vdd}

* INPUTS
* Rising clk edges cross mid-supply at odd microseconds, falling edges at even ones.
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n {tper/2-5n} {tper})
vrst rst_source 0 pwl(0 0 4.5u 0 4.505u {vdd})
ven en_source 0 pwl(0 0 17.5u 0 17.505u {vdd} 25.5u {vdd} 25.505u 0
+ 49.5u 0 49.505u {vdd} 63.5u {vdd} 63.505u 0)
rclk clk_source clk 1k
rrst rst_source rst_n 1k
ren en_source en 1k

* SEQUENCER
xseq clk rst_n en bias_en follow hold hold_main clear ties clk_en ready vdd_seq 0 coquill_seq

* LOADS
* A kit inverter on its own supply and 10 fF of wire stand in for each clkgen input.
xload_bias bias_en 0 0 vdd_aux vdd_aux bias_en_b sky130_fd_sc_hd__inv_1
xload_follow follow 0 0 vdd_aux vdd_aux follow_b sky130_fd_sc_hd__inv_1
xload_hold hold 0 0 vdd_aux vdd_aux hold_b sky130_fd_sc_hd__inv_1
xload_hold_main hold_main 0 0 vdd_aux vdd_aux hold_main_b sky130_fd_sc_hd__inv_1
xload_clear clear 0 0 vdd_aux vdd_aux clear_b sky130_fd_sc_hd__inv_1
xload_ties ties 0 0 vdd_aux vdd_aux ties_b sky130_fd_sc_hd__inv_1
xload_clk_en clk_en 0 0 vdd_aux vdd_aux clk_en_b sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdd_aux vdd_aux ready_b sky130_fd_sc_hd__inv_1
cload_bias bias_en 0 10f
cload_follow follow 0 10f
cload_hold hold 0 10f
cload_hold_main hold_main 0 10f
cload_clear clear 0 10f
cload_ties ties 0 10f
cload_clk_en clk_en 0 10f
cload_ready ready 0 10f

.save v(en) v(bias_en) v(follow) v(hold) v(hold_main) v(clear) v(ties) v(clk_en) v(ready) i(vseq)
.tran 10n 76u 0 100n

* FIRST WAKE THROUGH CLEAR
.meas tran t_en_on1 when v(en)={vdd/2} rise=1
.meas tran t_bias_on1 when v(bias_en)={vdd/2} rise=1
.meas tran t_follow_on1 when v(follow)={vdd/2} rise=1
.meas tran t_ties_off1 when v(ties)={vdd/2} fall=1
.meas tran t_clear_on when v(clear)={vdd/2} rise=1
.meas tran t_hold_off1 when v(hold)={vdd/2} fall=1
.meas tran t_hold_main_off1 when v(hold_main)={vdd/2} fall=1
.meas tran t_clear_off when v(clear)={vdd/2} fall=1
.meas tran t_follow_off1 when v(follow)={vdd/2} fall=1
.meas tran t_run1 when v(clk_en)={vdd/2} rise=1
.meas tran t_stop1 when v(clk_en)={vdd/2} fall=1
.meas tran t_hold_on1 when v(hold)={vdd/2} rise=1
.meas tran t_hold_main_on1 when v(hold_main)={vdd/2} rise=1
.meas tran t_ties_on1 when v(ties)={vdd/2} rise=1
.meas tran t_bias_off1 when v(bias_en)={vdd/2} fall=1

* SECOND WAKE THROUGH RELEASE
.meas tran t_en_on2 when v(en)={vdd/2} rise=2
.meas tran t_follow_on2 when v(follow)={vdd/2} rise=2
.meas tran t_follow_off2 when v(follow)={vdd/2} fall=2
.meas tran t_hold_off2 when v(hold)={vdd/2} fall=2
.meas tran t_hold_main_off2 when v(hold_main)={vdd/2} fall=2
.meas tran t_run2 when v(clk_en)={vdd/2} rise=2
.meas tran t_ready_on when v(ready)={vdd/2} rise=1
.meas tran t_stop2 when v(clk_en)={vdd/2} fall=2
.meas tran t_ready_off when v(ready)={vdd/2} fall=1
.meas tran t_hold_on2 when v(hold)={vdd/2} rise=2
.meas tran t_ties_on2 when v(ties)={vdd/2} rise=2
.meas tran t_bias_off2 when v(bias_en)={vdd/2} fall=2

* STEADY WINDOWS
* Each pair gives the highest output that must be low and the lowest that must be high.
.meas tran off_low max par('max(max(max(v(bias_en),v(follow)),max(v(clear),v(clk_en))),v(ready))') from=7u to=17u
.meas tran off_high min par('min(min(v(hold),v(hold_main)),v(ties))') from=7u to=17u
.meas tran clear_low max par('max(max(max(v(hold),v(hold_main)),max(v(ties),v(clk_en))),v(ready))') from=21.1u to=22.9u
.meas tran clear_high min par('min(min(v(bias_en),v(follow)),v(clear))') from=21.1u to=22.9u
.meas tran cleared_run_low max par('max(max(max(v(follow),v(hold)),max(v(hold_main),v(clear))),max(v(ties),v(ready)))') from=23.1u to=28.9u
.meas tran wake_low max par('max(max(v(clear),v(ties)),max(v(clk_en),v(ready)))') from=53.1u to=54.9u
.meas tran wake_high min par('min(min(v(bias_en),v(follow)),min(v(hold),v(hold_main)))') from=53.1u to=54.9u
.meas tran run_low max par('max(max(max(v(follow),v(hold)),max(v(hold_main),v(clear))),v(ties))') from=61.1u to=66.9u
.meas tran run_high min par('min(min(v(bias_en),v(clk_en)),v(ready))') from=61.1u to=66.9u
.meas tran stop_low max par('max(max(max(v(follow),v(clear)),max(v(ties),v(clk_en))),v(ready))') from=69.1u to=70.9u
.meas tran stop_high min par('min(min(v(bias_en),v(hold)),v(hold_main))') from=69.1u to=70.9u

* SUPPLY CURRENT
.meas tran ipd_reset avg i(vseq) from=7u to=17u
.meas tran ipd avg i(vseq) from=37u to=47u
.meas tran irun avg i(vseq) from=59u to=65u

* FIGURES
.meas tran wake_delay_ns param='(max(t_bias_on1,max(t_follow_on1,t_ties_off1))-t_en_on1)*1e9'
.meas tran clear_entry_us param='(t_clear_on-t_en_on1)*1e6'
.meas tran clear_cycles param='(t_clear_off-t_clear_on)/tper'
.meas tran stop_hold_cycles param='(t_hold_on1-t_stop1)/tper'
.meas tran stop_ties_cycles param='(t_ties_on1-t_stop1)/tper'
.meas tran stop_off_cycles param='(t_bias_off1-t_stop1)/tper'
.meas tran wake_entry_us param='(t_follow_off2-t_en_on2)*1e6'
.meas tran release_gap_ns param='(t_hold_off2-t_follow_off2)*1e9'
.meas tran release_cycles param='(t_run2-t_follow_off2)/tper'
.meas tran ready_cycles param='(t_ready_on-t_run2)/tper'
.meas tran ipd_reset_ua param='-ipd_reset*1e6'
.meas tran ipd_ua param='-ipd*1e6'
.meas tran irun_ua param='-irun*1e6'

* ORDER CHECK
* Simultaneous changes must lie within 20 ns of each other, cycle counts
* within 1 % of a whole number, and steady outputs within 10 % of a rail.
.meas tran order_errors param='(abs(t_hold_off1-t_clear_on) > 20n) + (abs(t_hold_main_off1-t_clear_on) > 20n)
+ + (abs(t_follow_off1-t_clear_off) > 20n) + (abs(t_run1-t_clear_off) > 20n)
+ + (abs(t_hold_main_on1-t_hold_on1) > 20n) + (abs(t_ready_off-t_stop2) > 20n)
+ + (abs(t_hold_main_off2-t_run2) > 20n) + (abs(t_follow_on2-t_en_on2) > 20n)
+ + (abs(clear_entry_us-3.5) > 0.02) + (abs(wake_entry_us-5.5) > 0.02)
+ + (abs(clear_cycles-1) > 0.01) + (abs(stop_hold_cycles-1) > 0.01)
+ + (abs(stop_ties_cycles-2) > 0.01) + (abs(stop_off_cycles-3) > 0.01)
+ + (abs(release_gap_ns-1000) > 20) + (abs(release_cycles-1) > 0.01) + (abs(ready_cycles-2) > 0.01)
+ + (abs((t_hold_on2-t_stop2)/tper-1) > 0.01) + (abs((t_ties_on2-t_stop2)/tper-2) > 0.01)
+ + (abs((t_bias_off2-t_stop2)/tper-3) > 0.01) + (wake_delay_ns > 20)
+ + (off_low > 0.1*vdd) + (off_high < 0.9*vdd) + (clear_low > 0.1*vdd) + (clear_high < 0.9*vdd)
+ + (cleared_run_low > 0.1*vdd) + (wake_low > 0.1*vdd) + (wake_high < 0.9*vdd)
+ + (run_low > 0.1*vdd) + (run_high < 0.9*vdd) + (stop_low > 0.1*vdd) + (stop_high < 0.9*vdd)'

.end
