Coquill offset bench: output offset with the input at mid-supply, one mismatch sample
.include ../spice/coquill.spice
.include held.inc
.include sources.inc

* The sequencer stays in RUN throughout, so its outputs are held by a tie cell.
vin_src vin_s 0 {vdd/2}
rin vin_s vin 1k
xdut vdd 0 vin vout vcm ibias bias_on clk coquill_run

* SETTLED START
* For the operating point only, each virtual ground gets a bench-only DC path
* from its output, shifted by vcm - vgnd, so that the point is the held state
* without offset. The paths open 2 ns after the start, and the filter settles
* to its own offset with its 22 us time constant.
bdc1 dc1 0 v={v(xdut.xcore.v1) - v(vcm) + v(xdut.xcore.vgnd)}
sdc1 dc1 xdut.xcore.a1 dcctl 0 dcpath
bdc2 dc2 0 v={v(vout) - v(vcm) + v(xdut.xcore.vgnd)}
sdc2 dc2 xdut.xcore.a2 dcctl 0 dcpath
vdcctl dcctl 0 pwl(0 1 1n 1 2n 0)
.model dcpath sw vt=0.5 vh=0 ron=1k roff=1e15
bdiff vdiff 0 v={v(vout)-v(vcm)}

.control
* One thread a run: ngspice here is built with OpenMP, two threads by default.
set num_threads=1
save vdiff
tran 200n 100u
rusage all

* ADC READINGS
* The output is read just before each falling clock edge over the last five
* periods.
let readings = 0
foreach at 90.99u 92.99u 94.99u 96.99u 98.99u
  meas tran reading find v(vdiff) at=$at
  let readings = readings + reading
end
meas tran early find v(vdiff) at=80.99u
let offset_mv = readings/5*1e3
let drift_mv = (reading - early)*1e3
print offset_mv drift_mv
.endc
.end
