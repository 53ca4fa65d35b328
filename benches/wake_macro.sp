.include ../spice/coquill.spice

* SOURCES
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 500
vin_src vin_s 0 {vdd/2 + vin_offset}
rin vin_s vin 1k
* Clock with dense breakpoints in its edges, written by scripts/make_clock.py
.include clock.inc
vrst rst_n 0 pwl(0 0 1.5u 0 1.505u {vdd})
* The filter settles from CLEAR for about 205 us, so that its own response moves
* the output by less than 1 mV after the wake.
ven en 0 pwl(0 0 2.5u 0 2.505u {vdd} 215.5u {vdd} 215.505u 0 316.1u 0 316.105u {vdd})
bref vdd ibias i={10u*(1+tanh(40*(v(bias_on)-vdd/2)))/2}
rref vdd ibias 10meg

* MACRO AND LOAD
xdut vdd 0 vin vout vcm ibias bias_on clk en rst_n ready coquill
cload vout 0 10p

