Coquill offset bench: output offset from CLEAR with the input at mid-supply
.include ../spice/coquill.spice

* SOURCES
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 500
vin_src vin_s 0 {vdd/2}
rin vin_s vin 1k
* The clock is a 5 ns ramp with a breakpoint at mid-swing, so that ngspice
* takes short steps where the kit flip-flops switch. With a plain pulse it
* steps across their internal race and some capture on the wrong edge.
vclk clk 0 pwl(0 0 2.5n {vdd/2} 5n {vdd} 1u {vdd} 1.0025u {vdd/2} 1.005u 0 2u 0) r=0
vrst rst_n 0 pwl(0 0 1.5u 0 1.505u {vdd})
ven en 0 pwl(0 0 2.5u 0 2.505u {vdd})
bref vdd ibias i={10u*(1+tanh(40*(v(bias_on)-vdd/2)))/2}
rref vdd ibias 10meg

* MACRO AND LOAD
xdut vdd 0 vin vout vcm ibias bias_on clk en rst_n ready coquill
cload vout 0 10p
bdiff vdiff 0 v={v(vout)-v(vcm)}

.control
save vout vcm vdiff
tran 200n 150u
meas tran vdiff_avg avg v(vdiff) from=130u to=150u
let offset_mv = vdiff_avg*1e3
print offset_mv
.endc
.end
