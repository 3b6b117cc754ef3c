dtr pair: operating point of the input pair at light and full load
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* Unarmed: at DC the plate carries no current into the gate
varm arm 0 0
vfb fb vout 0
iload vout vss 0.1m

* START
* The operating point is found by source stepping alone: gmin stepping can end on the off state
* that a current-source load allows, or overflow the body of the sense filter's xhigh_po resistor.
.options gminsteps=0

.control
set num_threads=1

* LIGHT LOAD
* The tail is a few uA, so the pair is deep in weak inversion and its gm/Id gives the slope factor
op
let gmid_light = @m.xcore.xamp.xinn1.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xcore.xamp.xinn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let tail_light_ua = @m.xcore.xamp.xtail.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let sink_light_ua = @m.xsink.xsink.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6

* FULL LOAD
alter iload dc=10m
op
let gmid_full = @m.xcore.xamp.xinn1.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xcore.xamp.xinn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let tail_full_ua = @m.xcore.xamp.xtail.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let sense_vds_mv = (v(xcore.xreplica.psense) - v(vout)) * 1000
let mirror_out_ua = @m.xcore.xamp.xlo.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let sink_full_ua = @m.xsink.xsink.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6

* INVERSION COEFFICIENT
* EKV: gm n UT / Id = 2 / (1 + sqrt(1 + 4 IC)), with n from the light-load point taken as weak inversion
let ratio = gmid_full / op1.gmid_light
let ic_full = ((2 / ratio - 1)^2 - 1) / 4
let gmid_light = op1.gmid_light
let tail_light_ua = op1.tail_light_ua
let sink_light_ua = op1.sink_light_ua
print tail_light_ua gmid_light tail_full_ua gmid_full ic_full sense_vds_mv mirror_out_ua sink_light_ua sink_full_ua
.endc
.end
