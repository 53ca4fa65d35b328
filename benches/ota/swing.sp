OTA loop gain at the ends of the output swing

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vgnd inp 0 0.35
.param vcm = {vdd/2}

* SECOND INTEGRATOR NETWORK AT THREE OUTPUT LEVELS
* The behavioural source shifts the DC feedback so that the output sits at
* vcm - 0.5 V, vcm and vcm + 0.5 V while inm stays at vgnd. A Tian probe at
* each output reads the loop gain.
xlow vdd 0 inp inm_low x_low ib_low en en_b ota
iib_low ib_low 0 5u
vprobe_low y_low x_low dc 0 ac 1
iprobe_low 0 x_low dc 0 ac 0
cfb_low y_low inm_low 2.7p
cin_low inm_low 0 0.6p
cload_low y_low 0 10.5p
bdc_low dc_low 0 v = v(y_low) - ({vcm} - 0.5 - 0.35)
rdc_low dc_low inm_low 1e12

xmid vdd 0 inp inm_mid x_mid ib_mid en en_b ota
iib_mid ib_mid 0 5u
vprobe_mid y_mid x_mid dc 0 ac 1
iprobe_mid 0 x_mid dc 0 ac 0
cfb_mid y_mid inm_mid 2.7p
cin_mid inm_mid 0 0.6p
cload_mid y_mid 0 10.5p
bdc_mid dc_mid 0 v = v(y_mid) - ({vcm} - 0.35)
rdc_mid dc_mid inm_mid 1e12

xhigh vdd 0 inp inm_high x_high ib_high en en_b ota
iib_high ib_high 0 5u
vprobe_high y_high x_high dc 0 ac 1
iprobe_high 0 x_high dc 0 ac 0
cfb_high y_high inm_high 2.7p
cin_high inm_high 0 0.6p
cload_high y_high 0 10.5p
bdc_high dc_high 0 v = v(y_high) - ({vcm} + 0.5 - 0.35)
rdc_high dc_high inm_high 1e12

.control
set num_threads=1
op
let out_low_v = v(x_low)
let out_high_v = v(x_high)
print out_low_v out_high_v

ac dec 10 1 100
foreach c low mid high
  let tv_$c = -v(x_$c)/v(y_$c)
  alter vprobe_$c acmag=0
  alter iprobe_$c acmag=1
end
ac dec 10 1 100
foreach c low mid high
  let ti = (1 + i(vprobe_$c))/(-i(vprobe_$c))
  let t = (ac1.tv_$c*ti - 1)/(ac1.tv_$c + ti + 2)
  let loop_{$c}_db = db(t[0])
  print loop_{$c}_db
end
.endc
.end
