clkgen phases while clk_en is switched on and off

* SUPPLIES
vdd vdd 0 {vdd}
vsupply vdd vdd_clkgen 0
vcm vcm 0 {vdd / 2}

* CLOCK AND ENABLE
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_source clk 1k
vpattern pattern 0 pwl(0 0 2u 0 2.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0)
vreset reset_b 0 pwl(0 0 0.5u 0 0.501u {vdd})
xflop clk pattern reset_b 0 0 vdd vdd clk_en sky130_fd_sc_hd__dfrtp_1

* STATIC CONTROLS IN RUN
vlow low 0 0
vhigh high 0 {vdd}

* BLOCK
x1 vdd_clkgen 0 clk clk_en low low low low low high
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b on on_b hl hl_b clkgen

* LOADS
* Each output carries the gates of the switches that it drives and 200 fF of wire.
xp1_1 vcm vcm p1 p1_b vdd 0 tgate
xp1_2 vcm vcm p1 p1_b vdd 0 tgate
xp1_3 vcm vcm p1 p1_b vdd 0 tgate
xp1_4 vcm vcm p1 p1_b vdd 0 tgate
xp2_1 vcm vcm p2 p2_b vdd 0 tgate
xp2_2 vcm vcm p2 p2_b vdd 0 tgate
xp2_3 vcm vcm p2 p2_b vdd 0 tgate
xp2_4 vcm vcm p2 p2_b vdd 0 tgate
xp1e_1 vcm vcm p1e p1e_b 0 nswitch
xp1e_2 vcm vcm p1e p1e_b 0 nswitch
xp1e_3 vcm vcm p1e p1e_b 0 nswitch
xp1e_4 vcm vcm p1e p1e_b 0 nswitch
xp2e_1 vcm vcm p2e p2e_b 0 nswitch
xp2e_2 vcm vcm p2e p2e_b 0 nswitch
xp2e_3 vcm vcm p2e p2e_b 0 nswitch
xp2e_4 vcm vcm p2e p2e_b 0 nswitch
cwire_p1 p1 0 200f
cwire_p1_b p1_b 0 200f
cwire_p1e p1e 0 200f
cwire_p1e_b p1e_b 0 200f
cwire_p2 p2 0 200f
cwire_p2_b p2_b 0 200f
cwire_p2e p2e 0 200f
cwire_p2e_b p2e_b 0 200f

.control
tran 1n 21u
let top = v(vdd)[0]
let half = 0.5 * top
let low_level = 0.1 * top
let high_level = 0.9 * top

* PULSE COUNTS
let count = length(time)
let p1_above = v(p1) gt half
let p2_above = v(p2) gt half
let p1_steps = p1_above[1,count - 1] - p1_above[0,count - 2]
let p2_steps = p2_above[1,count - 1] - p2_above[0,count - 2]
let clkgen_p1_pulses = mean(p1_steps gt 0) * (count - 1)
let clkgen_p2_pulses = mean(p2_steps gt 0) * (count - 1)

* WIDTHS AND EARLY LEAD
let clkgen_p1_width_min_ns = 1e9
let clkgen_p2_width_min_ns = 1e9
let clkgen_early_lead_min_ns = 1e9
let clkgen_complement_skew_max_ns = 0
let clkgen_early_rise_skew_max_ns = 0
foreach k 1 2 3 4 5 6
  meas tran width1 trig v(p1) val=$&half rise=$k targ v(p1) val=$&half fall=$k
  meas tran width2 trig v(p2) val=$&half rise=$k targ v(p2) val=$&half fall=$k
  meas tran lead1 trig v(p1e) val=$&half fall=$k targ v(p1) val=$&half fall=$k
  meas tran lead2 trig v(p2e) val=$&half fall=$k targ v(p2) val=$&half fall=$k
  meas tran rise1 trig v(p1e) val=$&half rise=$k targ v(p1) val=$&half rise=$k
  meas tran rise2 trig v(p2e) val=$&half rise=$k targ v(p2) val=$&half rise=$k
  meas tran skew1 trig v(p1) val=$&half rise=$k targ v(p1_b) val=$&half fall=$k
  meas tran skew2 trig v(p2) val=$&half rise=$k targ v(p2_b) val=$&half fall=$k
  meas tran skew3 trig v(p1) val=$&half fall=$k targ v(p1_b) val=$&half rise=$k
  meas tran skew4 trig v(p2) val=$&half fall=$k targ v(p2_b) val=$&half rise=$k
  if width1 * 1e9 < clkgen_p1_width_min_ns
    let clkgen_p1_width_min_ns = width1 * 1e9
  end
  if width2 * 1e9 < clkgen_p2_width_min_ns
    let clkgen_p2_width_min_ns = width2 * 1e9
  end
  if lead1 * 1e9 < clkgen_early_lead_min_ns
    let clkgen_early_lead_min_ns = lead1 * 1e9
  end
  if lead2 * 1e9 < clkgen_early_lead_min_ns
    let clkgen_early_lead_min_ns = lead2 * 1e9
  end
  foreach skew rise1 rise2
    if abs($skew) * 1e9 > clkgen_early_rise_skew_max_ns
      let clkgen_early_rise_skew_max_ns = abs($skew) * 1e9
    end
  end
  foreach skew skew1 skew2 skew3 skew4
    if abs($skew) * 1e9 > clkgen_complement_skew_max_ns
      let clkgen_complement_skew_max_ns = abs($skew) * 1e9
    end
  end
end

* NON-OVERLAP GAPS
* Phase 2 pulses 2, 3, 4 and 6 follow phase 1 pulses 1, 2, 3 and 5, and every
* phase 1 pulse follows the phase 2 pulse of the same number.
let clkgen_gap_min_ns = 1e9
foreach k 1 2 3 5
  let next = $k + 1
  meas tran gap_a trig v(p1) val=$&low_level fall=$k targ v(p2) val=$&low_level rise=$&next
  meas tran gap_b trig v(p1) val=$&low_level fall=$k targ v(p2e) val=$&low_level rise=$&next
  meas tran gap_c trig v(p1_b) val=$&high_level rise=$k targ v(p2_b) val=$&high_level fall=$&next
  meas tran gap_d trig v(p1_b) val=$&high_level rise=$k targ v(p2e_b) val=$&high_level fall=$&next
  foreach gap gap_a gap_b gap_c gap_d
    if $gap * 1e9 < clkgen_gap_min_ns
      let clkgen_gap_min_ns = $gap * 1e9
    end
  end
end
foreach k 1 2 3 4 5 6
  meas tran gap_a trig v(p2) val=$&low_level fall=$k targ v(p1) val=$&low_level rise=$k
  meas tran gap_b trig v(p2) val=$&low_level fall=$k targ v(p1e) val=$&low_level rise=$k
  meas tran gap_c trig v(p2_b) val=$&high_level rise=$k targ v(p1_b) val=$&high_level fall=$k
  meas tran gap_d trig v(p2_b) val=$&high_level rise=$k targ v(p1e_b) val=$&high_level fall=$k
  foreach gap gap_a gap_b gap_c gap_d
    if $gap * 1e9 < clkgen_gap_min_ns
      let clkgen_gap_min_ns = $gap * 1e9
    end
  end
end

* ORDER AT START AND STOP
meas tran first_p1 when v(p1)=$&half rise=1
meas tran first_p2 when v(p2)=$&half rise=1
meas tran last_p1 when v(p1)=$&half fall=4
meas tran last_p2 when v(p2)=$&half fall=4
let clkgen_first_phase_lead_us = (first_p1 - first_p2) / 1u
let clkgen_last_phase_lag_us = (last_p1 - last_p2) / 1u

* ACTIVE CURRENT
meas tran running avg i(vsupply) from=5u to=9u
let clkgen_iactive_ua = running / 1u

echo "clkgen_p1_pulses = $&clkgen_p1_pulses"
echo "clkgen_p2_pulses = $&clkgen_p2_pulses"
echo "clkgen_p1_width_min_ns = $&clkgen_p1_width_min_ns"
echo "clkgen_p2_width_min_ns = $&clkgen_p2_width_min_ns"
echo "clkgen_early_lead_min_ns = $&clkgen_early_lead_min_ns"
echo "clkgen_complement_skew_max_ns = $&clkgen_complement_skew_max_ns"
echo "clkgen_early_rise_skew_max_ns = $&clkgen_early_rise_skew_max_ns"
echo "clkgen_gap_min_ns = $&clkgen_gap_min_ns"
echo "clkgen_first_phase_lead_us = $&clkgen_first_phase_lead_us"
echo "clkgen_last_phase_lag_us = $&clkgen_last_phase_lag_us"
echo "clkgen_iactive_ua = $&clkgen_iactive_ua"
.endc
.end
