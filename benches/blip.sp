dtr blip: a short burst of 50 ns pulses to 10 mA from a light load
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32 ilow=0.1m count=1

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* As ready arms it in a part, once the loop has settled, so the boost starts with an empty plate
varm arm 0 pwl(0 0 1u 0 1.01u {vdd})
.include benches/inc/trimmed.sp
vfb fb trimmed 0

* LOAD PULSES
* count pulses of 50 ns with 10 ns edges at the 4 MHz clock from 5 us, as fast logic draws them.
* The gate boost fires on each dip, and its return must not set off further firings once the
* burst has gone.
vtrain train 0 pulse(0 1 5u 10n 10n 50n 250n)
vwindow window 0 pwl(0 0 4.9u 0 4.91u 1 {4.9u+count*250n} 1 {4.91u+count*250n} 0)
bload vout vss i={ilow} + ({10m}-{ilow}) * v(train) * v(window)

* START
* The operating point is found by source stepping alone: gmin stepping can end on the off state
* that a current-source load allows, or overflow the body of the sense filter's xhigh_po resistor.
.options gminsteps=0

.control
set num_threads=1
tran 5n 60u

* EXCURSIONS
meas tran before avg v(vout) from=4u to=5u
meas tran low min v(vout) from=5u to=25u
meas tran high max v(vout) from=5u to=25u
let low_mv = (low - before) * 1000
let high_mv = (high - before) * 1000

* AFTER THE BURST
* Largest distance of the rail from its level before the burst, from 15 us, 5 us after the last of twenty pulses
meas tran after_low min v(vout) from=15u to=60u
meas tran after_high max v(vout) from=15u to=60u
let settle_mv = max(abs(after_low - before), abs(after_high - before)) * 1000
meas tran reference avg v(vref) from=4u to=5u
if abs(before - reference) < 0.1
  print low_mv high_mv settle_mv
else
  echo "blip: the rail starts off regulation"
end
wrdata blip.dat v(vout) v(gate) v(xboost.k)
.endc
.end
