dtr quiescent: supply current less the load after the trim search at 0.1 mA
.include spice/dtr_top.spice
.param vdd=3.3 vref=1.8 iload=0.1m

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/top.sp

* ENABLE
vensrc ens 0 pwl(0 0 1u 0 1.005u {vdd})
xren ens en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

.control
set num_threads=1
tran 2n 34u 0 5n
meas tran ready_at when v(ready)=0.9 rise=1
meas tran supply avg i(vdd) from=32u to=34u
meas tran load avg i(vmeter) from=32u to=34u
let iq_ua = (-supply - load) * 1e6
print iq_ua
.endc
.end
