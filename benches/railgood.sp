dtr_railgood: release thresholds, hold, tail boost and supply current
.param vdd=3.3 vcore=1.8

* SUPPLY AND ENABLE
vdd_rg vdd 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd} 90u {vdd} 90.005u 0)
xren en_src en 0 sky130_fd_pr__res_high_po w=1 l=2

* BIAS DIODE AND ITS POWER-DOWN CLAMP, AS IN THE REPLICA
ibias 0 ibias 1u
xbias_d ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
venb enb_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 90u 0 90.005u {vdd})
xbias_off ibias enb_src 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL DIODE
* The boost is read through vm_tail.
vm_tail ntail_pin ntail 0
xtail_d ntail ntail 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RAIL
* rise, a dip below the reset level, and back to 1.8 V
vout_src vout_src 0 pwl(0 0 10u 0 30u 1.8 34u 1.8 39u 1.0 40u 1.0 41u 1.8)
xrout vout_src vout 0 sky130_fd_pr__res_high_po w=1 l=2
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* DRIVER GATE
* 10 kohm into 7 pF stands in for the amplifier's output. The gate is held at 0 while en is
* low, sits at 1.5 V for the rail ramp, goes to vdd (dropout), falls at 10 mV/us, then returns
* to vdd - 20 mV.
vgate_src gate_src 0 pwl(0 0 5u 0 6u 1.5 39u 1.5 40u {vdd} 45u {vdd} 75u {vdd-0.3} 76u {vdd-0.3} 77u {vdd-0.02})
xrgate gate_src gate 0 sky130_fd_pr__res_high_po w=1 l=30
xcgate gate 0 sky130_fd_pr__cap_mim_m3_1 w=59 l=59

xrg vdd 0 en vout gate ibias ntail_pin rst_n dtr_railgood
xrst_w rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* VDD RAMP WITH EN ALREADY HIGH
* The rail follows vdd in dropout, with the gate 50 mV below vdd, until vdd reaches 2.8 V.
vdd2 vdd2 0 pwl(0 0 60u {vdd})
ven2 en2_src 0 {vdd}
xren2 en2_src en2 0 sky130_fd_pr__res_high_po w=1 l=2
ibias2 0 ibias2 1u
xbias2_d ibias2 ibias2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_d ntail2 ntail2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vout2_src vout2_src 0 pwl(0 0 {60u*0.95/vdd} 0 {60u*2.75/vdd} 1.8 60u 1.8)
xrout2 vout2_src vout2 0 sky130_fd_pr__res_high_po w=1 l=2
xcout2 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
vgate2_src gate2_src 0 pwl(0 0 {60u*0.05/vdd} 0 {60u*2.8/vdd} 2.75 60u 2.75)
xrgate2 gate2_src gate2 0 sky130_fd_pr__res_high_po w=1 l=30
xcgate2 gate2 0 sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xrg2 vdd2 0 en2 vout2 gate2 ibias2 ntail2 rst_n2 dtr_railgood
xrst2_w rst_n2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.csparam vh={vdd}

.control
set num_threads=1
save v(vout) v(gate) v(rst_n) v(xrg.q) v(en) i(vdd_rg) i(vm_tail) v(vdd2) v(rst_n2)
tran 2n 95u
let half_hi = vh/2

* sentinels: a failed measure keeps them
let vout_release = -999
let gate_release = -999
let vout_reset = -999
let rst_hold_min = -999
let rst_dropout_max = -999
let rst_off = -999
let i_boost = -999
let i_boost_released = -999
let i_boost_off = -999
let i_pd = -999
let i_seek = -999
let i_run = -999
let vdd2_release = -999
let rst2_early_max = -999

* RAIL THRESHOLD, GATE LOW
meas tran vout_release find v(vout) when v(rst_n)=0.7 rise=1
meas tran vout_reset find v(vout) when v(xrg.q)=$&half_hi td=31u fall=1

* GATE THRESHOLD, RAIL AT 1.8 V
meas tran gate_release find v(gate) when v(rst_n)=0.9 rise=2
meas tran rst_dropout_max max v(rst_n) from=42u to=44.5u

* HOLD AFTER THE GATE RETURNS TO VDD - 20 MV
meas tran rst_hold_min min v(rst_n) from=78u to=89u
meas tran rst_off max v(rst_n) from=92u to=95u

* TAIL BOOST
meas tran i_boost avg i(vm_tail) from=7u to=9u
meas tran i_boost_released avg i(vm_tail) from=32u to=34u
meas tran i_boost_off avg i(vm_tail) from=2u to=4u

* SUPPLY CURRENT
meas tran i_pd avg i(vdd_rg) from=4u to=4.9u
meas tran i_seek avg i(vdd_rg) from=7u to=9u
meas tran i_run avg i(vdd_rg) from=32u to=34u

* VDD RAMP
meas tran vdd2_release find v(vdd2) when v(rst_n2)=0.9 rise=1
meas tran rst2_early_max max v(rst_n2) from=25u to=40u

let failures = 0
foreach name vout_release vout_reset gate_release rst_dropout_max rst_hold_min rst_off i_boost i_boost_released i_boost_off i_pd i_seek i_run vdd2_release rst2_early_max
  if $name < -900
    echo "$name failed"
    let failures = failures + 1
  end
end

if failures = 0
  let release_vout_v = vout_release
  let reset_vout_v = vout_reset
  let release_gate_mv = (vh - gate_release) * 1000
  let holds = 0
  if rst_hold_min > 1.6
    let holds = 1
  end
  let held_in_dropout = 0
  if rst_dropout_max < 0.2
    let held_in_dropout = 1
  end
  let en_resets = 0
  if rst_off < 0.1
    let en_resets = 1
  end
  let boost_ua = i_boost * 1e6
  let boost_released_na = abs(i_boost_released) * 1e9
  let boost_en_low_na = abs(i_boost_off) * 1e9
  let pd_na = -i_pd * 1e9
  let seek_ua = -i_seek * 1e6
  let run_ua = -i_run * 1e6
  let powerup_release_vdd_v = vdd2_release
  let powerup_early_v = rst2_early_max
  print release_vout_v reset_vout_v release_gate_mv holds held_in_dropout en_resets
  print boost_ua boost_released_na boost_en_low_na pd_na seek_ua run_ua powerup_release_vdd_v powerup_early_v
end
print failures
.endc
.end
