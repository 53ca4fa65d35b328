OTA input offset as a follower

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vgnd inp 0 0.35
xdut vdd 0 inp out out ib en en_b ota
iib ib 0 5u
cload out 0 0.3p

.control
set num_threads=1
tran 10n 4u
meas tran vout avg v(out) from=3u to=4u
let vos_mv = (vout - 0.35)/1m
print vos_mv
.endc
.end
