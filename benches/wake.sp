dtr wake: enable, start-up and trim search at 1 mA
.include spice/dtr_top.spice
.param vdd=3.3 vref=1.8 iload=1m

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/top.sp

* ENABLE
vensrc ens 0 pwl(0 0 1u 0 1.005u {vdd})
xren ens en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

.control
set num_threads=1
tran 2n 34u 0 5n
meas tran out_final avg v(vout) from=33.5u to=34u
meas tran ref_final avg v(vref) from=33.5u to=34u
let error_mv = (out_final - ref_final) * 1000
print error_mv
wrdata wake.dat v(vout) v(vref) v(en) v(xtop.cmp_clk) v(ready)
.endc
.end
