tgate off leakage between the ends of the signal range

* SOURCES
vdd vdd 0 {vdd}
vwell vdd well 0
vg g 0 0
vgb g_b 0 {vdd}
vhigh high 0 {vdd / 2 + 0.5}
vlow low 0 {vdd / 2 - 0.5}

* SWITCHES
x1 high held_low g g_b well 0 tgate
x2 low held_high g g_b well 0 tgate
vheld_low held_low low 0
vheld_high held_high high 0

* The default gmin of 1 pS would add about 1 pA per volt, as large as the
* leakage itself, so it is lowered for this bench.
.option gmin=1e-15

.control
op
let leak_into_low_pa = i(vheld_low) / 1p
let leak_out_of_high_pa = -i(vheld_high) / 1p
let well_pa = i(vwell) / 2 / 1p
echo "tgate_leak_into_low_pa = $&leak_into_low_pa"
echo "tgate_leak_out_of_high_pa = $&leak_out_of_high_pa"
echo "tgate_well_leak_pa = $&well_pa"
.endc
.end
