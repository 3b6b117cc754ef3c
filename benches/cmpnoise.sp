dtr cmpnoise: comparator input noise with the preamplifier biased and the latch idle
.param vdd=3.3 vref=1.8

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlog vlog 0 {vref}
vbias vbias 0 {vdd}
ibias vbias ibias 1u
xbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* The source impedances of the comparator bench: the reference through 1 kohm of high_po, and
* the rail through 100 ohm of generic_po into 200 pF. The noise input is the reference source.
vref vrefs 0 dc {vref} ac 1
xrref vrefs inn 0 sky130_fd_pr__res_high_po w=1 l=1.9
vrail vrails 0 {vref}
xrrail vrails inp sky130_fd_pr__res_generic_po w=1 l=2
xcrail inp 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* CONTROL INPUTS
* en and search high with the clock low, so the preamplifier runs and the latch stays in reset
ven en 0 {vdd}
vsearch search 0 {vdd}
vclk clk 0 0

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk search en ibias dec dtr_comparator

* DECISION LOAD: 5 V INVERTER PAIR ON THE LOGIC SUPPLY
xl1p dl dec vlog vlog sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1n dl dec 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p dlb dl vlog vlog sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n dlb dl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
cdec dec 0 2f

* POLY RESISTOR CHECK
* A copy of the reference resistor carries 10 uA, so its value at the corner's temperature is known
itest 0 rtest 10u
xrtest rtest 0 0 sky130_fd_pr__res_high_po w=1 l=1.9

* ngspice aborts a noise analysis under KLU, so the Sparse solver is named.
.option sparse

.control
set num_threads=1

* OPERATING POINT
op
let outp_v = v(xdut.outp)
let outn_v = v(xdut.outn)
let supply_ua = -1e6 * i(vdd)
let resistor_ohm = v(rtest) / 10u
let kelvin = @r.xrtest.rbody[temp] + 273.15
let outputs_biased = (outp_v gt 1.2) and (outp_v lt 2.6) and (outn_v gt 1.2) and (outn_v lt 2.6)
let biased = outputs_biased and (supply_ua gt 1) and (supply_ua lt 4)

* GAIN AND BANDWIDTH
ac dec 20 1k 1g
let gain = mag(v(xdut.outp) - v(xdut.outn))
let preamp_gain = -1
let f3db_hz = -1
meas ac preamp_gain find gain at=1k
let corner_gain = preamp_gain / sqrt(2)
meas ac f3db_hz when gain=corner_gain fall=1
let amplifies = (preamp_gain gt 2) and (f3db_hz gt 1k)

* NOISE AT THE LATCH INPUTS
* Points are 20 a decade from 1 kHz, so index 40 is 100 kHz.
noise v(xdut.outp, xdut.outn) vref dec 20 1k 1g 1
let at_100k = 40
let gridded = abs(noise1.frequency[at_100k] - 100k) lt 1
let density = noise1.inoise_spectrum[at_100k]
let reference_body = noise1.onoise_r.xrref.rbody[at_100k]
let reference_head = noise1.onoise_r.xrref.rhead[at_100k]
let reference_out = sqrt(reference_body^2 + reference_head^2)
let reference_density = reference_out / ac1.gain[at_100k]
let thermal_density = sqrt(4 * 1.380649e-23 * op1.kelvin * op1.resistor_ohm)
let total = noise2.onoise_total
let pair_in = noise2.onoise_total.m.xdut.xinp.msky130_fd_pr__nfet_g5v0d10v5
let pair_ref = noise2.onoise_total.m.xdut.xinn.msky130_fd_pr__nfet_g5v0d10v5
let load_in = noise2.onoise_total.m.xdut.xloadn.msky130_fd_pr__pfet_g5v0d10v5
let load_ref = noise2.onoise_total.m.xdut.xloadp.msky130_fd_pr__pfet_g5v0d10v5
let preamp_power = pair_in^2 + pair_ref^2 + load_in^2 + load_ref^2

* The kit's fully-on switches give negative noise power. It must not pull the total below the
* preamplifier's own devices, and the reference resistor must show its thermal noise.
let positive = (preamp_power gt 0) and (total^2 ge 0.999 * preamp_power)
let reference_ratio = reference_density / thermal_density
let resistive = (reference_ratio gt 0.8) and (reference_ratio lt 1.25)

* FIGURES
if op1.biased = 0
  echo "cmpnoise: preamplifier outputs or supply current off the operating point"
end
if ac1.amplifies = 0
  echo "cmpnoise: no gain or no bandwidth measured"
end
if gridded = 0
  echo "cmpnoise: the noise grid has no point at 100 kHz"
end
if positive = 0
  echo "cmpnoise: the total is below the preamplifier's own noise, so a device gave negative noise"
end
if resistive = 0
  echo "cmpnoise: the reference resistor's noise is not 4kTR"
end
if op1.biased and ac1.amplifies and gridded and positive and resistive
  let input_uv = 1e6 * total / ac1.preamp_gain
  let density_nv = 1e9 * density
  let bandwidth_mhz = ac1.f3db_hz / 1e6
  print input_uv density_nv bandwidth_mhz reference_ratio
else
  echo "input_uv = failed"
  echo "density_nv = failed"
end
.endc
.end
