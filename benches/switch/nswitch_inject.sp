nswitch charge injection into one unit capacitor

* SOURCES
vdd vdd 0 {vdd}
vg g 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vgb gb 0 pwl(0 0 1u 0 1.001u {vdd})
rg g gate 1k
rgb gb gate_b 1k
vlow slow 0 0.35
vmid smid 0 {vdd / 2}
rlow slow low 1k
rmid smid mid 1k

* SWITCHES AND LOADS
x1 low held_low gate gate_b 0 nswitch
x2 mid held_mid gate gate_b 0 nswitch
xc1 held_low 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xc2 held_mid 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

.control
tran 1n 1.3u
meas tran before_low find v(held_low) at=0.99u
meas tran before_mid find v(held_mid) at=0.99u
meas tran after_low find v(held_low) at=1.25u
meas tran after_mid find v(held_mid) at=1.25u
let step_low = (after_low - before_low) / 1m
let step_mid = (after_mid - before_mid) / 1m
echo "nswitch_injection_0v35_mv = $&step_low"
echo "nswitch_injection_vcm_mv = $&step_mid"
.endc
.end
