* REFERENCE AND BIAS
vrefsrc vrefs 0 {vref}
xrref vrefs vref vss sky130_fd_pr__res_high_po w=1.41 l=3.13
iib vdd ibias 1u

* CLOCK
* 4 MHz from the always-on domain, 5 ns edges through 1 kohm
vclksrc clks 0 pulse(0 {vdd} 0 5n 5n 120n 250n)
xrclk clks clk vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* CONVERTER
xtop vdd vss vout vref ibias en clk ready dtr_top

* OUTPUT CAPACITOR
* 200 pF of MIM, ten plates of 100 x 100 um
xcl vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10 mult=10

* LOAD
* 18 kohm poly units, 0.1 mA each at 1.8 V
vmeter vout vload 0
xrl vload vss vss sky130_fd_pr__res_high_po w=1.41 l=76.9 m={iload/1e-4}
