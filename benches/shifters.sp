dtr_lsup and dtr_lsdown: delays, static current and the forced state
.param vdd=3.3 vcore=1.8

* SUPPLIES
* vdd rises first with en low and vlo at 0, then vlo rises at 3 us
vdd_up vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vlo vlo 0 pwl(0 0 3u 0 4u {vcore})

* ENABLE THROUGH 1 KOHM
ven en_src 0 pwl(0 0 10u 0 10.005u {vdd})
xren en_src en 0 sky130_fd_pr__res_high_po w=1 l=2

* UP-SHIFTER
* The input toggles from 5 us, so the en-low state is checked with a live input.
vin in_src 0 pulse(0 {vcore} 5u 0.5n 0.5n 1u 2u)
xbuf in_src 0 0 vlo vlo lsin sky130_fd_sc_hd__buf_2
xup vdd 0 vlo en lsin out outb dtr_lsup

* comparator clock input of the StrongARM on out
xclk_n 0 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclk_p1 vdd out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_p2 vdd out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_w out 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* trim DAC switch pair on outb
xsw_n 0 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_p vdd outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_w outb 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* DOWN-SHIFTER
* clock path: 0 to vdd with 5 ns edges through 1 kohm, a bridge input of a few fF
vck ck_src 0 pulse(0 {vdd} 10.5u 5n 5n 495n 1u)
xrck ck_src ck_in 0 sky130_fd_pr__res_high_po w=1 l=2
xdown vlo 0 ck_in ck_out dtr_lsdown
xck_w ck_out 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* threshold: a dc sweep with its own supply
* A ramp would read the trip point late, because both devices are in weak inversion there at vlo = 1.6 V.
vlo_th vlo_th 0 {vcore}
vth th_in 0 0
xthr vlo_th 0 th_in th_out dtr_lsdown
xth_w th_out 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.csparam vh={vdd}
.csparam vl={vcore}

.control
set num_threads=1
let half_lo_dc = vl/2
save v(out) v(outb) v(lsin) v(vlo) v(ck_src) v(ck_in) v(ck_out) v(th_out) i(vdd_up) i(vlo)

* DOWN-SHIFTER THRESHOLD
dc vth 0 $&vh 1m
let vth_th = -999
meas dc vth_th when v(th_out)=$&half_lo_dc rise=1

tran 0.1n 14u

let half_hi = vh/2
let half_lo = vl/2
let top_hi = vh - 0.001

* sentinels: a failed measure keeps them
let t_up_rise = -999
let t_up_fall = -999
let t_upb_rise = -999
let t_upb_fall = -999
let t_dn_rise = -999
let t_dn_fall = -999
let vth_dn = dc1.vth_th
let out_max_forced = -999
let outb_min_forced = -999
let out_hi = -999
let out_lo = -999
let outb_hi = -999
let outb_lo = -999
let i_in_high = -999
let i_in_low = -999
let i_off_cold = -999
let i_off_low = -999
let i_off_high = -999

* FORCED STATE WITH EN LOW
meas tran out_max_forced max v(out) from=1.5u to=9.9u
meas tran outb_min_forced min v(outb) from=1.5u to=9.9u

* UP-SHIFTER DELAYS
meas tran t_up_rise trig v(lsin) val=$&half_lo td=10.9u rise=1 targ v(out) val=$&half_hi td=10.9u rise=1
meas tran t_up_fall trig v(lsin) val=$&half_lo td=11.9u fall=1 targ v(out) val=$&half_hi td=11.9u fall=1
meas tran t_upb_rise trig v(lsin) val=$&half_lo td=11.9u fall=1 targ v(outb) val=$&half_hi td=11.9u rise=1
meas tran t_upb_fall trig v(lsin) val=$&half_lo td=10.9u rise=1 targ v(outb) val=$&half_hi td=10.9u fall=1

* LEVELS
meas tran out_hi min v(out) from=11.5u to=11.95u
meas tran outb_lo max v(outb) from=11.5u to=11.95u
meas tran out_lo max v(out) from=12.5u to=12.95u
meas tran outb_hi min v(outb) from=12.5u to=12.95u

* STATIC CURRENT OF DTR_LSUP FROM VDD
meas tran i_off_cold avg i(vdd_up) from=2.4u to=2.9u
meas tran i_off_low avg i(vdd_up) from=8.4u to=8.95u
meas tran i_off_high avg i(vdd_up) from=9.4u to=9.95u
meas tran i_in_low avg i(vdd_up) from=10.5u to=10.95u
meas tran i_in_high avg i(vdd_up) from=11.5u to=11.95u

* DOWN-SHIFTER
* delays run from the start of the 5 ns source edge, because the threshold sits far below vdd/2
meas tran t_dn_rise trig v(ck_src) val=0.001 rise=1 targ v(ck_out) val=$&half_lo rise=1
meas tran t_dn_fall trig v(ck_src) val=$&top_hi fall=1 targ v(ck_out) val=$&half_lo fall=1

let failures = 0
foreach name t_up_rise t_up_fall t_upb_rise t_upb_fall t_dn_rise t_dn_fall vth_dn out_max_forced outb_min_forced out_hi out_lo outb_hi outb_lo i_in_high i_in_low i_off_cold i_off_low i_off_high
  if $name < -900
    echo "$name failed"
    let failures = failures + 1
  end
end

if failures = 0
  let lsup_rise_ns = t_up_rise * 1e9
  let lsup_fall_ns = t_up_fall * 1e9
  let lsup_outb_rise_ns = t_upb_rise * 1e9
  let lsup_outb_fall_ns = t_upb_fall * 1e9
  let lsup_swing_v = min(vecmin(out_hi), vecmin(outb_hi)) - max(vecmax(out_lo), vecmax(outb_lo))
  let lsdown_rise_ns = t_dn_rise * 1e9
  let lsdown_fall_ns = t_dn_fall * 1e9
  let lsdown_vth_v = vth_dn
  let forced_out_v = out_max_forced
  let forced_outb_v = outb_min_forced
  let static_in_high_na = -i_in_high * 1e9
  let static_in_low_na = -i_in_low * 1e9
  let static_off_na = -i_off_cold * 1e9
  let static_off_in_low_na = -i_off_low * 1e9
  let static_off_in_high_na = -i_off_high * 1e9
  let static_na = max(static_in_high_na, static_in_low_na)
  print lsup_rise_ns lsup_fall_ns lsup_outb_rise_ns lsup_outb_fall_ns lsup_swing_v
  print lsdown_rise_ns lsdown_fall_ns lsdown_vth_v
  print forced_out_v forced_outb_v
  print static_na static_in_high_na static_in_low_na static_off_na static_off_in_low_na static_off_in_high_na
end
print failures
.endc
.end
