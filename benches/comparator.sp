dtr_comparator input offset at a 1.8 V common mode

.param tper=1u
.param tfirst=4u
.param nsar=11
.param first_step=8m
.param check=0.1m
.param tsar={tfirst+nsar*tper}
.param tend={tsar+3*tper}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlog vlog 0 {vref}
vbias vbias 0 {vdd}
ibias vbias ibias 1u
xbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE THROUGH 1 KOHM
* high_po at 1 x 1.9 um is 1.00 kohm at tt, 0.89 kohm at fast and 1.10 kohm at slow
vref vrefs 0 {vref}
xrref vrefs inn 0 sky130_fd_pr__res_high_po w=1 l=1.9

* SEARCH FOR THE SWITCHING POINT
* After each strobe the rail source moves by first_step/2^k, down on a high decision and up on a
* low one, so nsar strobes bracket the switching point of the comparator to first_step/2^(nsar-1).
vwin win 0 pulse(0 1 {tfirst+30n} 5n 5n 100n {tper})
cstep x 0 1
rstep x 0 1e15
bstep 0 x i = v(win) / 105n * (v(dec) > {vdd/2} ? -1 : 1)
+ * {first_step} * pow(2, -floor((time - {tfirst}) / {tper})) * (time < {tsar} ? 1 : 0)

* Three check strobes follow, at the result minus, plus and minus check.
vcheck ck 0 pwl(0 0 {tsar-0.3*tper} 0 {tsar-0.3*tper+10n} {-check}
+ {tsar+0.7*tper} {-check} {tsar+0.7*tper+10n} {check}
+ {tsar+1.7*tper} {check} {tsar+1.7*tper+10n} {-check})

* RAIL: SOURCE THROUGH 100 OHM INTO 200 PF
brail vrails 0 v = {vref} + v(x) + v(ck)
* generic_po at 1 x 2 um, about 100 ohm
xrrail vrails inp sky130_fd_pr__res_generic_po w=1 l=2
xcrail inp 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* CONTROL INPUTS THROUGH 1 KOHM
* en rises at 1 us and search at 2.5 us, so power-down and idle currents are read first.
ven ens 0 pwl(0 0 1u 0 {1u+5n} {vdd})
xren ens en 0 sky130_fd_pr__res_high_po w=1 l=1.9
vsearch searchs 0 pwl(0 0 2.5u 0 {2.5u+5n} {vdd})
xrsearch searchs search 0 sky130_fd_pr__res_high_po w=1 l=1.9
vclk clks 0 pulse(0 {vdd} {tfirst} 5n 5n 245n {tper})
xrclk clks clk 0 sky130_fd_pr__res_high_po w=1 l=1.9

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk search en ibias dec dtr_comparator

* DECISION LOAD: 5 V INVERTER PAIR ON THE LOGIC SUPPLY
xl1p dl dec vlog vlog sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1n dl dec 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p dlb dl vlog vlog sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n dlb dl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
cdec dec 0 2f

* Gear integration at reltol 1e-4. With the default trapezoidal rule and tolerance, strobes near
* the switching point were resolved inconsistently.
.option method=gear reltol=1e-4
.tran 20n {tend}
.csparam tper={tper}
.csparam tfirst={tfirst}
.csparam tsar={tsar}
.csparam vsupply={vdd}
.csparam searchrange={2*first_step}

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(dec) i(vdd)
run

let half = vsupply/2
let vdiff = v(inp) - v(inn)

* RESULT AND CHECK STROBES
let tresult = tsar - 0.35*tper
let tlow = tsar + 0.5*tper
let thigh = tsar + 1.5*tper
let tlast = tsar + 2.5*tper
let result = 1
let declow = 4
let dechigh = -1
let declast = 4
meas tran result find vdiff at=$&tresult
meas tran declow find v(dec) at=$&tlow
meas tran dechigh find v(dec) at=$&thigh
meas tran declast find v(dec) at=$&tlast

if (abs(result) > 0.97*searchrange) or (declow > half) or (dechigh < half) or (declast > half)
  echo "offset_mv = failed"
  echo "mean_mv = failed"
else
  let offset_mv = 1000*result
  let mean_mv = offset_mv
  print offset_mv mean_mv
end

* DECISION DELAY AT THE CHECK STROBES
let tedge = -1
let tflip = -1
let tstart = tsar + tper - 10n
meas tran tedge when v(clk)=$&half rise=1 from=$&tstart
meas tran tflip when v(dec)=$&half rise=1 from=$&tstart
if (tedge < 0) or (tflip < tedge)
  echo "delay_rise_ns = failed"
else
  let delay_rise_ns = 1e9*(tflip - tedge)
  print delay_rise_ns
end
let tedge = -1
let tflip = -1
let tstart = tsar + 2*tper - 10n
meas tran tedge when v(clk)=$&half rise=1 from=$&tstart
meas tran tflip when v(dec)=$&half fall=1 from=$&tstart
if (tedge < 0) or (tflip < tedge)
  echo "delay_fall_ns = failed"
else
  let delay_fall_ns = 1e9*(tflip - tedge)
  print delay_fall_ns
end

* SUPPLY CURRENT
meas tran ipd avg i(vdd) from=0.5u to=1u
meas tran iidle avg i(vdd) from=1.5u to=2.5u
meas tran ibiased avg i(vdd) from=3.5u to=4u
let tsa = tfirst
let tsb = tsar
meas tran istrobed avg i(vdd) from=$&tsa to=$&tsb
let pd_na = -1e9*ipd
let idle_na = -1e9*iidle
let search_ua = -1e6*ibiased
let strobed_ua = -1e6*istrobed
print pd_na idle_na search_ua strobed_ua
.endc
.end
