dtr driver: output at 10 mA with the gate 150 mV below the supply
.param vdd=3.3
vdd vdd 0 {vdd}
vss vss 0 0
vg gate vss {vdd-0.15}
xdut vdd vss gate vout dtr_driver
iload vout vss 10m
xcl vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10 mult=10

.control
set num_threads=1
op
let headroom_mv = (v(vout) - 1.8) * 1000
print headroom_mv
.endc
.end
