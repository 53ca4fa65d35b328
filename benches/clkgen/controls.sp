clkgen static controls, break before make and power-down current

* SUPPLIES
vdd vdd 0 {vdd}
vsupply vdd vdd_clkgen 0
vcm vcm 0 {vdd / 2}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_source clk 1k
vlow clk_en 0 0

* SEQUENCER STATES
* OFF until 10 us, WAKE, RELEASE at 14 us with hold falling 1 ns ahead of
* follow, STOP at 18 us, then a CLEAR wake whose clear and follow fall
* together at 26 us while hold stays low.
vfollow follow_source 0 pwl(0 0 10u 0 10.001u {vdd} 14.001u {vdd} 14.002u 0 20u 0 20.001u {vdd} 26u {vdd} 26.001u 0)
vhold hold_source 0 pwl(0 {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd} 22u {vdd} 22.001u 0)
vhold_main hold_main_source 0 pwl(0 {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd} 22u {vdd} 22.001u 0)
vclear clear_source 0 pwl(0 0 20u 0 20.001u {vdd} 26u {vdd} 26.001u 0)
vties ties_source 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0)
vbias_en bias_en_source 0 pwl(0 0 10u 0 10.001u {vdd} 19u {vdd} 19.001u 0 20u 0 20.001u {vdd})
rfollow follow_source follow 1k
rhold hold_source hold 1k
rhold_main hold_main_source hold_main 1k
rclear clear_source clear 1k
rties ties_source ties 1k
rbias_en bias_en_source bias_en 1k

* BLOCK
x1 vdd_clkgen 0 clk clk_en follow hold hold_main clear ties bias_en
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b on on_b hl hl_b clkgen

* LOADS
* Each output carries the gates of the switches that it drives and 200 fF of wire.
xfol_1 vcm vcm fol fol_b vdd 0 tgate
xfol_2 vcm vcm fol fol_b vdd 0 tgate
xtie_1 vcm vcm tie tie_b vdd 0 tgate
xtie_2 vcm vcm tie tie_b vdd 0 tgate
xtie_3 vcm vcm tie tie_b vdd 0 tgate
xtie_4 vcm vcm tie tie_b vdd 0 tgate
xhv_n1 vcm vcm hv hv_b 0 nswitch
xhv_n2 vcm vcm hv hv_b 0 nswitch
xhv_1 vcm vcm hv hv_b vdd 0 tgate
xhv_2 vcm vcm hv hv_b vdd 0 tgate
xhv_3 vcm vcm hv hv_b vdd 0 tgate
xhv_4 vcm vcm hv hv_b vdd 0 tgate
xhv_5 vcm vcm hv hv_b vdd 0 tgate
xhv_6 vcm vcm hv hv_b vdd 0 tgate
xhv_7 vcm vcm hv hv_b vdd 0 tgate
xhv_8 vcm vcm hv hv_b vdd 0 tgate
xhv_9 vcm vcm hv hv_b vdd 0 tgate
xhv_10 vcm vcm hv hv_b vdd 0 tgate
xhv_11 vcm vcm hv hv_b vdd 0 tgate
xhv_12 vcm vcm hv hv_b vdd 0 tgate
xhv_13 vcm vcm hv hv_b vdd 0 tgate
xhv_14 vcm vcm hv hv_b vdd 0 tgate
xhv_15 vcm vcm hv hv_b vdd 0 tgate
xhv_16 vcm vcm hv hv_b vdd 0 tgate
xhm_1 vcm vcm hm hm_b vdd 0 tgate
xhm_2 vcm vcm hm hm_b vdd 0 tgate
xhm_3 vcm vcm hm hm_b vdd 0 tgate
xhm_4 vcm vcm hm hm_b vdd 0 tgate
xhm_5 vcm vcm hm hm_b vdd 0 tgate
xhm_6 vcm vcm hm hm_b vdd 0 tgate
xhm_7 vcm vcm hm hm_b vdd 0 tgate
xhm_8 vcm vcm hm hm_b vdd 0 tgate
xhm_9 vcm vcm hm hm_b vdd 0 tgate
xhm_10 vcm vcm hm hm_b vdd 0 tgate
xhm_11 vcm vcm hm hm_b vdd 0 tgate
xhm_12 vcm vcm hm hm_b vdd 0 tgate
xhm_13 vcm vcm hm hm_b vdd 0 tgate
xhm_14 vcm vcm hm hm_b vdd 0 tgate
xhm_15 vcm vcm hm hm_b vdd 0 tgate
xhm_16 vcm vcm hm hm_b vdd 0 tgate
cwire_p1 p1 0 200f
cwire_p1_b p1_b 0 200f
cwire_p1e p1e 0 200f
cwire_p1e_b p1e_b 0 200f
cwire_p2 p2 0 200f
cwire_p2_b p2_b 0 200f
cwire_p2e p2e 0 200f
cwire_p2e_b p2e_b 0 200f
cwire_fol fol 0 200f
cwire_fol_b fol_b 0 200f
cwire_hv hv 0 200f
cwire_hv_b hv_b 0 200f
cwire_hm hm 0 200f
cwire_hm_b hm_b 0 200f
cwire_tie tie 0 200f
cwire_tie_b tie_b 0 200f
cwire_on on 0 200f
cwire_on_b on_b 0 200f

.control
tran 1n 28u
let top = v(vdd)[0]
let half = 0.5 * top
let low_level = 0.1 * top
let high_level = 0.9 * top

* POWER-DOWN
meas tran standby avg i(vsupply) from=4u to=8u
meas tran clkgen_pd_phase_max_v max v(p1) from=4u to=8u
let clkgen_ipd_ua = standby / 1u

* RELEASE
meas tran fol_fall when v(fol)=$&low_level fall=1
meas tran fol_b_rise when v(fol_b)=$&high_level rise=1
meas tran hv_rise when v(hv)=$&low_level rise=1
meas tran hv_b_fall when v(hv_b)=$&high_level fall=1
meas tran hm_rise when v(hm)=$&low_level rise=1
meas tran hm_b_fall when v(hm_b)=$&high_level fall=1
let clkgen_bbm_gap_ns = (hv_rise - fol_fall) / 1n
let gap_b = (hv_b_fall - fol_b_rise) / 1n
let gap_main = (hm_rise - fol_fall) / 1n
let gap_main_b = (hm_b_fall - fol_b_rise) / 1n
foreach gap gap_b gap_main gap_main_b
  if $gap < clkgen_bbm_gap_ns
    let clkgen_bbm_gap_ns = $gap
  end
end

* CLEAR
meas tran hv_clear_rise when v(hv)=$&half rise=2
let clkgen_clear_hv_delay_ns = (hv_clear_rise - 22u) / 1n
meas tran clkgen_clear_hv_min_v min v(hv) from=25.9u to=27u
meas tran clkgen_clear_hv_b_max_v max v(hv_b) from=25.9u to=27u
meas tran clkgen_clear_hm_min_v min v(hm) from=25.9u to=27u

echo "clkgen_ipd_ua = $&clkgen_ipd_ua"
echo "clkgen_bbm_gap_ns = $&clkgen_bbm_gap_ns"
echo "clkgen_clear_hv_delay_ns = $&clkgen_clear_hv_delay_ns"
.endc
.end
