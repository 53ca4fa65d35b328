Coquill offset bench: output offset from CLEAR with the input at mid-supply
.include ../spice/coquill.spice

* SOURCES
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 500
vin_src vin_s 0 {vdd/2}
rin vin_s vin 1k
* Clock with dense breakpoints in its edges, written by scripts/make_clock.py
.include clock.inc
vrst rst_n 0 pwl(0 0 1.5u 0 1.505u {vdd})
ven en 0 pwl(0 0 2.5u 0 2.505u {vdd})
bref vdd ibias i={10u*(1+tanh(40*(v(bias_on)-vdd/2)))/2}
rref vdd ibias 10meg

* MACRO AND LOAD
xdut vdd 0 vin vout vcm ibias bias_on clk en rst_n ready coquill
cload vout 0 10p
bdiff vdiff 0 v={v(vout)-v(vcm)}

.control
save vdd vout vcm vdiff ready
tran 200n 180u
let half = 0.5*v(vdd)[0]
meas tran ready_error find v(vdiff) when v(ready)=$&half rise=1
meas tran vdiff_avg avg v(vdiff) from=170u to=180u
let offset_mv = vdiff_avg*1e3
let ready_error_mv = ready_error*1e3
print offset_mv ready_error_mv
.endc
.end
