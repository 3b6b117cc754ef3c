dtr powerup: supply ramp with enable already high, trimmed error at 1 mA
.include spice/dtr_top.spice
.param vdd=3.3 vref=1.8 iload=1m

* SUPPLY RAMP
* 100 us from 0 V, so the rail passes through dropout for longer than one trim search
vdd vdd 0 pwl(0 0 100u {vdd})
vss vss 0 0
.include benches/inc/top.sp

* ENABLE
* Tied high: it follows the supply through 1 kohm
xren vdd en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

.control
set num_threads=1
tran 5n 150u 0 10n
meas tran ready_at when v(ready)=0.9 rise=1
meas tran out_final avg v(vout) from=149u to=150u
meas tran ref_final avg v(vref) from=149u to=150u
let error_mv = (out_final - ref_final) * 1000
let ready_us = ready_at * 1e6
print error_mv ready_us
.endc
.end
