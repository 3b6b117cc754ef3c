* The cells of bench stability
* dtr_core, extracted
.subckt dtr_core vdd vss gate vout
X0 vdd gate vout vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
C0 gate vss 1.5f
.ends
.subckt dtr_driver vdd vss gate vout
xpass vdd gate vout vout sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=84 mult=84
.ends
