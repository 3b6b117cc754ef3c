dtr loadreg: static load regulation at three trim codes
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* Unarmed: at DC the plate carries no current into the gate, and with codes 0 and 63 held
* without their trimmed offset the rail would sit near the kick's threshold
varm arm 0 0
vfb fb vout 0

* LOAD
* 0.1 mA, then 10 mA from 6 us. Each level is read once settled. A DC sweep of this loop can
* lose continuation and restart from zero onto the off state or a false solution, which the
* transient from one operating point does not.
iload vout vss pwl(0 0.1m 6u 0.1m 7u 10m)
.options gminsteps=0

* MIRROR PROBE
* One finger of the amplifier's PMOS mirror at the diode's bias, copied by a controlled source, so
* that its saturation voltage stands for that of the mirror's output at the same current
eprobe pg 0 xcore.dref 0 1
xprobe pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58

.control
set num_threads=1

* LOWEST, NO-CORRECTION AND HIGHEST CODES
alterparam code=0
reset
save v(vdd) v(vref) v(vout) v(gate) @m.xprobe.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 5n 14u
meas tran light0 avg v(vout) from=5.5u to=6u
meas tran heavy0 avg v(vout) from=13.5u to=14u
meas tran gate0 avg v(gate) from=13.5u to=14u
meas tran vdsat0 avg @m.xprobe.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=13.5u to=14u

alterparam code=32
reset
save v(vdd) v(vref) v(vout) v(gate) @m.xprobe.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 5n 14u
meas tran light32 avg v(vout) from=5.5u to=6u
meas tran heavy32 avg v(vout) from=13.5u to=14u
meas tran gate32 avg v(gate) from=13.5u to=14u
meas tran vdsat32 avg @m.xprobe.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=13.5u to=14u

alterparam code=63
reset
save v(vdd) v(vref) v(vout) v(gate) @m.xprobe.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 5n 14u
meas tran light63 avg v(vout) from=5.5u to=6u
meas tran heavy63 avg v(vout) from=13.5u to=14u
meas tran gate63 avg v(gate) from=13.5u to=14u
meas tran supply avg v(vdd) from=13.5u to=14u
meas tran reference avg v(vref) from=13.5u to=14u
meas tran vdsat63 avg @m.xprobe.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=13.5u to=14u

* REGULATION
* A level more than 100 mV from vref is not a regulated rail, so no figure is printed
let lights = vector(3)
let heavies = vector(3)
let lights[0] = tran1.light0
let lights[1] = tran2.light32
let lights[2] = tran3.light63
let heavies[0] = tran1.heavy0
let heavies[1] = tran2.heavy32
let heavies[2] = tran3.heavy63
let worst = max(vecmax(abs(lights - reference)), vecmax(abs(heavies - reference)))
if worst < 0.1
  let delta_mv = vecmax(abs(heavies - lights)) * 1000
  print delta_mv
else
  echo "loadreg: a level is off regulation, so the run found no regulated rail"
end

* MIRROR OUTPUT AT 10 mA
* Vsd of the output device against the probe's Vdsat, at the code that leaves the least
let margin0 = supply - tran1.gate0 - tran1.vdsat0
let margin32 = supply - tran2.gate32 - tran2.vdsat32
let margin63 = supply - tran3.gate63 - tran3.vdsat63
let mirror_margin_mv = min(margin0, min(margin32, margin63)) * 1000
let mirror_vsd_mv = (supply - max(tran1.gate0, max(tran2.gate32, tran3.gate63))) * 1000
let mirror_vdsat_mv = max(tran1.vdsat0, max(tran2.vdsat32, tran3.vdsat63)) * 1000
print mirror_vsd_mv mirror_vdsat_mv mirror_margin_mv
.endc
.end
