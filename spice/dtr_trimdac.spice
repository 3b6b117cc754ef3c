* dtr_trimdac
.subckt dtr_trimdac vss ntail up dn c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b
* CODE CELLS
* Unit 1 x 2 um as the tail, so a unit carries 1/160 of the tail. Every cell is steered, to up (the
* mirror diode, raising vout) when its bit is high and to dn (the output side) when it is low, so
* the pair sees (2 code - 63) units: an LSB of 1/80 of the tail, 1.36 mV at tt (trimdac), and the
* mirror carries 0.70 of the tail at every code. Switches of 1/0.5 um (2/0.5 um for the 32-unit
* cell, 31 uA at the 156 uA full-load tail of fast) drop a few mV at 3.3 V gate drive and add
* little drain capacitance to either side.
xi5 n5 ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5 up c5 n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 dn c5b n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4 n4 ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4 up c4 n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 dn c4b n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3 n3 ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3 up c3 n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 dn c3b n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 n2 ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 up c2 n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 dn c2b n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1 n1 ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1 up c1 n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 dn c1b n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0 n0 ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0 up c0 n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0 dn c0b n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dtr_trimdac
