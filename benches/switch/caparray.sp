caparray group capacitances

* SOURCES
vdd vdd 0 {vdd}
vca ca_t 0 dc 0 ac 1
vcb cb_t 0 dc 0 ac 1
vc1 c1_t 0 dc 0 ac 1
vc2 c2_t 0 dc 0 ac 1
vc3 c3_t 0 dc 0 ac 1
vc4 c4_t 0 dc 0 ac 1

* ARRAY
x1 ca_t 0 cb_t 0 c1_t 0 c2_t 0 c3_t 0 c4_t 0 caparray

.control
ac lin 1 1meg 1meg
let scale = 1 / (2 * pi * 1meg * 1f)
let ca = mag(i(vca)) * scale
let cb = mag(i(vcb)) * scale
let c1 = mag(i(vc1)) * scale
let c2 = mag(i(vc2)) * scale
let c3 = mag(i(vc3)) * scale
let c4 = mag(i(vc4)) * scale
echo "caparray_ca_ff = $&ca"
echo "caparray_cb_ff = $&cb"
echo "caparray_c1_ff = $&c1"
echo "caparray_c2_ff = $&c2"
echo "caparray_c3_ff = $&c3"
echo "caparray_c4_ff = $&c4"
.endc
.end
