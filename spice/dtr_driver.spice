* dtr_driver
.subckt dtr_driver vdd vss gate vout
* PASS DEVICE
* 60 x 20 um: 10 mA at Vgs 1.09 V in ss at -40 C, so the gate stays below vdd - 0.15 V at 3.135 V.
* The body is tied to vout inside its deep n-well, so Cgs and Cgb are bootstrapped by the output.
xpass vdd gate vout vout sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=60 ad=5.8 as=5.8 pd=40.58 ps=40.58

* GATE CAPACITOR
* Three 25 x 50 um plates, 7.5 pF. Cgs and Cgb are bootstrapped by vout, so only this and Cgd
* integrate the amplifier's current; it holds the crossover below the output pole at 0.1 and 10 mA.
xcg0 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xcg1 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xcg2 gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=50
.ends dtr_driver
