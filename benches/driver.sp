dtr_driver headroom at 10 mA
.param vdd=3.3
vdd vdd 0 {vdd}
vg gate 0 {vdd-0.15}
xdut vdd 0 gate vout dtr_driver
iload vout 0 10m
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.control
set num_threads=1
op
let headroom = (v(vout) - 1.8) * 1000
print headroom
.endc
.end
