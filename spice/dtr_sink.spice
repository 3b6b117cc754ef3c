* dtr_sink
.subckt dtr_sink vdd vss gate vout ibias
* LEVEL SHIFT
* NMOS follower at 1/14 of the driver's width and a PMOS diode at 1/4 of the sink's form a
* translinear loop with the driver and the sink, Id x Isink of about 56 x Ishift^2 by geometry, so
* the sink takes over as the driver turns off, with no integrator of its own. At tt it stands at
* 0.82 uA with 0.1 mA of load and 2 nA with 10 mA (make pair, schematic).
xfol vdd gate sh1 sh1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdio sgate sgate sh1 sh1 sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 1 uA from ibias; it also pulls the sink's gate down when the driver turns off
xshi sgate ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINK
* PMOS follower on vout, body on vout in its own well: 100 um gives several mA with 1.4 V of Vsg
xsink vss sgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 m=4 mult=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* WIRE LOADS
* 0.1 fF/um of minimum met1 with vias, as derived in dtr_top
cw_sh1 sh1 vss 4f $ 40 um of met1
cw_sgate sgate vss 6f $ 60 um of met1
.ends dtr_sink
