tgate charge injection into one unit capacitor

* SOURCES
vdd vdd 0 {vdd}
vg g 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vgb gb 0 pwl(0 0 1u 0 1.001u {vdd})
rg g gate 1k
rgb gb gate_b 1k
vlow slow 0 {vdd / 2 - 0.5}
vmid smid 0 {vdd / 2}
vhigh shigh 0 {vdd / 2 + 0.5}
rlow slow low 1k
rmid smid mid 1k
rhigh shigh high 1k

* SWITCHES AND LOADS
x1 low held_low gate gate_b vdd 0 tgate
x2 mid held_mid gate gate_b vdd 0 tgate
x3 high held_high gate gate_b vdd 0 tgate
xc1 0 held_low sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xc2 0 held_mid sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xc3 0 held_high sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

.control
tran 1n 1.3u
meas tran before_low find v(held_low) at=0.99u
meas tran before_mid find v(held_mid) at=0.99u
meas tran before_high find v(held_high) at=0.99u
meas tran after_low find v(held_low) at=1.25u
meas tran after_mid find v(held_mid) at=1.25u
meas tran after_high find v(held_high) at=1.25u
let step_low = (after_low - before_low) / 1m
let step_mid = (after_mid - before_mid) / 1m
let step_high = (after_high - before_high) / 1m
echo "tgate_injection_low_mv = $&step_low"
echo "tgate_injection_mid_mv = $&step_mid"
echo "tgate_injection_high_mv = $&step_high"
.endc
.end
