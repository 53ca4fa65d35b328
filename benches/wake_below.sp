Coquill wake bench: settled DC input 0.5 V below mid-supply, 100 us of power-down, wake-up
.param vin_offset=-0.5

* The record's name, set before the shared control block of wake_macro.sp runs
.control
set datfile = wake_below.dat
.endc

.include wake_macro.sp
.end
