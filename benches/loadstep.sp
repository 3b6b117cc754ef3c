dtr loadstep: from the base load to 10 mA and back in 100 ns
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32 ilow=1m

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* As ready arms it in a part, once the loop has settled, so the boost starts with an empty plate
varm arm 0 pwl(0 0 1u 0 1.01u {vdd})
.include benches/inc/trimmed.sp
vfb fb trimmed 0

* LOAD STEP
iload vout vss pwl(0 {ilow} 5u {ilow} 5.1u 10m 20u 10m 20.1u {ilow})

* START
* The operating point is found by source stepping alone: gmin stepping can end on the off state
* that a current-source load allows, or overflow the body of the sense filter's xhigh_po resistor.
.options gminsteps=0

.control
set num_threads=1
tran 5n 40u

* SETTLED LEVELS
meas tran before_up avg v(vout) from=4u to=5u
meas tran before_down avg v(vout) from=19u to=20u
meas tran final avg v(vout) from=39u to=40u
meas tran low min v(vout) from=5u to=20u
meas tran high max v(vout) from=20u to=40u
let undershoot_mv = (before_up - low) * 1000
let overshoot_mv = (high - before_down) * 1000

* RECOVERY
* Last moment outside 10 mV of the level that each edge settles to
let t = time
let away_up = (abs(v(vout) - before_down) gt 0.01) * (t ge 5u) * (t lt 20u)
let away_down = (abs(v(vout) - final) gt 0.01) * (t ge 20u)
let rec_up = vecmax(away_up * (t - 5u))
let rec_down = vecmax(away_down * (t - 20u))
let recovery_us = max(rec_up, rec_down) * 1e6
meas tran reference avg v(vref) from=4u to=5u
if abs(before_up - reference) < 0.1
  print undershoot_mv overshoot_mv recovery_us
else
  echo "loadstep: the rail starts off regulation"
end
wrdata loadstep.dat v(vout) v(gate)
.endc
.end
