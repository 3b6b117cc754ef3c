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

# Step from a light load: 0.1 to 10 mA and back, as loadstep.sp with ilow=0.1m
LIGHT_STEP = "0 1e-4 5e-6 1e-4 5.1e-6 1e-2 2e-5 1e-2 2.01e-5 1e-4"

# TRIMMED OFFSET
# The loop benches that hold a code add the offset that the code cancels through
# benches/inc/trimmed.sp, at this LSB at 27 C, proportional to absolute temperature.
BENCH_LSB = 1.39e-3
HELD_CODE = 32

# Gate boost alone, gate held and the tail diode fed at the 1 mA tail. The rail ramps down past
# the threshold and returns, and the return empties the plate. It then falls at about the rate that
# it falls at in a load step as the kick fires, and ramps up past the drain's threshold. Last, the
# kick fires again and the rail jumps above vref at once, so the drain runs at full strength.
BOOST_GATE = 0.6
BOOST_TAIL = 21.5e-6
BOOST_RAMP = (2.0, 12.0, 0.1)
BOOST_RETURN_US = 14.0
BOOST_DROP = (28.0, 0.15, 0.025)
BOOST_RISE = (28.3, 30.3, 0.15)     # start and end of the ramp above vref in us, its height in V
BOOST_JUMP = (31.0, 31.3, 0.025)    # second fall and jump above vref, and their edges, in us
BOOST_END_US = 31.6


def alter_code(code, vdd):
    lines = []
    for bit in range(5, -1, -1):
        level = (code >> bit) & 1
        lines.append(f"alter vc{bit} dc = {vdd * level:.6g}")
        lines.append(f"alter vc{bit}b dc = {vdd * (1 - level):.6g}")
    return "\n".join(lines)


def trimmed_offset(temp_c, code=HELD_CODE):
    """The held-code benches' offset between the feedback input and vout, in volts."""
    return (code - 31.5) * BENCH_LSB * (temp_c + 273.15) / 300.15


def transistor_head(title, header, netlist, root, arming=None):
    """arming: the boost's arming source, by default armed at 1 us as the loop benches arm it."""
    arming = arming or "pwl(0 0 1u 0 1.01u {vdd})"
    return f"""{title}
.include {header}
.include {netlist}
.param code=32
vdd vdd 0 {{vdd}}
vss vss 0 0
.include {root}/benches/inc/loop.sp
vensrc ens 0 {{vdd}}
varm arm 0 {arming}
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


def static_transistors(header, netlist, root, vdd, temp):
    """Load curves at three codes, every code at 1 mA and a vdd sweep, on the loop. The load curves
    come from a transient ramp: a DC sweep of this loop loses continuation at many points and restarts
    from zero, which can land on a false state or overflow the sense filter's resistor model. The vdd
    sweep is run both ways, and the other sweep stands in where one went astray. The load curves hold
    the trimmed offset of their code, the 64 codes and the vdd sweep none. The boost is armed for
    the ramps only: the operating points and the vdd sweep read the arming source at time zero, so
    they run unarmed, as the model's static runs do."""
    curves = []
    for code in CURVE_CODES:
        curves.append(f"""alterparam code={code}
reset
alter vfb dc = {trimmed_offset(temp, code):.9g}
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
    # The boost is armed a microsecond before the ramp, once the loop has settled at its first load.
    # Armed at 1 us, it fired as the load came up from zero, and at 0.1 mA its slow return held the
    # rail 2 mV low over the ramp's first points.
    arming = f"pwl(0 0 {RAMP_START_US - 1:g}u 0 {RAMP_START_US - 0.99:g}u {{vdd}})"
    head = transistor_head("dtr model bench: static loop on transistors", header, netlist, root, arming)
    return head + f"""* TRIMMED OFFSET
* Set for each load curve. On the ramp at code 0 without it the rail sits 44 mV below vref, near
* the boost's threshold, and the loop breaks into a relaxation oscillation with the kick at light load.
vfb fb vout 0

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
alter vfb dc = 0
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
    head = transistor_head("dtr model bench: loop gain on transistors", header, netlist, root, arming="{vdd}")
    return head + f"""iload vout vss 1m
vinj fb trimmed dc 0 ac 1
.include {root}/benches/inc/trimmed.sp

* START
* Source stepping alone, as in stability.sp: gmin stepping overflowed the body of the sense
* filter's resistor at slow.
.options gminsteps=0

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def transient_runs(prefix, check=""):
    """The load step from 1 mA and from 0.1 mA, then the burst with the step's source held at zero.
    check follows each run."""
    return f"""set num_threads=1
tran 5n 40u
{check}wrdata {prefix}step.txt v(vout) v(gate)
alter @iload[pwl] = [ {LIGHT_STEP} ]
tran 5n 40u
{check}wrdata {prefix}light_step.txt v(vout) v(gate)
alter @iload[pwl] = [ 0 0 1 0 ]
alter @iburst[pulse] = [ {BURST_PULSE} ]
tran 1n {BURST_END_US}u 0 2n
{check}wrdata {prefix}burst.txt v(vout) v(gate)"""


def plate_check(deck):
    """Voids the model's run when its kick plate starts charged: the bench fails on a logged error."""
    return f"""if v(nconv#kick)[0] > 0.1
  echo "{deck}: error, the kick plate starts charged"
end
"""


def transient_transistors(header, netlist, root):
    head = transistor_head("dtr model bench: load step and burst on transistors", header, netlist, root)
    return head + f""".include {root}/benches/inc/trimmed.sp
vfb fb trimmed 0
iload vout vss {STEP}
iburst vout vss 0

* START
* Source stepping alone, as in loadstep.sp: gmin stepping can end on the off state that a current
* load allows.
.options gminsteps=0

.control
{transient_runs("")}
.endc
.end
"""


def blocks_transistors(header, netlist, vdd, vref):
    """The driver and the sink alone, gate swept against a held rail, then the gate's capacitance."""
    return f"""dtr model bench: driver and sink on transistors
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
vdrain drain 0 {{vdd}}
vrail vout 0 dc {{vref}} ac 1
vg gate 0 dc {{vref}} ac 1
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

* GATE CAPACITANCE
* The rail moves with the gate, so the bootstrapped Cgs and Cgb carry no current
alter vdrain dc = {vdd:.6g}
alter vg dc = {vref + 0.5:.6g}
ac lin 3 0.5meg 2meg
let cgate = imag(-i(vg)) / (2 * pi * real(frequency))
wrdata gate_c.txt cgate
.endc
.end
"""


def boost_rail(vref):
    """The rail for the boost alone: vref, a slow ramp down past the threshold, back to vref at
    once, a fast fall well past the threshold, back to vref and a ramp up past the drain's threshold,
    then a second fast fall and a jump as far above vref."""
    start, stop, depth = BOOST_RAMP
    drop_us, drop, fall_us = BOOST_DROP
    rise_start, rise_stop, height = BOOST_RISE
    second_us, jump_us, edge_us = BOOST_JUMP
    low, deep, high = vref - depth, vref - drop, vref + height
    points = [(0, vref), (start, vref), (stop, low), (BOOST_RETURN_US, low), (BOOST_RETURN_US + 0.01, vref),
              (drop_us, vref), (drop_us + fall_us, deep), (rise_start - 0.01, deep), (rise_start, vref),
              (rise_stop, high), (rise_stop + 0.2, high), (rise_stop + 0.21, vref), (second_us, vref),
              (second_us + edge_us, deep), (jump_us, deep), (jump_us + edge_us, high)]
    return " ".join(f"{time:.6g}u {level:.6g}" for time, level in points)


def boost_transistors(header, netlist, vdd, vref):
    """The gate boost alone, gate held: the kick's threshold, its charge, the return and the drain."""
    return f"""dtr model bench: gate boost on transistors
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
vrefsrc vref 0 {{vref}}
vg gate 0 {vref + BOOST_GATE:.6g}
vrail vout 0 pwl({boost_rail(vref)})
iib vdd ibias 1u
xbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL DIODE
* 160 units as in the core, fed at the tail of a 1 mA load, so the return is a known share of it
itail vdd ntail {BOOST_TAIL:.6g}
xtaildiode ntail ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=160 mult=160 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST
* Armed from the start, so the plate is held empty by the return at the operating point
xboost vdd vss gate vout vref ibias ntail vdd dtr_boost

.control
set num_threads=1
tran 1n {BOOST_END_US:.6g}u 0 1n
let kick = v(xboost.k)
let into_gate = i(vg)
wrdata boost.txt v(vout) kick into_gate
.endc
.end
"""


def model_card(params):
    body = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f".model converter dtr_model {body}"


def model_head(title, params, temp, vdd, vref, code=32, held=False, armed=True):
    """held: the held-code benches' offset between the feedback input and vout, else none.
    armed: the gate boost armed, as the transistor decks hold it."""
    params = dict(params, vfeedback=trimmed_offset(temp) if held else 0.0, armed=1 if armed else 0)
    bits = "\n".join(
        f"vc{bit} c{bit} 0 {1.8 * ((code >> bit) & 1):.6g}" for bit in range(5, -1, -1))

    # The armed model's operating point is started at regulation. From zero the kick fires while the
    # rail comes up, and with a return of a few hundred nA the operating point ended with the plate
    # partly charged, so a step found no kick to give.
    start = f".nodeset v(vout)={vref:.6g} v(gate)={vref + 0.7:.6g}\n" if armed else ""
    return f"""{title}
.temp {temp}
vdd vdd 0 {vdd}
vref vref 0 {vref}
{bits}
nconv vdd 0 vref vout gate c5 c4 c3 c2 c1 c0 converter
{model_card(params)}
cl vout 0 200p
{start}"""


def alter_model_code(code):
    return "\n".join(f"alter vc{bit} dc = {1.8 * ((code >> bit) & 1):.6g}" for bit in range(5, -1, -1))


def static_model(osdi, params, temp, vdd, vref):
    """The boost is left unarmed: at DC it carries nothing into the gate, and its comparator's
    gain made the operating point fail at some sweep points and settle off regulation at one."""
    curves = []
    for code in CURVE_CODES:
        curves.append(f"""{alter_model_code(code)}
altermod converter vfeedback = {trimmed_offset(temp, code):.9g}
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
    return model_head("dtr model bench: static model", params, temp, vdd, vref, armed=False) + f"""iload vout 0 1m

.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
{chr(10).join(curves)}
altermod converter vfeedback = 0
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
    with the sign of the transistor bench, whose injection is inverted by the loop. The boost is
    left unarmed, as for the static runs: its comparator is off at the operating point, so the
    loop gain is the same."""
    runs = []
    for index, load in enumerate(LOOP_LOADS):
        runs.append(f"""alter iload dc = {load}
ac dec 40 100 1g
let closed = v(vout) / v(vref)
let loop = -closed / (1 - closed)
let mag_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata model_loop_{index}.txt mag_db phase_deg""")
    head = model_head("dtr model bench: model loop gain", params, temp, vdd, vref, held=True, armed=False)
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
    return model_head("dtr model bench: model transients", params, temp, vdd, vref, held=True) + f"""iload vout 0 {STEP}
iburst vout 0 0

.control
pre_osdi {osdi}
{transient_runs("model_", plate_check("model transients"))}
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
{plate_check("model activity")}wrdata model_activity.txt v(vout)
.endc
.end
"""
