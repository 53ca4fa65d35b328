nswitch hold drift of the virtual-ground plate in power-down

* SOURCES
vdd vdd 0 {vdd}
vg g 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vgb gb 0 pwl(0 0 1u 0 1.001u {vdd})
rg g gate 1k
rgb gb gate_b 1k
vfar sfar 0 pwl(0 0.35 2u 0.35 3u {vdd / 2})
rfar sfar far 500
vplate splate 0 0.35
rplate splate plate_bottom 500

* HOLD SWITCH AND INTEGRATING CAPACITOR
x1 held far gate gate_b 0 nswitch
xcap held plate_bottom 0 0 0 0 0 0 0 0 0 0 caparray

* The default gmin of 1 pS would add a leak of the same size as the one measured.
.option gmin=1e-15

.control
tran 10n 104u 0 100n
meas tran start find v(held) at=4u
meas tran end find v(held) at=104u
let drift_uv = (end - start) / 1u
echo "nswitch_hold_drift_uv = $&drift_uv"
.endc
.end
