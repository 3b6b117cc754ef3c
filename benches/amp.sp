dtr amp: highest output of the error amplifier into the driver
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* Unarmed: at DC the plate carries no current into the gate
varm arm 0 0

* FEEDBACK HELD LOW
* The feedback input sits 50 mV under the reference, so the amplifier drives the gate to its top,
* while the driver carries the full 10 mA and the tail is at its full-load value.
vfb fb vss {vref-0.05}
iload vout vss 10m

.control
set num_threads=1
op
let top_mv = ($&vdd - v(gate)) * 1000
print top_mv
.endc
.end
