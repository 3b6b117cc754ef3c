* REFERENCE, BIAS AND ENABLE
* The enable source vensrc and the gate boost's arming source varm come from the bench
vrefsrc vrefs 0 {vref}
xrref vrefs vref vss sky130_fd_pr__res_high_po w=1.41 l=3.13
iib vdd ibias 1u
xren ens en vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* STATIC CODE
* Levels as the up-shifters hold them
vc5 c5 0 {vdd*floor(code/32)}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc5b c5b 0 {vdd*(1-floor(code/32))}
vc4b c4b 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vc3b c3b 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vc2b c2b 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vc1b c1b 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vc0b c0b 0 {vdd*(1-code+2*floor(code/2))}

* LOOP
xcore vdd vss vref fb gate vout ibias ntail en c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b dtr_core
xdrv vdd vss gate vout dtr_driver
xsink vdd vss gate vout ibias dtr_sink
xboost vdd vss gate vout vref ibias ntail arm dtr_boost

* OUTPUT CAPACITOR
* 200 pF of MIM, ten plates of 100 x 100 um
xcl vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10 mult=10
