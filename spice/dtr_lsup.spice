* dtr_lsup
.subckt dtr_lsup vdd vss vlo en in out outb
* ENABLE ON VDD
xenb_p enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static
xenb_n enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static
xeni_p eni enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static
xeni_n eni enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static

* INPUT INVERTERS ON VLO
* The set side is driven through two inverters and the reset side through one, so both
* edges reach the latch about equally late.
xinb_p inb in vlo vlo sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: only 1.6 V of drive against a 1.3 V threshold at ss, -40 C
xinb_n inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS width
xinbb_p inbb inb vlo vlo sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the first inverter
xinbb_n inbb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the first inverter

* LATCH
xset_n sa inbb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um: with 1.6 V on its gate the stack must overcome a 2/0.5 PMOS at 3.6 V
xset_e na eni sa vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as wide as xset_n, so the stack stays strong
xrst_n sb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the set side
xrst_e nb eni sb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the set side
xlat_a na nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: fast pull-up of na, which sets the falling edge of out
xlat_b nb na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlat_a

* FORCED STATE WHILE EN IS LOW
* With en low both stacks are open, so the latch is held at na high and nb low from vdd
* alone, even with vlo at 0 V.
xfrc_n nb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only holds a static state
xfrc_p na eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only holds a static state

* OUTPUTS
* The out inverter has a low threshold, so that its slow input edge (na rising) is taken early.
xout_p out na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: tens of fF of comparator clock in about 1 ns
xout_n out na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the PMOS, for the low threshold
xoutb_p outb nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: a trim DAC switch and its wiring
xoutb_n outb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: a trim DAC switch and its wiring

* WIRE LOADS
* 0.1 fF/um of minimum met1 with vias, as derived in dtr_top
cw_enb enb vss 2f $ 20 um of met1
cw_eni eni vss 2.5f $ 25 um of met1
cw_inb inb vss 2f $ 20 um of met1
cw_inbb inbb vss 1.5f $ 15 um of met1
cw_na na vss 2f $ 20 um of met1
cw_nb nb vss 2f $ 20 um of met1
.ends dtr_lsup
