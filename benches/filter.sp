Coquill filter bench: 10 kHz sine, gain, supply current and integrator peaks
.include ../spice/coquill.spice
.include held.inc
.include sources.inc

* The sequencer stays in RUN throughout, so its outputs are held by a tie cell
* and the filter starts from its power-up state.
vin_src vin_s 0 sin({vdd/2} 0.2 10k 0 0 0)
rin vin_s vin 1k
xdut vdd 0 vin vout vcm ibias bias_on clk coquill_run

* FUNDAMENTAL AT 10 KHZ
bin_s in_s 0 v={(v(vin)-v(vcm))*sin(2*pi*10k*time)}
bin_c in_c 0 v={(v(vin)-v(vcm))*cos(2*pi*10k*time)}
bout_s out_s 0 v={(v(vout)-v(vcm))*sin(2*pi*10k*time)}
bout_c out_c 0 v={(v(vout)-v(vcm))*cos(2*pi*10k*time)}

.control
* One thread a run: ngspice here is built with OpenMP, two threads by default.
set num_threads=1
save vdd vin vout vcm vsup#branch xdut.xcore.v1 in_s in_c out_s out_c
* The start-up transient decays with the filter's own 22 us time constant and
* rings near 10 kHz, so the window of two signal periods opens at 150 us.
tran 200n 350u
rusage all
meas tran in_s integ v(in_s) from=150u to=350u
meas tran in_c integ v(in_c) from=150u to=350u
meas tran out_s integ v(out_s) from=150u to=350u
meas tran out_c integ v(out_c) from=150u to=350u
meas tran isup avg i(vsup) from=150u to=350u
meas tran v1_max max v(xdut.xcore.v1) from=150u to=350u
meas tran v1_min min v(xdut.xcore.v1) from=150u to=350u
meas tran vout_max max v(vout) from=150u to=350u
meas tran vout_min min v(vout) from=150u to=350u
let gain_10k_db = db(sqrt(out_s^2 + out_c^2)/sqrt(in_s^2 + in_c^2))
let iactive_ua = -isup*1e6
let v1_peak_mv = 1e3*(v1_max - v1_min)/2
let vout_peak_mv = 1e3*(vout_max - vout_min)/2
print gain_10k_db iactive_ua v1_peak_mv vout_peak_mv
.endc
.end
