* three fingers of one device, one with drain and source swapped, a shorted dummy and a wider finger
.subckt cell a b c vss
X0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=187.63 ps=1.5695k w=1 l=2
X1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=2
X2 c b a vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2
X3 a b c vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29
+ as=0.29 ps=2.58 w=1 l=2
X4 a b c vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=14 w=25
Cw0 a b 1.5e-15
.ends cell
