.subckt cell a b c vss
X1 a b c sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
.ends cell
