.subckt cell a b c vss
X1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd 2.58 as=0.145 ps=1.29 w=1 l=2
.ends cell
