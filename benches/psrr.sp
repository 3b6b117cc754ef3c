dtr psrr: supply rejection at 100 kHz and 5 mA
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32

vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* Armed and at rest, as after ready
varm arm 0 {vdd}
vfb fb vout 0
iload vout vss 5m

.control
set num_threads=1
ac dec 20 1k 10meg
let rejection = -db(v(vout))
meas ac psrr_db find rejection at=100k
meas ac psrr_low_db find rejection at=1k
print psrr_db psrr_low_db
wrdata psrr.dat rejection
.endc
.end
