dtr boost: the gate boost's trip points below and above vref
.param vdd=3.3 vref=1.8

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vref 0 {vref}
vbias vbias 0 {vdd}
ibias vbias ibias 1u
xbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL DIODE AT THE 1 MA TAIL
vtsrc vt 0 {vdd}
itail vt ntail 21.5u
xtd ntail ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=160 mult=160 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST, ARMED, ON A HELD GATE
vgate gate 0 2.5
vout vout 0 {vref}
xboost vdd vss gate vout vref ibias ntail vdd dtr_boost

.control
set num_threads=1
dc vout 1.65 1.95 0.0002

* TRIP POINT
* pb rises through half of vdd as vout comes up through the trip point.
meas dc trip find v(vout) when v(xboost.pb)={vdd/2} rise=1
meas dc reference find v(vref) at=1.77

* DRAIN TRIP POINT
* up rises through half of vdd as vout comes up through the drain's trip point.
meas dc drain_trip find v(vout) when v(xboost.up)={vdd/2} rise=1
meas dc kick_on find v(xboost.k) at=1.66
meas dc kick_off find v(xboost.k) at=1.815
let threshold_mv = (reference - trip) * 1000
let drain_threshold_mv = (drain_trip - reference) * 1000
print threshold_mv drain_threshold_mv kick_on kick_off
.endc
.end
