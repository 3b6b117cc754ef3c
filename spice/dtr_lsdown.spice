* dtr_lsdown
.subckt dtr_lsdown vlo vss in out
* The input swings to 3.6 V while vlo can be 1.6 V, so the first stage's PMOS is cut off hard
* when in is high. Its threshold stays near 0.7 to 0.9 V.
xinv1_p mid in vlo vlo sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 1.6 V of drive against a 1.3 V threshold at ss, -40 C
xinv1_n mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: input load of a few fF on the 1 kohm source
xinv2_p out mid vlo vlo sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: drives a bridge input of a few fF
xinv2_n out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width

* WIRE LOADS
* 0.1 fF/um of minimum met1 with vias, as derived in dtr_top
cw_mid mid vss 1f $ 10 um of met1
.ends dtr_lsdown
