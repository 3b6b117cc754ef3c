* dtr_driver
.subckt dtr_driver vdd vss gate vout
* PASS DEVICE
* 84 x 20 um: 10 mA at Vgs 1.07 V in ss and 1.12 V in fs at -40 C. The gate then stays 0.19 V
* below vdd at 3.135 V, fs, -40 C and code 63, with the amplifier's PMOS output at the edge of
* saturation and a loop gain of 24 dB.
* The body is tied to vout inside its deep n-well, so Cgs and Cgb are bootstrapped by the output.
xpass vdd gate vout vout sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=84 mult=84 ad=5.8 as=5.8 pd=40.58 ps=40.58

* GATE CAPACITOR
* Three 25 x 50 um plates, 7.5 pF. Cgs and Cgb are bootstrapped by vout, so only this and Cgd
* integrate the amplifier's current; it holds the crossover below the output pole at 0.1 and 10 mA.
xcg0 gc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xcg1 gc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xcg2 gc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=50

* LEAD ZERO
* 600 ohm in series with the plates puts a zero near 35 MHz, which lifts the phase at the crossing
* when the output pole moves in at 10 mA. The body is 1 um long on 1.41 um, under one square, so
* the end contacts set most of the value (599 ohm at tt).
xrz gate gc vss sky130_fd_pr__res_high_po_1p41 l=1

* WIRE LOADS
* 0.1 fF/um of minimum met1 with vias, as derived in dtr_top
cw_gate gate vss 20f $ 200 um of met1
.ends dtr_driver
