* dtr_comparator
.subckt dtr_comparator vdd vss inp inn clk search en ibias dec

* CONTROL GATING
* clock NAND with en, 2/0.5 um: drives one inverter
xclkpa clkb clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkpb clkb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkna clkb clk clkm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclknb clkm en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock driver, PMOS 4 um and NMOS 2 um: a sharp edge on the latch tail and four reset switches
xclkip clki clkb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkin clki clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable inverter, 1 um: static load only
xenp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier enable NAND, 1 um: static load only
xpwrpa pwrb search vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwrpb pwrb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwrna pwrb search pwrm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwrnb pwrm en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PREAMPLIFIER
* header, 2/0.5 um: under 10 mV of drop at 2 uA
xhead top pwrb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, two copies of the 2/4 um bias diode: 2 uA
xtail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, 60/4 um: 240 um2 a device, 0.75 mV sigma for the pair, moderate inversion at 1 uA
xinp outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* diode loads, 4/20 um: gain of about 6, outputs at 1.5 to 2.1 V, 80 um2 so they add 0.3 mV sigma
xloadn outn outn top vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp outp outp top vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output capacitors, 0.5 pF each
* They hold the latch's kick on the preamplifier outputs to about 100 mV common mode. Without them
* the kick disturbs vref behind its 1 kohm source through the input pair, and the mean offset moves
* by 0.3 to 1.6 mV from slow to fast.
xcoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* STRONGARM LATCH
* tail switch, 4/0.5 um: W/L twice the input pair's, so the pair sets the discharge
xsat sat clki vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, 8/2 um: 2.9 mV sigma for the pair, 0.5 mV at the input through the preamplifier
xsinp midp outp sat vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinn midn outn sat vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled NMOS, 4/2 um: 8 um2, 0.2 to 0.4 mV at the input
xsnp latp latn midp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn latn latp midn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled PMOS, 2/2 um: 4 um2, under 0.2 mV at the input
xspp latp latn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn latn latp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches, 1/0.5 um: outputs and middle nodes back to vdd within the low half
xsrp latp clki vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn latn clki vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmp midp clki vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmn midn clki vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* buffers, 1/0.5 um: equal loads on both latch outputs whatever the held state
xbpp setp latp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpn setp latp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnp setn latn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnn setn latn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR pair, 2 um PMOS in series against 1 um NMOS: about equal edges
* The q side has a third input, enb, which clears the latch in power-down. Without it a symmetric
* latch has a valid operating point with q and qb at mid-rail, drawing about 150 uA.
xqpa qm1 setn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqpb qm2 enb qm1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqpc q qb qm2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqna q setn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnb q enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnc q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbpa qbm setp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbpb qb q qbm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbna qb setp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbnb qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter, PMOS 2 um and NMOS 1 um: drives the 5 V inverter pair on vout
xdecp dec qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecn dec qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* 0.1 fF/um of minimum met1 with vias, as derived in dtr_top
cw_en en vss 4f $ 40 um of met1
cw_clkb clkb vss 1.5f $ 15 um of met1
cw_clki clki vss 5f $ 50 um of met1
cw_enb enb vss 5f $ 50 um of met1
cw_pwrb pwrb vss 3f $ 30 um of met1
cw_top top vss 3f $ 30 um of met1
cw_tail tail vss 4f $ 40 um of met1
cw_outn outn vss 6f $ 60 um of met1
cw_outp outp vss 6f $ 60 um of met1
cw_sat sat vss 2f $ 20 um of met1
cw_midp midp vss 2f $ 20 um of met1
cw_midn midn vss 2f $ 20 um of met1
cw_latp latp vss 2.5f $ 25 um of met1
cw_latn latn vss 2.5f $ 25 um of met1
cw_setp setp vss 2f $ 20 um of met1
cw_setn setn vss 2f $ 20 um of met1
cw_q q vss 2f $ 20 um of met1
cw_qb qb vss 2.5f $ 25 um of met1
.ends dtr_comparator
