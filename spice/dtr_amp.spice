* dtr_amp
.subckt dtr_amp vdd vss inp inn out dref ntail en
* ENABLE
* Minimum inverter: it drives one switch gate
xinvp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds the driver off in power-down; 2/0.5 um discharges 7.5 pF in well under 1 us.
xoff out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* Eight 30 x 1 um fingers per side (m=2 each) for a common-centroid layout. W/L = 240 keeps the
* pair in weak inversion at the full-load tail (inversion coefficient 0.07 at 156 uA, fast), so
* the trim step in volts moves little with load.
* inn (feedback) drives the output side, so the follower closes a negative loop.
xinn1 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinn2 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinn3 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinn4 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinp1 dref inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinp2 dref inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinp3 dref inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinp4 dref inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* TAIL
* 160 units of 1 x 2 um, equal to the tail diode
xtail tail ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=160 mult=160 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD
* W/L = 280/4 a side; the steered trim DAC holds the mirror at 0.70 of the tail at every code. At
* 3.135 V and 10 mA the output's Vsd is 97 mV above a probe finger's Vdsat at slow, 8 mV at fs,
* -40 C, and 13 mV short of it at fs, 85 C (loadreg). A wider mirror slows its pole and the rail's
* recovery from clock-rate load pulses. 16 fingers of 17.5 um, so each side has 8 in each of the
* two drawn rows.
xld dref dref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=17.5 l=4 m=16 mult=16 ad=5.075 as=5.075 pd=35.58 ps=35.58
xlo out dref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=17.5 l=4 m=16 mult=16 ad=5.075 as=5.075 pd=35.58 ps=35.58
.ends dtr_amp
