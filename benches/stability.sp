dtr stability: loop gain and phase margin at a load current
.include spice/dtr_core.spice
.param vdd=3.3 vref=1.8 code=32 iload=1m

vdd vdd 0 {vdd}
vss vss 0 0
.include benches/inc/loop.sp
vensrc ens 0 {vdd}

* ARMING
* Armed and at rest, as after ready
varm arm 0 {vdd}
iload vout vss {iload}

* START
* The operating point is found by source stepping alone: gmin stepping can end on the off state
* that a current-source load allows, or overflow the body of the sense filter's xhigh_po resistor.
.options gminsteps=0

* LOOP BREAK
* Voltage injected in series with the amplifier's feedback gate, a high impedance against the rail
vinj fb trimmed dc 0 ac 1

.include benches/inc/trimmed.sp

.control
set num_threads=1

* OPERATING POINT
* A rail more than 100 mV from vref is not the regulated loop, so no figure is printed
op
let rail_error = abs(v(vout) - v(vref))
if rail_error > 0.1
  echo "stability: the operating point is off regulation"
  quit
end

ac dec 40 100 1g
let loop = v(vout) / v(fb)
let mag_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find mag_db at=100
meas ac ugf_hz when mag_db=0 fall=1
meas ac pm_raw find phase_deg when mag_db=0 fall=1
let pm_deg = pm_raw - 360 * floor((pm_raw + 180) / 360)
let ugf_mhz = ugf_hz / 1e6
print dc_gain_db ugf_mhz pm_deg
wrdata stability.dat mag_db phase_deg
.endc
.end
