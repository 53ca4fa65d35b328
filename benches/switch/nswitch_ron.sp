nswitch on-resistance from the virtual ground to mid-supply

* SOURCES
vdd vdd 0 {vdd}
vg g 0 {vdd}
vgb g_b 0 0
va sa 0 0.35
vb sb sa -0.01
ra sa a 1k
rb sb b 1k

* SWITCH
x1 a b g g_b 0 nswitch

.control
dc va 0.2 1.0 0.01
let ron_kohm = (v(a) - v(b)) / abs(i(vb)) / 1k
let vcm = v(vdd)[0] / 2
meas dc nswitch_ron_0v35_kohm find ron_kohm at=0.35
meas dc nswitch_ron_vcm_kohm find ron_kohm at=$&vcm
meas dc nswitch_ron_max_kohm max ron_kohm from=0.2 to=0.5
.endc
.end
