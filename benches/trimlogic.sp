dtr_logic search sequence through d_cosim
.include spice/dtr_logic.spice

* SUPPLY AND INPUTS
vlo vlo 0 {vcore}
vclk clk_src 0 pulse(0 {vcore} 60n 5n 5n 120n 250n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vcore})
rrst rst_src rst_n 1k

* COMPARATOR STAND-IN
* High whenever the code is above 37, so the search must end at 37.
bcmp cmp_src 0 v = {vcore} * u(32*u(v(code5)-{vcore}/2) + 16*u(v(code4)-{vcore}/2)
+ + 8*u(v(code3)-{vcore}/2) + 4*u(v(code2)-{vcore}/2) + 2*u(v(code1)-{vcore}/2)
+ + u(v(code0)-{vcore}/2) - 37.5)
rcmp cmp_src cmp 1k

* DEVICE UNDER TEST
xlogic vlo 0 clk rst_n cmp code5 code4 code3 code2 code1 code0 cmp_clk search ready dtr_logic

* SHIFTER INPUT LOADS
cl5 code5 0 5f
cl4 code4 0 5f
cl3 code3 0 5f
cl2 code2 0 5f
cl1 code1 0 5f
cl0 code0 0 5f
clclk cmp_clk 0 5f
clsearch search 0 5f
clready ready 0 5f

* UNKNOWN DETECTOR
* Each logic output and its inverse are bridged with the unknown level equal to
* the high level, so each pair sums to 1 V when known and 2 V when unknown.
aknown [xlogic.code5_d xlogic.code4_d xlogic.code3_d xlogic.code2_d xlogic.code1_d xlogic.code0_d
+ xlogic.cmp_clk_d xlogic.search_d xlogic.ready_d]
+ [true5 true4 true3 true2 true1 true0 trueclk truesearch trueready] unknown_flag
aknown_b [~xlogic.code5_d ~xlogic.code4_d ~xlogic.code3_d ~xlogic.code2_d ~xlogic.code1_d ~xlogic.code0_d
+ ~xlogic.cmp_clk_d ~xlogic.search_d ~xlogic.ready_d]
+ [inverse5 inverse4 inverse3 inverse2 inverse1 inverse0 inverseclk inversesearch inverseready] unknown_flag
.model unknown_flag dac_bridge out_low=0 out_high=1 out_undef=1 t_rise=100p t_fall=100p
bunknown unknown 0 v = v(true5) + v(true4) + v(true3) + v(true2) + v(true1) + v(true0)
+ + v(trueclk) + v(truesearch) + v(trueready) + v(inverse5) + v(inverse4) + v(inverse3)
+ + v(inverse2) + v(inverse1) + v(inverse0) + v(inverseclk) + v(inversesearch) + v(inverseready) - 9

.control
set num_threads=1
save clk rst_n cmp_clk ready code5 code4 code3 code2 code1 code0 vlo unknown
tran 2n 24u

* THRESHOLDS
let half = v(vlo)[0] / 2
let period = 250n

* RELEASE AND READY
let t_release = -1
let t_ready = -1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
if t_release > 0 and t_ready > t_release
  let ready_us = (t_ready - t_release) * 1e6
  print ready_us
else
  echo ready_us = failed
end

* STROBES OF ONE CLOCK
* Edges are counted on the samples first, so that no measure below can run past the last pulse.
let high = v(cmp_clk) gt half
let samples = length(high)
let rises = floor(mean(high[1,samples-1] gt high[0,samples-2]) * (samples - 1) + 0.5)
let falls = floor(mean(high[1,samples-1] lt high[0,samples-2]) * (samples - 1) + 0.5)
let pulses = rises
let strobes = 0
let index = 1
while index <= rises and index <= falls
  meas tran t_up when v(cmp_clk)=$&half rise=$&index
  meas tran t_down when v(cmp_clk)=$&half fall=$&index
  if abs(t_down - t_up - period) < 0.1 * period
    let strobes = strobes + 1
  end
  let index = index + 1
end
print pulses strobes

* FINAL CODE
let last = length(time) - 1
let code_high = 32 * (v(code5)[last] gt half) + 16 * (v(code4)[last] gt half)
let code_low = 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half)
let code_final = code_high + code_low + (v(code0)[last] gt half)
print code_final

* UNKNOWN OUTPUTS
let unknown_outputs = maximum(v(unknown)) gt 0.5
print unknown_outputs
.endc
.end
