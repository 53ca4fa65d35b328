.include ../spice/coquill.spice
.include sources.inc

* SIMULATOR
* Device bypass skips the evaluation of a transistor whose terminals have not
* moved. It saves about 40 % of this deck's time, most of it in the
* sequencer's cells, and moved the filter's gain at tt by 0.001 dB. It stays
* out of the other benches, because it gave the loop bench a false operating
* point at ss_n40C_1v62 (vgnd at 0.15 V, 58 mA from the supply). This deck's
* operating point is the power-down state, and it read the same node voltages
* with and without bypass at ss_n40C_1v62 and ff_125C_1v98.
.option bypass=1

* CLOCK
* The kit's flip-flops are upset by steps longer than their latch time across
* a clock edge, so the clock of the whole macro is a piecewise-linear 5 ns ramp
* whose points, written by scripts/make_clock.py, are breakpoints.
.include clock.inc

* SETTLED START
* Instead of simulating the 200 us that the filter takes to settle after
* CLEAR, bench-only DC paths preset both integrators in RUN. From 10 to 14 us
* each virtual ground is joined through 1 kOhm to its output, shifted so that
* the OTA holds the settled state of the DC input: vout - vcm follows the
* input, and v1 - vcm is -C4/C3 = -3/4 of it. The paths then open (1e15 Ohm)
* and stay open.
bdc1 dc1 0 v={v(xdut.xcore.v1) + 0.75*(v(vin) - v(vcm)) - v(vcm) + v(xdut.xcore.vgnd)}
sdc1 dc1 xdut.xcore.a1 dcctl 0 dcpath
bdc2 dc2 0 v={v(vout) - v(vin) + v(xdut.xcore.vgnd)}
sdc2 dc2 xdut.xcore.a2 dcctl 0 dcpath
vdcctl dcctl 0 pwl(0 0 10u 0 10.005u 1 14u 1 14.005u 0)
.model dcpath sw vt=0.5 vh=0 ron=1k roff=1e15

* INPUT, RESET AND ENABLE
* The preset leaves a few millivolts of offset and injection to settle, so
* the macro runs 46 us more before it powers down. The record runs 26 us past
* the wake, longer than the wake-up limit.
vin_src vin_s 0 {vdd/2 + vin_offset}
rin vin_s vin 1k
vrst rst_s 0 pwl(0 0 1.5u 0 1.505u {vdd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 2.5u 0 2.505u {vdd} 60.5u {vdd} 60.505u 0 161.1u 0 161.105u {vdd})
ren en_s en 50

* MACRO
xdut vdd 0 vin vout vcm ibias bias_on clk en rst_n ready coquill
