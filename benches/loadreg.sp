dtr loadreg: static load regulation at three trim codes
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}
vfb fb vout 0
iload vout vss 1m

.control
set num_threads=1

* LOWEST, NO-CORRECTION AND HIGHEST CODES
alterparam code=0
reset
dc iload 0.1m 10.05m 0.05m
meas dc light0 find v(vout) at=0.1m
meas dc heavy0 find v(vout) at=10m

alterparam code=32
reset
dc iload 0.1m 10.05m 0.05m
meas dc light32 find v(vout) at=0.1m
meas dc heavy32 find v(vout) at=10m

alterparam code=63
reset
dc iload 0.1m 10.05m 0.05m
meas dc light63 find v(vout) at=0.1m
meas dc heavy63 find v(vout) at=10m

let delta_mv = max(abs(dc1.heavy0 - dc1.light0), max(abs(dc2.heavy32 - dc2.light32), abs(dc3.heavy63 - dc3.light63))) * 1000
print delta_mv
.endc
.end
