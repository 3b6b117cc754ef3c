dtr powerdown: supply current with enable low, from both latch states of the up-shifters
.include spice/dtr_top.spice
.param vdd=3.3 vref=1.8 iload=1m

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/top.sp

* ENABLE LOW FROM THE START
vensrc ens 0 0
xren ens en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* INITIAL LATCH STATES
* The run starts with the supply at its full value and the rail at 0 V, so nothing but the enable
* decides the shifters. Half of them start with the output high, half low; search and the strobe
* start high, the state that would turn the preamplifier on.
.ic v(xtop.xup5.na)=0 v(xtop.xup5.nb)={vdd}
.ic v(xtop.xup4.na)={vdd} v(xtop.xup4.nb)=0
.ic v(xtop.xup3.na)=0 v(xtop.xup3.nb)={vdd}
.ic v(xtop.xup2.na)={vdd} v(xtop.xup2.nb)=0
.ic v(xtop.xup1.na)=0 v(xtop.xup1.nb)={vdd}
.ic v(xtop.xup0.na)={vdd} v(xtop.xup0.nb)=0
.ic v(xtop.xupclk.na)=0 v(xtop.xupclk.nb)={vdd}
.ic v(xtop.xupsearch.na)=0 v(xtop.xupsearch.nb)={vdd}

.control
set num_threads=1
tran 5n 30u 0 10n uic
meas tran supply avg i(vdd) from=25u to=30u
meas tran search_hv max v(xtop.search_hv) from=25u to=30u
let ipd_ua = -supply * 1e6
print ipd_ua search_hv
.endc
.end
