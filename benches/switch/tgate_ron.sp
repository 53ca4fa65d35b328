tgate on-resistance across the signal range

* SOURCES
vdd vdd 0 {vdd}
vg g 0 {vdd}
vgb g_b 0 0
va sa 0 0.8
vb sb sa -0.01
ra sa a 1k
rb sb b 1k

* SWITCH
x1 a b g g_b vdd 0 tgate

.control
dc va 0.3 1.5 0.01
let ron_kohm = (v(a) - v(b)) / abs(i(vb)) / 1k
let low = v(vdd)[0] / 2 - 0.5
let high = v(vdd)[0] / 2 + 0.5
meas dc tgate_ron_0v3_kohm find ron_kohm at=0.3
meas dc tgate_ron_0v5_kohm find ron_kohm at=0.5
meas dc tgate_ron_0v7_kohm find ron_kohm at=0.7
meas dc tgate_ron_0v9_kohm find ron_kohm at=0.9
meas dc tgate_ron_1v1_kohm find ron_kohm at=1.1
meas dc tgate_ron_1v3_kohm find ron_kohm at=1.3
meas dc tgate_ron_1v5_kohm find ron_kohm at=1.5
meas dc tgate_ron_signal_max_kohm max ron_kohm from=$&low to=$&high
meas dc tgate_ron_full_max_kohm max ron_kohm from=0.3 to=1.5
.endc
.end
