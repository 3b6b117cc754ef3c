dtr trimdac: trim span and step at 1 mA
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* Unarmed: the codes swept here put the rail up to some 45 mV from vref, past the kick's threshold
varm arm 0 0
vfb fb vout 0
iload vout vss 1m

.control
set num_threads=1

* LOWEST, NO-CORRECTION AND HIGHEST CODES
alterparam code=0
reset
op
let out_low = v(vout)

alterparam code=32
reset
op
let out_mid = v(vout)

alterparam code=63
reset
op
let out_high = v(vout)

let span_up_mv = (op3.out_high - op2.out_mid) * 1000
let span_down_mv = (op2.out_mid - op1.out_low) * 1000
let lsb_mv = (op3.out_high - op1.out_low) * 1000 / 63
print span_up_mv span_down_mv lsb_mv
.endc
.end
