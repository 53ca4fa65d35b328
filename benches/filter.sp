Coquill filter bench: 10 kHz sine, gain, supply current and integrator peaks
.include ../spice/coquill.spice

* SOURCES
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 500
vin_src vin_s 0 sin({vdd/2} 0.2 10k 0 0 0)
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

* FUNDAMENTAL AT 10 KHZ
bin_s in_s 0 v={(v(vin)-v(vcm))*sin(2*pi*10k*time)}
bin_c in_c 0 v={(v(vin)-v(vcm))*cos(2*pi*10k*time)}
bout_s out_s 0 v={(v(vout)-v(vcm))*sin(2*pi*10k*time)}
bout_c out_c 0 v={(v(vout)-v(vcm))*cos(2*pi*10k*time)}

.control
save vdd vin vout vcm vsup#branch ready xdut.v1 xdut.clk_en in_s in_c out_s out_c
* The transient after CLEAR decays with the filter's own 22 us time constant
* and rings near 10 kHz, so the window opens 150 us after the start.
tran 200n 250u
meas tran in_s integ v(in_s) from=150u to=250u
meas tran in_c integ v(in_c) from=150u to=250u
meas tran out_s integ v(out_s) from=150u to=250u
meas tran out_c integ v(out_c) from=150u to=250u
meas tran isup avg i(vsup) from=150u to=250u
meas tran v1_max max v(xdut.v1) from=150u to=250u
meas tran v1_min min v(xdut.v1) from=150u to=250u
meas tran vout_max max v(vout) from=150u to=250u
meas tran vout_min min v(vout) from=150u to=250u
meas tran clk_en_min min v(xdut.clk_en) from=10u to=250u
let half = 0.5*v(vdd)[0]
meas tran t_ready when v(ready)=$&half rise=1
let gain_10k_db = db(sqrt(out_s^2 + out_c^2)/sqrt(in_s^2 + in_c^2))
let iactive_ua = -isup*1e6
let v1_peak_mv = 1e3*(v1_max - v1_min)/2
let vout_peak_mv = 1e3*(vout_max - vout_min)/2
let t_ready_us = t_ready*1e6
print gain_10k_db iactive_ua v1_peak_mv vout_peak_mv clk_en_min t_ready_us
.endc
.end
