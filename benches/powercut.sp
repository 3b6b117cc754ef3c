dtr powercut: supply current after enable falls in the middle of a search at 10 mA
.include spice/dtr_top.spice
.param vdd=3.3 vref=1.8 iload=10m

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/top.sp

* ENABLE
* Falls during the second trial, while search is high
vensrc ens 0 pwl(0 0 1u 0 1.005u {vdd} 12u {vdd} 12.005u 0)
xren ens en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

.control
set num_threads=1
tran 5n 30u 0 10n
* The figure stands only if search was high just before enable fell.
let searching = -1
meas tran searching min v(xtop.search) from=11.5u to=12u
meas tran supply avg i(vdd) from=25u to=30u
print searching
if searching > 0.9
  let ipd_ua = -supply * 1e6
  print ipd_ua
else
  echo "ipd_ua = failed"
end
.endc
.end
