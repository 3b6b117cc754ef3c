* dtr_replica
.subckt dtr_replica vdd vss gate vout ibias ntail en
* ENABLE
* Minimum inverter: it drives one switch gate
xinvp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Shorts the bias node while en is low, so every mirror from ibias turns off and the bench's 1 uA goes to vss.
* 2/0.5 um holds the node under 10 mV with 1 uA.
xkill ibias enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS DIODE
* 1 uA at W/L = 2/4 keeps it in moderate inversion with a long L for matching
xbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STANDING TAIL
* 1.5 uA copy of ibias sourced into ntail (I0)
* 3/4 um is 1.5 times the bias diode's 2/4 um
xi0n pb0 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 4/2 um PMOS pair copies it 1:1; a 1.5 uA share of the tail needs no better matching than this
xi0d pb0 pb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi0o ntail pb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SENSE COPY OF THE DRIVER
* One 14 um finger beside the driver's 84 x 20 um: 1/120 of the load current.
* Deep n-well with the body on vout, as the driver.
xsense psense sg vout vout sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* SENSE GATE FILTER
* The tail follows the driver's Vgs averaged over two clock periods, not each pulse, so the
* amplifier's pull-down does not collapse when a clock-rate load pulse ends. 1 Mohm and 0.5 pF give 0.5 us,
* short enough that the tail has settled when the first trial is judged after start-up.
xrf gate sg vss sky130_fd_pr__res_xhigh_po_0p35 l=175 $ 500 squares of 2 kohm
xcf sg vout sky130_fd_pr__cap_mim_m3_1 w=25 l=10 $ 0.5 pF, bottom plate on vout
* Wide diode keeps Vsg low for the sense device's Vds. At 3.135 V and 10 mA that is still too
* little: 73 mV at slow, so the sense device works in triode and carries less than its share.
xsd psense psense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 m=5 mult=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 12:5 up, so the tail gains Iload/50 while the sense device has the driver's Vds. Its Vds is a
* PMOS Vsg short of the driver's, so it carries less than its share at 3.135 V; the ratio is set
* for the hot, low-supply corners.
xso ntail psense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAIL DIODE
* Same unit as the tail and the trim cells (1 x 2 um), 160 units as the tail
xtd ntail ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=160 mult=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dtr_replica
