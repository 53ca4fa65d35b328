OTA loop gain with a Tian probe at the output, four feedback networks, vgnd set by vgnd_level

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vgnd inp 0 dc {vgnd_level} ac 0
.param vcm = {vdd/2}
.param vgnd_level = 0.35

* FIRST INTEGRATOR, INTEGRATING PHASE
xint1 vdd 0 inp inm_int1 x_int1 ib_int1 en en_b ota
iib_int1 ib_int1 0 5u
vprobe_int1 y_int1 x_int1 dc 0 ac 1
iprobe_int1 0 x_int1 dc 0 ac 0
cload_int1 y_int1 0 0.6p
cfb_int1 y_int1 inm_int1 2.25p
cin_int1 inm_int1 0 0.3p
bdc_int1 dc_int1 0 v = v(y_int1) - ({vcm} - {vgnd_level})
rdc_int1 dc_int1 inm_int1 1e12

* SECOND INTEGRATOR, INTEGRATING PHASE
xint2 vdd 0 inp inm_int2 x_int2 ib_int2 en en_b ota
iib_int2 ib_int2 0 5u
vprobe_int2 y_int2 x_int2 dc 0 ac 1
iprobe_int2 0 x_int2 dc 0 ac 0
cload_int2 y_int2 0 10.5p
cfb_int2 y_int2 inm_int2 2.25p
cdamp_int2 y_int2 inm_int2 0.45p
cin_int2 inm_int2 0 0.6p
bdc_int2 dc_int2 0 v = v(y_int2) - ({vcm} - {vgnd_level})
rdc_int2 dc_int2 inm_int2 1e12

* FOLLOWERS OF WAKE-UP
xfol1 vdd 0 inp y_fol1 x_fol1 ib_fol1 en en_b ota
iib_fol1 ib_fol1 0 5u
vprobe_fol1 y_fol1 x_fol1 dc 0 ac 1
iprobe_fol1 0 x_fol1 dc 0 ac 0
cload_fol1 y_fol1 0 0.3p

xfol2 vdd 0 inp y_fol2 x_fol2 ib_fol2 en en_b ota
iib_fol2 ib_fol2 0 5u
vprobe_fol2 y_fol2 x_fol2 dc 0 ac 1
iprobe_fol2 0 x_fol2 dc 0 ac 0
cload_fol2 y_fol2 0 10p

.control
set num_threads=1
op
print v(x_int1) v(x_int2) v(x_fol1) v(x_fol2)

* VOLTAGE INJECTION
ac dec 100 1 3g
foreach c int1 int2 fol1 fol2
  let tv_$c = -v(x_$c)/v(y_$c)
end

* CURRENT INJECTION
foreach c int1 int2 fol1 fol2
  alter vprobe_$c acmag=0
  alter iprobe_$c acmag=1
end
ac dec 100 1 3g
foreach c int1 int2 fol1 fol2
  let ti = (1 + i(vprobe_$c))/(-i(vprobe_$c))
  let t_$c = (ac1.tv_$c*ti - 1)/(ac1.tv_$c + ti + 2)
end

* UNITY-GAIN FREQUENCY OF THE SECOND INTEGRATOR OTA
* The ratio of output to input difference is well conditioned only near unity
* gain, so the low-frequency gain is read from the loop gain instead.
foreach c int1 int2 fol1 fol2
  alter iprobe_$c acmag=0
end
alter vgnd acmag=1
ac dec 100 100k 100meg
let gain_db = db(v(x_int2)/(v(inp) - v(inm_int2)))
meas ac gbw when gain_db=0
let gbw_mhz = gbw/1e6
print gbw_mhz

* MARGINS
* The phase margin is the worst one over every unity-gain crossing and the gain
* margin the worst over every crossing of the negative real axis, because a
* resonance of the output pair can cross again far above the first crossing.
foreach c int1 int2 fol1 fol2
  let t = ac2.t_$c
  let n = length(t)
  let k = 0
  let pm = 1000
  let gm = 1000
  let fc = 0
  while k < n-1
    let k1 = k + 1
    let m0 = abs(t[k]) - 1
    let m1 = abs(t[k1]) - 1
    if m0*m1 <= 0
      let x = m0/(m0 - m1)
      let tc = t[k] + x*(t[k1] - t[k])
      let ph = 180 + 180/pi*cph(tc)
      if ph < pm
        let pm = ph
        let fc = real(ac2.frequency[k] + x*(ac2.frequency[k1] - ac2.frequency[k]))
      end
    end
    let i0 = imag(t[k])
    let i1 = imag(t[k1])
    if i0*i1 < 0
      let x = i0/(i0 - i1)
      let tc = t[k] + x*(t[k1] - t[k])
      if real(tc) < 0
        let g = -db(tc)
        if g < gm
          let gm = g
        end
      end
    end
    let k = k + 1
  end
  if pm < 1000
    let pm_{$c}_deg = pm
    let fc_{$c}_mhz = fc/1e6
    print pm_{$c}_deg fc_{$c}_mhz
  end
  if gm < 1000
    let gm_{$c}_db = gm
    print gm_{$c}_db
  end
  let t1hz_{$c}_db = db(t[0])
  print t1hz_{$c}_db
end
.endc
.end
