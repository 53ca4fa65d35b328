Coquill kick bench: ringing of each OTA loop after a small charge kick, switches frozen as in the loop bench
.include ../spice/biquad.spice
.param sp1=1 sp2=0 shold=1 sfol=0 kshift=1 kick1=0 kick2=0

.include frozen.inc

* BIQUAD, LOOPS CLOSED
xbq vdd vdd vdd 0 vin vcm vgnd v1 v1 vout vout a1 a2 ib1 ib2
+ il1 il2 on on_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b hl hl_b biquad
xbias vdd 0 ibias ib1 ib2 vgnd on on_b il1 il2 bias

* BENCH-ONLY DC PATHS
* For the operating point only, each inverting input is joined to its output,
* shifted by vcm - vgnd while integrating, as in the loop bench. The paths
* open 2 ns into each run, long before the kick. The loop bench's 1 GH
* inductors made the first time points ill-conditioned here (timestep too
* small at the fold node of the extracted OTA).
bdc1 dc1 0 v={v(v1) - kshift*(v(vcm) - v(vgnd))}
sdc1 dc1 a1 dcctl 0 dcpath
bdc2 dc2 0 v={v(vout) - kshift*(v(vcm) - v(vgnd))}
sdc2 dc2 a2 dcctl 0 dcpath
vdcctl dcctl 0 pwl(0 1 1n 1 2n 0)
.model dcpath sw vt=0.5 vh=0 ron=1k roff=1e15

* KICKS
* A 2 ns current pulse into the virtual ground moves 10 fC (integrating) or
* 4 to 6 fC (follower). The OTA input moves by up to 13 mV at tt, so the loop
* stays linear.
ikick1 0 a1 pwl(0 0 100n 0 100.2n {kick1} 102n {kick1} 102.2n 0)
ikick2 0 a2 pwl(0 0 100n 0 100.2n {kick2} 102n {kick2} 102.2n 0)

.control
set num_threads=1

* The early window holds the kick and the first ringing. The late window starts
* 1 us after the kick, about 20 time constants of a loop crossing at 3 MHz, so
* a damped loop leaves only its slow tail there. A ratio of 10 stands for a
* kick that never showed at the output (early swing under 0.25 mV).
foreach state 1 2 3 4
  if $state = 1
    set name = int1
    alterparam sp1=1
    alterparam sp2=0
    alterparam shold=1
    alterparam sfol=0
    alterparam kshift=1
    alterparam kick1=5u
    alterparam kick2=0
    set node = v1
  end
  if $state = 2
    set name = int2
    alterparam sp1=0
    alterparam sp2=1
    alterparam kick1=0
    alterparam kick2=5u
    set node = vout
  end
  if $state = 3
    set name = fol1
    alterparam sp2=0
    alterparam shold=0
    alterparam sfol=1
    alterparam kshift=0
    alterparam kick1=2u
    alterparam kick2=0
    set node = v1
  end
  if $state = 4
    set name = fol2
    alterparam kick1=0
    alterparam kick2=3u
    set node = vout
  end
  reset
  tran 0.1n 1.4u 0 0.1n
  meas tran early_pp pp v($node) from=100n to=350n
  meas tran late_pp pp v($node) from=1.1u to=1.35u
  let early_mv = early_pp*1e3
  let late_mv = late_pp*1e3
  if early_pp < 0.25m
    echo kick $name: the output moved less than 0.25 mV in the early window and the kick did not arrive
    let ratio = 10
  else
    let ratio = late_pp/early_pp
  end
  echo kick_{$name}_early_mv = $&early_mv
  echo kick_{$name}_late_mv = $&late_mv
  echo ringing_{$name} = $&ratio
  destroy all
end
.endc
.end
