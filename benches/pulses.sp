dtr pulses: clock-rate load pulses on the loop at a held trim code
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32 iload=1m
.param pulse_ns=50

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* As ready arms it in a part, once the loop has settled, so the boost starts with an empty plate
varm arm 0 pwl(0 0 1u 0 1.01u {vdd})
.include benches/inc/trimmed.sp
vfb fb trimmed 0

* START
* The operating point is found by source stepping alone: gmin stepping can end on the off state
* that a current-source load allows, or overflow the body of the sense filter's xhigh_po resistor.
.options gminsteps=0

* LOAD
* 9 mA on top of the base load for each 250 ns period from 2 us, as the activity bench applies
* them after a wake
ibase vout vss {iload}
iact vout vss pulse(0 {10m-iload} 2u 2n 2n {pulse_ns*1n} 250n)

.control
set num_threads=1
tran 2n 14u 0 5n

* LAST 32 WHOLE CLOCK PERIODS
meas tran rest avg v(vout) from=1.5u to=2u
meas tran out_mean avg v(vout) from=6u to=14u
meas tran out_low min v(vout) from=6u to=14u
meas tran out_high max v(vout) from=6u to=14u
meas tran reference avg v(vref) from=1.5u to=2u
if abs(rest - reference) < 0.1
  let shift_mv = (out_mean - rest) * 1000
  let low_mv = (out_low - rest) * 1000
  let high_mv = (out_high - rest) * 1000
  print shift_mv low_mv high_mv
else
  echo "pulses: the rail starts off regulation"
end
wrdata pulses.dat v(vout) v(gate)
.endc
.end
