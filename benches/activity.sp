dtr activity: clock-rate load pulses after a wake at 1 mA
.include spice/dtr_top.spice
.param vdd=3.3 vref=1.8 iload=1m
.param pulse_ns=50

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/top.sp

* ENABLE
vensrc ens 0 pwl(0 0 1u 0 1.005u {vdd})
xren ens en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* LOGIC ACTIVITY
* 9 mA on top of the 1 mA load for each clock period from 31 us, 2 ns after the rising clock edge.
* The wake-up limit puts ready before 31 us, and the bench checks that it was.
iact vload vss pulse(0 {10m-iload} 31.002u 2n 2n {pulse_ns*1n} 250n)

.control
set num_threads=1
tran 2n 43u 0 5n

* READY BEFORE THE FIRST PULSE
meas tran ready_first find v(ready) at=31u

* LAST 32 WHOLE CLOCK PERIODS
meas tran ready_low min v(ready) from=31u to=43u
meas tran out_mean avg v(vout) from=35u to=43u
meas tran ref_mean avg v(vref) from=35u to=43u
meas tran out_low min v(vout) from=35u to=43u
meas tran out_high max v(vout) from=35u to=43u
if ready_first > 0.9 and ready_low > 0.9
  let mean_mv = (out_mean - ref_mean) * 1000
  let low_mv = (out_low - ref_mean) * 1000
  let high_mv = (out_high - ref_mean) * 1000
  print mean_mv low_mv high_mv
else
  echo "activity: ready was low at the first pulse or fell during the pulses"
end
wrdata activity.dat v(vout) v(xtop.gate) v(ready)
.endc
.end
