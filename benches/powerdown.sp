dtr powerdown: supply current with enable low at fast, from both shifter states and after a search cut short
.include spice/dtr_top.spice
.param vdd=3.3 vref=1.8

vss vss 0 0

* REFERENCE AND BIAS
vrefsrc vrefs 0 {vref}
xrref vrefs vref vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* CLOCK
vclksrc clks 0 pulse(0 {vdd} 0 5n 5n 120n 250n)
xrclk clks clk vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* ENABLE LOW FROM THE START
vlow ens 0 0
xren ens en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* CONVERTER A
* Every up-shifter latch starts with its output high
vdd_a vdd_a 0 {vdd}
iib_a vdd_a ibias_a 1u
xa vdd_a vss vout_a vref ibias_a en clk ready_a dtr_top
xcl_a vout_a vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10
xrl_a vout_a vss vss sky130_fd_pr__res_high_po w=1.41 l=76.9 m=10

* CONVERTER B
* Every up-shifter latch starts with its output low
vdd_b vdd_b 0 {vdd}
iib_b vdd_b ibias_b 1u
xb vdd_b vss vout_b vref ibias_b en clk ready_b dtr_top
xcl_b vout_b vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10
xrl_b vout_b vss vss sky130_fd_pr__res_high_po w=1.41 l=76.9 m=10

* CONVERTER C
* Enable falls in the middle of a search at 10 mA
vdd_c vdd_c 0 {vdd}
iib_c vdd_c ibias_c 1u
vensrc_c ens_c 0 pwl(0 0 1u 0 1.005u {vdd} 12u {vdd} 12.005u 0)
xren_c ens_c en_c vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xc vdd_c vss vout_c vref ibias_c en_c clk ready_c dtr_top
xcl_c vout_c vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10
xrl_c vout_c vss vss sky130_fd_pr__res_high_po w=1.41 l=76.9 m=100

* INITIAL LATCH STATES
.ic v(xa.xup5.na)=0 v(xa.xup5.nb)={vdd}
.ic v(xa.xup4.na)=0 v(xa.xup4.nb)={vdd}
.ic v(xa.xup3.na)=0 v(xa.xup3.nb)={vdd}
.ic v(xa.xup2.na)=0 v(xa.xup2.nb)={vdd}
.ic v(xa.xup1.na)=0 v(xa.xup1.nb)={vdd}
.ic v(xa.xup0.na)=0 v(xa.xup0.nb)={vdd}
.ic v(xa.xupclk.na)=0 v(xa.xupclk.nb)={vdd}
.ic v(xa.xupsearch.na)=0 v(xa.xupsearch.nb)={vdd}
.ic v(xb.xup5.na)={vdd} v(xb.xup5.nb)=0
.ic v(xb.xup4.na)={vdd} v(xb.xup4.nb)=0
.ic v(xb.xup3.na)={vdd} v(xb.xup3.nb)=0
.ic v(xb.xup2.na)={vdd} v(xb.xup2.nb)=0
.ic v(xb.xup1.na)={vdd} v(xb.xup1.nb)=0
.ic v(xb.xup0.na)={vdd} v(xb.xup0.nb)=0
.ic v(xb.xupclk.na)={vdd} v(xb.xupclk.nb)=0
.ic v(xb.xupsearch.na)={vdd} v(xb.xupsearch.nb)=0

.control
set num_threads=1
tran 5n 30u 0 10n uic
meas tran supply_a avg i(vdd_a) from=25u to=30u
meas tran supply_b avg i(vdd_b) from=25u to=30u
meas tran supply_c avg i(vdd_c) from=25u to=30u
meas tran search_c max v(xc.search) from=11u to=12u
let ipd_a_ua = -supply_a * 1e6
let ipd_b_ua = -supply_b * 1e6
let ipd_c_ua = -supply_c * 1e6
let ipd_ua = max(ipd_a_ua, max(ipd_b_ua, ipd_c_ua))
print ipd_a_ua ipd_b_ua ipd_c_ua search_c ipd_ua
.endc
.end
