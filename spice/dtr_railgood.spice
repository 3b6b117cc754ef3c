* dtr_railgood
.subckt dtr_railgood vdd vss en vout gate ibias ntail rst_n
* ENABLE ON VDD
xenb_p enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static
xenb_n enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static
xeni_p eni enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static
xeni_n eni enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en is static

* PMOS BIAS
xbias_n pb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/4 um: the bias diode's size, 1 uA
xbias_p pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/4 um: unit of the PMOS mirrors below
xbias_off pb eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, shuts the PMOS mirrors while en is low

* TAIL BOOST
xboost_src bs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 x the unit: 8 uA into ntail
xboost_sw ntail seekb bs vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: a few mV across it at 4 uA

* RAIL DETECTOR
* vout drives a long NMOS against 0.5 uA, so the trip point is its Vgs in strong inversion,
* about 1.4 V, which moves little with process and temperature. Once released, a weaker
* device in parallel lowers the trip point to about 1.25 V.
xvdet_p dv pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the unit: 0.5 uA
xvdet_n dv vout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/20 um: Vgs of 1.4 V at 0.5 uA
xvhys_n1 dv vout dh1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with xvhys_n2 a quarter of xvdet_n, for about 0.1 V of hysteresis
xvhys_n2 dh1 vout dh vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xvhys_n1
xvhys_sw dh q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small switch in a 0.5 uA path
xvdet_off dv eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, holds dv high while en is low
xvok_p vok dv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, limits the crowbar current while dv moves slowly
xvok_n vok dv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, limits the crowbar current while dv moves slowly

* GATE DETECTOR
* xgin_a is ten times xgin_b, so the pair balances with the gate n UT ln 10 plus some short-channel
* excess below vdd: about 110 mV at ss, -40 C and 160 mV at ff, 85 C. xgin_a drains to vdd and
* xgin_b into a 0.5 uA source, not a diode load, because with inputs this close to vdd a diode
* load would starve the pair. A starved pair, as at low vdd while vdd ramps, then reads as dropout.
xgtail ct ibias cs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the bias diode's size, 1 uA tail
xgtail_sw cs seek vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch in a 1 uA path
xgin_a vdd gate ct vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 x xgin_b: sets the threshold, 20 um2 of gate on the driver gate
xgin_b cb vdd ct vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/1 um: sigma about 6 mV at 2 um2
xgld cb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the unit: 0.5 uA, half the tail
xgdet_off cb seek vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, holds cb high once released or while en is low
xg2_p go cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 um: cb falls only to about vdd - 1.4 V, so this device must be strong there
xg2_n go ibias g2s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the bias diode's size, 1 uA
xg2_sw g2s seek vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch in a 1 uA path
xg2_off go seekb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, holds go low once released or while en is low
xgokb_p gokb go vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, limits the crowbar current while go moves slowly
xgokb_n gokb go vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, limits the crowbar current while go moves slowly
xgok_p gok gokb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, drives two gates
xgok_n gok gokb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, drives two gates

* RELEASE LATCH
* qb = not (en and vok and (gok or q)): the gate condition sets q, and only en or the rail
* detector clears it.
xlat_n1 qb eni l1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xlat_n2 l1 vok l2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xlat_n3 l2 gok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xlat_n4 l2 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xlat_p1 qb eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xlat_p2 qb vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xlat_p3 qb gok l3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xlat_p4 l3 q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xq_p q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xq_n q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic

* SEEK WHILE EN IS HIGH AND NOT RELEASED
xskb_p1 seekb eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xskb_p2 seekb qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xskb_n1 seekb eni sk1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xskb_n2 sk1 qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xsk_p seek seekb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic
xsk_n seek seekb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small static logic

* OUTPUT ON VOUT
* qb swings to vdd, which cuts the PMOS off hard and drives the NMOS with the full supply.
xrst_p rst_n qb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: pulls a logic input to vout with about 1.4 V of drive
xrst_n rst_n qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: hard pull-down with vdd on its gate

* WIRE LOADS
* 0.1 fF/um of minimum met1 with vias, as derived in dtr_top
cw_ibias ibias vss 5f $ 50 um of met1
cw_enb enb vss 1.5f $ 15 um of met1
cw_eni eni vss 6f $ 60 um of met1
cw_pb pb vss 6f $ 60 um of met1
cw_bs bs vss 1.5f $ 15 um of met1
cw_dv dv vss 3f $ 30 um of met1
cw_vok vok vss 2f $ 20 um of met1
cw_ct ct vss 3f $ 30 um of met1
cw_cb cb vss 2f $ 20 um of met1
cw_go go vss 2f $ 20 um of met1
cw_gokb gokb vss 1f $ 10 um of met1
cw_gok gok vss 2f $ 20 um of met1
cw_q q vss 4f $ 40 um of met1
cw_qb qb vss 3f $ 30 um of met1
cw_seekb seekb vss 5f $ 50 um of met1
cw_seek seek vss 4f $ 40 um of met1
.ends dtr_railgood
