dtr startup: replica loop start-up from enable, code held at no correction
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32 iload=1m

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vfb fb vout 0
vensrc ens 0 pwl(0 0 1u 0 1.005u {vdd})

* ARMING
* Unarmed, as before ready
varm arm 0 0

* TAIL BOOST
xrailgood vdd vss en vout gate ibias ntail rst_n dtr_railgood
xrstload rst_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* LOAD
* 18 kohm poly units, 0.1 mA each at 1.8 V
xrl vout vss vss sky130_fd_pr__res_high_po w=1.41 l=76.9 m={iload/1e-4}

.control
set num_threads=1
tran 5n 31u 0 10n
meas tran final avg v(vout) from=30u to=31u
meas tran enabled when v(en)={vdd/2} rise=1
let t = time
let away = (abs(v(vout) - final) gt 0.015) * (t lt 30u)
let settle_us = (vecmax(away * t) - enabled) * 1e6
print settle_us
wrdata startup.dat v(vout) v(gate) v(en)
.endc
.end
