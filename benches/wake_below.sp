Coquill wake bench: settled DC input 0.5 V below mid-supply, 100 us of power-down, wake-up
.param vin_offset=-0.5
.include wake_macro.sp

.control
set wr_singlescale
set wr_vecnames
save vout en clk
tran 200n 187u
rusage all
wrdata wake_below.dat v(vout) v(en) v(clk)
.endc
.end
