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
* 9 mA on top of the 1 mA load for each clock period from 28 us, 2 ns after the rising clock edge
iact vload vss pulse(0 9m 28.002u 2n 2n {pulse_ns*1n} 250n)

.control
set num_threads=1
tran 2n 40u 0 5n

* LAST 32 WHOLE CLOCK PERIODS
let ready_low = -1
meas tran ready_low min v(ready) from=32u to=40u
meas tran out_mean avg v(vout) from=32u to=40u
meas tran ref_mean avg v(vref) from=32u to=40u
meas tran out_low min v(vout) from=32u to=40u
meas tran out_high max v(vout) from=32u to=40u
if ready_low > 0.9
  let mean_mv = (out_mean - ref_mean) * 1000
  let low_mv = (out_low - ref_mean) * 1000
  let high_mv = (out_high - ref_mean) * 1000
  print mean_mv low_mv high_mv
else
  echo "activity: ready is low in the window, so the search did not end"
end
wrdata activity.dat v(vout) v(xtop.gate) v(ready)
.endc
.end
