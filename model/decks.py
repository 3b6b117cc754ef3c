CURVE_CODES = [0, 32, 63]

# Load curves: the points of a 0.1 to 10 mA sweep, taken from a slow exponential ramp up and back
CURVE_POINTS = (0.1e-3, 10e-3, 0.05e-3)
RAMP_START_US = 5.0
RAMP_US = 400.0
RAMP_PAUSE_US = 2.0
RAMP_SEGMENTS = 60
LOOP_LOADS = ["0.1m", "1m", "10m"]
VDD_SWEEP = (3.0, 3.65, 0.025)

# Load step and burst: 1 to 10 mA and back in 100 ns; then 9 mA pulses of 50 ns at the clock rate
STEP = "pwl(0 1m 5u 1m 5.1u 10m 20u 10m 20.1u 1m)"
BURST_START_US = 2.0
BURST_PERIOD_US = 0.25
BURST_PERIODS = 48
BURST_END_US = BURST_START_US + BURST_PERIOD_US * BURST_PERIODS
BURST_PULSE = f"1m 10m {BURST_START_US}u 2n 2n 50n {BURST_PERIOD_US}u"


def alter_code(code, vdd):
    lines = []
    for bit in range(5, -1, -1):
        level = (code >> bit) & 1
        lines.append(f"alter vc{bit} dc = {vdd * level:.6g}")
        lines.append(f"alter vc{bit}b dc = {vdd * (1 - level):.6g}")
    return "\n".join(lines)


def transistor_head(title, header, netlist, root):
    return f"""{title}
.include {header}
.include {netlist}
.param code=32
vdd vdd 0 {{vdd}}
vss vss 0 0
.include {root}/benches/inc/loop.sp
vensrc ens 0 {{vdd}}
"""


def load_ramp():
    """PWL of the load's ramp: 0.1 mA after 2 us, up to 10 mA and back, each way exponential in time,
    so that it is slowest at light load, where the loop is slowest."""
    low, high, _ = CURVE_POINTS
    points = [(0.0, 0.0), (1.0, 0.0), (2.0, low)]
    for index in range(RAMP_SEGMENTS + 1):
        share = index / RAMP_SEGMENTS
        points.append((RAMP_START_US + RAMP_US * share, low * (high / low) ** share))
    back = RAMP_START_US + RAMP_US + RAMP_PAUSE_US
    for index in range(RAMP_SEGMENTS + 1):
        share = index / RAMP_SEGMENTS
        points.append((back + RAMP_US * share, high * (low / high) ** share))
    return " ".join(f"{time:.6g}u {current:.9g}" for time, current in points)


def ramp_end_us():
    return RAMP_START_US + 2 * RAMP_US + RAMP_PAUSE_US


def static_transistors(header, netlist, root, vdd):
    """Load curves at three codes, every code at 1 mA and a vdd sweep, on the loop. The load curves
    come from a transient ramp: a DC sweep of this loop loses continuation at many points and restarts
    from zero, which can land on a false state or overflow the sense filter's resistor model. The vdd
    sweep is run both ways, and the other sweep stands in where one went astray."""
    curves = []
    for code in CURVE_CODES:
        curves.append(f"""alterparam code={code}
reset
save v(ramp) v(vout) v(gate)
tran 100n {ramp_end_us():.6g}u 0 100n
wrdata load_{code}.txt v(ramp) v(vout) v(gate)""")
    codes = []
    for code in range(64):
        codes.append(f"""{alter_code(code, vdd)}
op
let point = v(vout)
let gatepoint = v(gate)
echo trim {code}
print point gatepoint""")
    start, stop, step = VDD_SWEEP
    return transistor_head("dtr model bench: static loop on transistors", header, netlist, root) + f"""vfb fb vout 0
* LOAD
* The set current, in volts on vset and vramp together, is drawn in full while the rail is above a
* few hundred mV. A plain current source lets a sweep point that restarts from zero settle with the
* rail pulled below ground and the converter off.
vset set 0 0
vramp ramp 0 pwl({load_ramp()})
bload vout vss i = (v(set) + v(ramp)) * tanh(max(v(vout), 0) / 0.2)
.options itl2=500 gmin=1e-15

.control
set num_threads=1
set numdgt=12
{chr(10).join(curves)}
alter vset dc = 1m
{chr(10).join(codes)}
alterparam code=32
reset
alter vset dc = 1m
save all
dc vdd {start} {stop + step / 2} {step}
wrdata supply.txt v(vout) v(gate)
dc vdd {stop} {start - step / 2} {-step}
wrdata supply_down.txt v(vout) v(gate)
.endc
.end
"""


def loop_gain_transistors(header, netlist, root):
    runs = []
    for index, load in enumerate(LOOP_LOADS):
        runs.append(f"""alter iload dc = {load}
ac dec 40 100 1g
let loop = v(vout) / v(fb)
let mag_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata loop_{index}.txt mag_db phase_deg""")
    return transistor_head("dtr model bench: loop gain on transistors", header, netlist, root) + f"""iload vout vss 1m
vinj fb vout dc 0 ac 1

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def transient_runs(prefix):
    """The load step, then the burst with the step's source held at zero."""
    return f"""set num_threads=1
tran 5n 40u
wrdata {prefix}step.txt v(vout) v(gate)
alter @iload[pwl] = [ 0 0 1 0 ]
alter @iburst[pulse] = [ {BURST_PULSE} ]
tran 1n {BURST_END_US}u 0 2n
wrdata {prefix}burst.txt v(vout) v(gate)"""


def transient_transistors(header, netlist, root):
    return transistor_head("dtr model bench: load step and burst on transistors", header, netlist, root) + f"""vfb fb vout 0
iload vout vss {STEP}
iburst vout vss 0

.control
{transient_runs("")}
.endc
.end
"""


def blocks_transistors(header, netlist, vdd, vref):
    """The driver and the sink alone, gate swept against a held rail."""
    return f"""dtr model bench: driver and sink on transistors
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
vdrain drain 0 {{vdd}}
vrail vout 0 {{vref}}
vg gate 0 {{vref}}
iib vdd ibias 1u
xbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv drain vss gate vout dtr_driver
xsink vdd vss gate vout ibias dtr_sink

.control
set num_threads=1
dc vg {vref - 0.4:.6g} {vdd:.6g} 0.005
let idrive = -i(vdrain)
let irail = i(vrail)
wrdata driver_low.txt idrive irail
alter vdrain dc = {vdd + 0.3:.6g}
dc vg {vref - 0.4:.6g} {vdd:.6g} 0.005
let idrive = -i(vdrain)
let irail = i(vrail)
wrdata driver_high.txt idrive irail
.endc
.end
"""


def model_card(params):
    body = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f".model converter dtr_model {body}"


def model_head(title, params, temp, vdd, vref, code=32):
    bits = "\n".join(
        f"vc{bit} c{bit} 0 {1.8 * ((code >> bit) & 1):.6g}" for bit in range(5, -1, -1))
    return f"""{title}
.temp {temp}
vdd vdd 0 {vdd}
vref vref 0 {vref}
{bits}
nconv vdd 0 vref vout gate c5 c4 c3 c2 c1 c0 converter
{model_card(params)}
cl vout 0 200p
"""


def alter_model_code(code):
    return "\n".join(f"alter vc{bit} dc = {1.8 * ((code >> bit) & 1):.6g}" for bit in range(5, -1, -1))


def static_model(osdi, params, temp, vdd, vref):
    curves = []
    for code in CURVE_CODES:
        curves.append(f"""{alter_model_code(code)}
dc iload 0.1m 10.001m 0.05m
wrdata model_load_{code}.txt v(vout) v(gate)""")
    codes = []
    for code in range(64):
        codes.append(f"""{alter_model_code(code)}
op
let point = v(vout)
let gatepoint = v(gate)
echo trim {code}
print point gatepoint""")
    start, stop, step = VDD_SWEEP
    return model_head("dtr model bench: static model", params, temp, vdd, vref) + f"""iload vout 0 1m

.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
{chr(10).join(curves)}
alter iload dc = 1m
{chr(10).join(codes)}
{alter_model_code(32)}
dc vdd {start} {stop + step / 2} {step}
wrdata model_supply.txt v(vout) v(gate)
.endc
.end
"""


def loop_gain_model(osdi, params, temp, vdd, vref):
    """The model senses vout inside, so its loop gain comes from the closed loop, -H / (1 - H),
    with the sign of the transistor bench, whose injection is inverted by the loop."""
    runs = []
    for index, load in enumerate(LOOP_LOADS):
        runs.append(f"""alter iload dc = {load}
ac dec 40 100 1g
let closed = v(vout) / v(vref)
let loop = -closed / (1 - closed)
let mag_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata model_loop_{index}.txt mag_db phase_deg""")
    head = model_head("dtr model bench: model loop gain", params, temp, vdd, vref)
    head = head.replace(f"vref vref 0 {vref}", f"vref vref 0 dc {vref} ac 1")
    return head + f"""iload vout 0 1m

.control
pre_osdi {osdi}
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def transient_model(osdi, params, temp, vdd, vref):
    return model_head("dtr model bench: model transients", params, temp, vdd, vref) + f"""iload vout 0 {STEP}
iburst vout 0 0

.control
pre_osdi {osdi}
{transient_runs("model_")}
.endc
.end
"""


def activity_model(osdi, params, temp, vdd, vref, code, points):
    """A long load record as a piecewise-linear current, time in s and current in A."""
    pairs = "\n".join(f"+ {time:.9g} {current:.6g}" for time, current in points)
    stop = points[-1][0]
    return model_head("dtr model bench: model under a load record", params, temp, vdd, vref, code) + f"""iload vout 0 pwl(
{pairs}
+ )

.control
pre_osdi {osdi}
set num_threads=1
tran 2n {stop:.9g} 0 5n
wrdata model_activity.txt v(vout)
.endc
.end
"""
