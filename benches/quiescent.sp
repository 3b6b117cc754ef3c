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
* The figure stands only if the search has ended, so the preamplifier is off in the window.
let ready_low = -1
meas tran ready_low min v(ready) from=32u to=34u
meas tran supply avg i(vdd) from=32u to=34u
meas tran load avg i(vmeter) from=32u to=34u
if ready_low > 0.9
  let iq_ua = (-supply - load) * 1e6
  print iq_ua
else
  echo "iq_ua = failed"
end
.endc
.end
