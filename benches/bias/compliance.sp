bias output current against the OTA pin voltage

* SUPPLIES
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

* REFERENCE
iref vdd ibias 10u
rref vdd ibias 10meg

* OTA BIAS INPUTS
vpin1 pin1 0 {vdd - 0.8}
vmeter1 pin1 ib1 0
vpin2 ib2 0 {vdd - 0.8}

* BLOCK
x1 vdd 0 ibias ib1 ib2 vgnd en en_b il1 il2 bias

.control
dc vpin1 0 1.6 0.005
let current = i(vmeter1)
let top = v(vdd)[0]
let nominal_pin = top - 0.8
meas dc nominal find current at=$&nominal_pin
let nominal_pin_low = top - 1.0
let nominal_pin_high = top - 0.6
meas dc at_low find current at=$&nominal_pin_low
meas dc at_high find current at=$&nominal_pin_high
let slope = (at_high - at_low) / 0.4
let deviation = (current - nominal - slope * (v(pin1) - nominal_pin)) / nominal
meas dc knee when deviation=-0.01 cross=1
let bias_ib1_nominal_ua = nominal / 1u
let bias_ib1_low_ua = at_low / 1u
let bias_ib1_high_ua = at_high / 1u
let bias_ib1_knee_v = knee
let bias_ib1_rout_mohm = 1 / slope / 1meg
echo "bias_ib1_nominal_ua = $&bias_ib1_nominal_ua"
echo "bias_ib1_low_ua = $&bias_ib1_low_ua"
echo "bias_ib1_high_ua = $&bias_ib1_high_ua"
echo "bias_ib1_knee_v = $&bias_ib1_knee_v"
echo "bias_ib1_rout_mohm = $&bias_ib1_rout_mohm"
.endc
.end
