import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from decks import (BOOST_DROP, BOOST_JUMP, BOOST_RAMP, BOOST_RETURN_US, BOOST_RISE, BOOST_TAIL, BURST_PERIOD_US,
                   BURST_PERIODS, BURST_START_US, CURVE_CODES, CURVE_POINTS, LOOP_LOADS, RAMP_PAUSE_US, RAMP_START_US,
                   RAMP_US, trimmed_offset)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE = 2.2                 # pair slope factor, from the pair's measured gm/Id
STANDING_TAIL = 1.5e-6
DAC_SHARE = 63 / 160        # the six trim cells against the tail's 160 units
CODES = tuple(CURVE_CODES)
LOADS = tuple(LOOP_LOADS)


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# READING

def columns(path, count):
    """wrdata output: a sweep column before every vector. Returns the sweep and the vectors."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise FitError(f"{path.name} is garbled: {problem}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise FitError(f"{path.name} holds {data.shape[1]} columns, not {2 * count}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds a value that is not a number")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def trim_points(log):
    """The 64 static codes as printed: 'trim K', then 'point = V' and 'gatepoint = V'."""
    found = re.findall(r"^trim (\d+)\s*\n\s*point\s*=\s*(\S+)\s*\n\s*gatepoint\s*=\s*(\S+)", log, re.M)
    codes = [int(code) for code, _, _ in found]
    if codes != list(range(64)):
        raise FitError(f"the trim sweep printed codes {codes[:3]}... ({len(codes)} of 64)")
    try:
        vout = np.array([float(value) for _, value, _ in found])
        gate = np.array([float(value) for _, _, value in found])
    except ValueError:
        raise FitError("a trim point is not a number") from None
    return vout, gate


def read_runs(folder, prefix, log):
    folder = Path(folder)
    runs = {"curves": {}, "loops": []}
    for code in CODES:
        name = f"{prefix}load_{code}"
        runs["curves"][code] = swept(folder, name, both_ways=False) if prefix else ramped(folder, name)
    runs["trim"] = trim_points(log)
    runs["supply"] = swept(folder, f"{prefix}supply", both_ways=not prefix)
    for index in range(len(LOADS)):
        frequency, (magnitude, phase) = columns(folder / f"{prefix}loop_{index}.txt", 2)
        runs["loops"].append(crossing(frequency, magnitude, phase))
    runs["step"] = columns(folder / f"{prefix}step.txt", 2)
    runs["light_step"] = columns(folder / f"{prefix}light_step.txt", 2)
    runs["burst"] = columns(folder / f"{prefix}burst.txt", 2)
    if not prefix:
        runs["driver"] = [columns(folder / name, 2) for name in ("driver_low.txt", "driver_high.txt")]
        runs["gate"] = columns(folder / "gate_c.txt", 1)
        runs["boost"] = columns(folder / "boost.txt", 3)
    return runs


def swept(folder, name, both_ways):
    """A DC sweep of vout and gate; on the transistors, merged with its downward twin NAME_down."""
    points, (vout, gate) = columns(folder / f"{name}.txt", 2)
    if both_ways:
        down, (down_vout, down_gate) = columns(folder / f"{name}_down.txt", 2)
        try:
            vout, gate = merge_sweeps(points, vout, gate, down, down_vout, down_gate)
        except FitError as problem:
            raise FitError(f"{name}.txt: {problem}") from None
    check_smooth(f"{name}.txt", vout)
    return points, vout, gate


def curve_points():
    low, high, step = CURVE_POINTS
    return low + step * np.arange(round((high - low) / step) + 1)


def ramped(folder, name):
    """A load curve from the transistors' ramp up and back down. Each half is read at the sweep's
    points and the two are averaged, which cancels the loop's lag behind the ramp to first order."""
    time, (load, vout, gate) = columns(folder / f"{name}.txt", 3)
    points = curve_points()
    try:
        halves = ramp_halves(time, load, points)
    except FitError as problem:
        raise FitError(f"{name}.txt: {problem}") from None
    vout = np.mean([np.interp(points, load[half][order], vout[half][order]) for half, order in halves], axis=0)
    gate = np.mean([np.interp(points, load[half][order], gate[half][order]) for half, order in halves], axis=0)
    check_smooth(f"{name}.txt", vout)
    return points, vout, gate


def ramp_halves(time, load, points, tolerance=1e-9):
    """Masks of the rising and the falling ramp, each with the order that sorts its load upward. Both
    must span the points, and each must rise or fall throughout."""
    top = RAMP_START_US + RAMP_US
    rising = (time >= RAMP_START_US * 1e-6) & (time <= top * 1e-6)
    falling = time >= (top + RAMP_PAUSE_US) * 1e-6
    halves = []
    for mask, sign in ((rising, 1), (falling, -1)):
        if mask.sum() < 2:
            raise FitError("the record does not hold the whole ramp")
        steps = np.diff(load[mask]) * sign
        if np.any(steps < -tolerance):
            raise FitError("the load does not move one way along a half of the ramp")
        if load[mask].min() > points[0] + tolerance or load[mask].max() < points[-1] - tolerance:
            raise FitError("a half of the ramp does not span the load curve")
        halves.append((mask, np.argsort(load[mask], kind="stable")))
    return halves


def merge_sweeps(points, vout, gate, down, down_vout, down_gate, vref=1.8, off=0.2, most=2):
    """An upward and a downward sweep of the same points: where the upward one is astray, the
    downward one's point is taken. Where both are, the point is drawn between its neighbours."""
    order = np.argsort(down)
    if not np.allclose(down[order], points, rtol=0, atol=1e-9):
        raise FitError("the two sweeps hold different points")
    down_vout, down_gate = down_vout[order], down_gate[order]
    lost = astray(vout, vref, off)
    vout, gate = np.where(lost, down_vout, vout), np.where(lost, down_gate, gate)
    both = lost & astray(down_vout, vref, off)
    if not both.any():
        return vout, gate

    # Both sweeps can fail at one point: past a failed step ngspice restarts from zero and may
    # settle on another state of the loop. The point is then filled in, if it is one of a few.
    if both.sum() > most or both[0] or both[-1]:
        raise FitError(f"both sweeps went astray at {both.sum()} points")
    kept = ~both
    return (np.where(both, np.interp(points, points[kept], vout[kept]), vout),
            np.where(both, np.interp(points, points[kept], gate[kept]), gate))


def astray(vout, vref, off, jump=0.02):
    """Points off from vref by more than off, or by more than jump from the median of the five
    points around them."""
    padded = np.pad(vout, 2, mode="edge")
    median = np.median(np.lib.stride_tricks.sliding_window_view(padded, 5), axis=1)
    return (np.abs(vout - vref) > off) | (np.abs(vout - median) > jump)


def check_smooth(name, vout, jump=0.02):
    """A DC sweep whose continuation failed can land on the converter's off state at one point."""
    if np.max(np.abs(np.diff(vout))) > jump:
        raise FitError(f"{name}: the rail jumps by more than {jump * 1e3:.0f} mV between sweep points")


# FIGURES

def crossing(frequency, magnitude, phase):
    """Gain at the lowest frequency, unity-gain frequency and phase margin of a loop gain."""
    below = np.nonzero(magnitude < 0)[0]
    if magnitude[0] <= 0 or len(below) == 0:
        raise FitError("the loop gain never crosses 0 dB")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_f = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    margin = phase_at - 360 * np.floor((phase_at + 180) / 360)
    return {"dc_db": magnitude[0], "ugf_hz": 10 ** log_f, "pm_deg": margin}


def dnl(levels):
    """Worst differential nonlinearity in LSB, against the end-point LSB."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise FitError("too few or undefined trim levels")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise FitError("the trim levels do not rise with code")
    steps = np.diff(levels) / lsb - 1
    return float(steps[np.argmax(np.abs(steps))])


def worst_difference(reference, other):
    """Largest absolute difference, with its sign, between two equal-length records."""
    reference, other = np.asarray(reference, float), np.asarray(other, float)
    if reference.shape != other.shape or reference.size == 0:
        raise FitError("records of unequal length")
    difference = other - reference
    return float(difference[np.argmax(np.abs(difference))])


def burst_shift(time, vout):
    """Mean rail over the burst's last 32 periods, less its mean over the microsecond before."""
    time_us = time * 1e6
    end = BURST_START_US + BURST_PERIODS * BURST_PERIOD_US
    before = (time_us >= BURST_START_US - 1.0) & (time_us < BURST_START_US)
    during = (time_us >= end - 32 * BURST_PERIOD_US) & (time_us < end)
    if before.sum() < 2 or during.sum() < 2:
        raise FitError("the burst record does not cover the burst")
    return time_average(time_us[during], vout[during]) - time_average(time_us[before], vout[before])


def time_average(time, value):
    span = time[-1] - time[0]
    if span <= 0:
        raise FitError("an empty averaging window")
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / span)


def step_extremes(time, vout):
    """Undershoot after the edge up to 10 mA at 5 us and overshoot after the return at 20 us, in volts."""
    time_us = time * 1e6
    before = vout[(time_us >= 4) & (time_us < 5)]
    held = vout[(time_us >= 19) & (time_us < 20)]
    if before.size == 0 or held.size == 0:
        raise FitError("the step record does not cover the step")
    under = before.mean() - vout[(time_us >= 5) & (time_us < 20)].min()
    over = vout[time_us >= 20].max() - held.mean()
    return float(under), float(over)


# STATIC FIT

def tail(params, drive):
    return params["i0"] + params["ktail"] * drive


def gate_terms(params, code, drive, gate, vdd, temp_c):
    """The terms of dtr_model's gate-node balance that do not depend on the trim offset."""
    ut = thermal_voltage(temp_c)
    itail = tail(params, drive)
    vlin = 2 * params["n"] * ut * np.sqrt(1 + itail / params["ispec"])
    headroom = vdd - gate - params["vreach"]
    reach = params["vsmooth"] * np.logaddexp(0, headroom / params["vsmooth"])
    lift = np.tanh(reach / params["vsat"])
    leak = params["ileak"] + params["kleak"] * (code - 31.5) / 31.5
    rest = 1 - lift + 2 * (gate - vdd + params["vmid"]) / params["early"] + 2 * leak / (itail + params["iknee"])
    return 2 * params["n"] * ut, vlin, lift, rest


def steered(params, vos, lift, weak):
    """The trim cells' net current into the gate, as a share of the tail: the up cells' through
    the mirror, the down cells' pulling the gate directly. The two differ by vos / weak."""
    trim = vos / weak
    up = (params["kdac"] + trim) / 2
    down = (params["kdac"] - trim) / 2
    return up * lift - down


def static_vout(params, code, drive, gate, vdd, vref, temp_c, feedback=0.0):
    """dtr_model's DC output for a gate voltage, from the gate node's balance of currents. feedback
    is a held-code bench's source from vout to the feedback input."""
    weak, vlin, lift, rest = gate_terms(params, code, drive, gate, vdd, temp_c)
    x = (rest - 2 * steered(params, params["vos"], lift, weak)) / (1 + lift)
    return vref - feedback - vlin * np.arctanh(np.clip(x, -0.999999, 0.999999))


def static_offset(params, code, drive, gate, vdd, vref, vout, temp_c, feedback=0.0):
    """The trim offset that puts dtr_model's DC output at vout: static_vout solved for vos."""
    weak, vlin, lift, rest = gate_terms(params, code, drive, gate, vdd, temp_c)
    x = np.tanh((vref - vout - feedback) / vlin)
    return (rest - x * (1 + lift) + params["kdac"] * (1 - lift)) / (1 + lift) * weak


# ispec stays above 0.1 mA, as the pair is drawn to stay in weak inversion at the full-load tail.
# Lower, it traded the code's share of the tail against the pair's range: the static curves fitted
# as well, and the load steps did not.
STATIC_FREE = [  # name, start, low, high, scale
    ("early", 20.0, 0.5, 1000.0, 1.0),
    ("vmid", 1.0, -5.0, 5.0, 1.0),
    ("vreach", 0.2, -1.5, 1.5, 1.0),
    ("vsat", 0.05, 0.005, 2.0, 1.0),
    ("ispec", 1e-3, 1e-4, 1.0, 1e-3),
    ("ileak", 0.0, -1e-5, 1e-5, 1e-6),
    ("kleak", 0.0, -1e-5, 1e-5, 1e-6),
    ("iknee", 20e-6, 0.0, 1e-4, 1e-6),
]


def fit_static(runs, base, vdd, vref, temp_c, previous=None):
    """Amplifier parameters from the load curves at three codes and the vdd sweep, with the
    curves' own offsets free, so that their shapes alone set the parameters. The curves hold the
    held-code offset, the vdd sweep none."""
    code, drive, gate, supply, vout, feedback = [], [], [], [], [], []
    for index, value in enumerate(CODES):
        load, curve, curve_gate = runs["curves"][value]
        code.append(np.full(load.size, float(index)))
        drive.append(load)
        gate.append(curve_gate)
        supply.append(np.full(load.size, vdd))
        vout.append(curve)
        feedback.append(np.full(load.size, trimmed_offset(temp_c, value)))
    sweep, swept_vout, swept_gate = runs["supply"]
    code.append(np.full(sweep.size, 1.0))
    drive.append(np.full(sweep.size, 1e-3))
    gate.append(swept_gate)
    supply.append(sweep)
    vout.append(swept_vout)
    feedback.append(np.zeros(sweep.size))
    parts = (code, drive, gate, supply, vout, feedback)
    code, drive, gate, supply, vout, feedback = [np.concatenate(part) for part in parts]
    which = code.astype(int)
    code = np.array(CODES, float)[which]

    names = [name for name, *_ in STATIC_FREE]
    scale = np.array([entry[4] for entry in STATIC_FREE] + [1e-3] * 3)

    def unpack(vector):
        params = dict(base)
        params.update(zip(names, vector[:len(names)] * scale[:len(names)]))
        params["vos"] = (vector[len(names):] * 1e-3)[which]
        return params

    def residual(vector):
        return static_vout(unpack(vector), code, drive, gate, supply, vref, temp_c, feedback) - vout

    # Several starts, because a start whose tanh argument sits at a clip has a flat residual
    default = np.array([entry[1] / entry[4] for entry in STATIC_FREE] + [-40.0, 0.0, 40.0])
    starts = [default]
    for early, vreach in ((5.0, 0.5), (100.0, -0.5), (20.0, 1.0)):
        start = default.copy()
        start[names.index("early")], start[names.index("vreach")] = early, vreach
        starts.append(start)
    if previous is not None:
        starts.insert(0, np.array([previous[name] / entry[4] for name, entry in zip(names, STATIC_FREE)]
                                  + [-40.0, 0.0, 40.0]))
    low = np.array([entry[2] / entry[4] for entry in STATIC_FREE] + [-100.0] * 3)
    high = np.array([entry[3] / entry[4] for entry in STATIC_FREE] + [100.0] * 3)
    best = None
    for start in starts:
        result = least_squares(residual, np.clip(start, low, high), bounds=(low, high), x_scale="jac",
                               max_nfev=4000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("static fit: no start converged")
    params = dict(base)
    params.update(zip(names, best.x[:len(names)] * scale[:len(names)]))
    return params, float(np.max(np.abs(best.fun)))


def fit_trim(params, runs, vdd, vref, temp_c):
    """Offset, the share of the tail steered per code and the 64 code errors from the static codes
    at 1 mA. The offsets are in volts at the pair's slope in weak inversion, 2 n UT."""
    vout, gate = runs["trim"]
    codes = np.arange(64, dtype=float)
    offsets = static_offset(params, codes, 1e-3, gate, vdd, vref, vout, temp_c)
    slope, intercept = np.polyfit(codes - 31.5, offsets, 1)
    if slope <= 0:
        raise FitError("the trim offset does not rise with code")
    errors = (offsets - intercept - slope * (codes - 31.5)) / slope
    fitted = dict(params)
    fitted["vos0"] = float(intercept)
    fitted["kstep"] = float(slope / (2 * params["n"] * thermal_voltage(temp_c)))
    for code, error in enumerate(errors):
        fitted[f"e{code}"] = float(error)
    return fitted


# DRIVER AND SINK

def ekv(vgs, specific, threshold, slope, ut):
    argument = (vgs - threshold) / (2 * slope * ut)
    return specific * np.logaddexp(0, argument) ** 2


def fit_driver(runs, vdd, vref, temp_c):
    """EKV driver from the gate sweeps at two drain voltages, and the sink from the rail's current."""
    ut = thermal_voltage(temp_c)
    sets = []
    for drain, (gate, (drive, rail)) in zip((vdd, vdd + 0.3), runs["driver"]):
        sets.append((gate - vref, drive, rail, np.full(gate.size, drain - vref)))
    vgs = np.concatenate([entry[0] for entry in sets])
    drive = np.concatenate([entry[1] for entry in sets])
    vds = np.concatenate([entry[3] for entry in sets])
    useful = (drive > 20e-6) & (drive < 20e-3)
    if useful.sum() < 10:
        raise FitError("the driver sweep holds too few points between 20 uA and 20 mA")

    def residual(vector):
        specific, threshold, slope, lam = vector
        drain = np.maximum(vds[useful], 0)
        model = ekv(vgs[useful], specific, threshold, slope, ut) * (1 + lam * (drain - 1.5))
        return np.log(model / drive[useful])

    # lambda stays below 1/1.5 per volt, so that the drain factor is positive at every drain voltage
    result = least_squares(residual, [0.02, 0.7, 1.4, 0.01], bounds=([1e-5, -1, 1.0, 0], [10, 2, 4, 0.6]),
                           x_scale="jac", max_nfev=2000)
    if not result.success:
        raise FitError(f"driver fit: {result.message}")
    specific, threshold, slope, lam = result.x

    gate, (first_drive, first_rail) = runs["driver"][0]
    sink = first_drive - first_rail
    light = (first_drive > 1e-4) & (first_drive < 1e-3)
    if light.sum() < 3:
        raise FitError("the sink sweep holds too few points between 0.1 and 1 mA")
    product = float(np.median(first_drive[light] * sink[light]))
    if product <= 0:
        raise FitError("the sink carries no current at light load")
    return {"is": float(specific), "vth": float(threshold), "nd": float(slope), "lambda": float(lam),
            "ksink": product, "isinkmax": float(sink.max())}, float(np.max(np.abs(result.fun)))


# GATE BOOST

def boost_window(time, start_us, stop_us):
    time_us = time * 1e6
    window = (time_us >= start_us) & (time_us <= stop_us)
    if window.sum() < 2:
        raise FitError("the boost record does not cover its events")
    return window


def boost_threshold(time, vout, kick, vref, vdd):
    """vref less the rail where the kick node first passes half of vdd on the slow ramp down."""
    window = boost_window(time, BOOST_RAMP[0], BOOST_RETURN_US)
    rail, node = vout[window], kick[window]
    if node[0] > vdd / 4:
        raise FitError("the kick node is high before the ramp")
    above = np.nonzero(node >= vdd / 2)[0]
    if above.size == 0:
        raise FitError("the kick node never rose on the ramp")
    index = above[0]
    share = (vdd / 2 - node[index - 1]) / (node[index] - node[index - 1])
    return float(vref - rail[index - 1] - share * (rail[index] - rail[index - 1]))


def kick_capacitance(time, kick, into_gate, vdd):
    """Charge into the held gate over the kick node's rise on the ramp, divided by that rise."""
    window = boost_window(time, BOOST_RAMP[0], BOOST_RETURN_US)
    rise = kick[window][-1] - kick[window][0]
    if rise < vdd / 2:
        raise FitError("the kick node did not rise to vdd")
    current, moments = into_gate[window], time[window]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(moments))
    if charge <= 0:
        raise FitError("the kick took charge from the gate")
    return float(charge / rise)


def fit_return(kick, current, tail):
    """The return sink as kreturn times the tail, times tanh(V / vreturn), from its current against
    the kick node's voltage with the tail diode fed at tail."""
    useful = kick > 0.005
    if useful.sum() < 10 or kick.max() < 1.0:
        raise FitError("the return holds too few points")
    if np.median(current[useful]) <= 0:
        raise FitError("the return sink does not discharge the kick node")

    def residual(vector):
        share, span = vector
        return (share * tail * np.tanh(kick[useful] / span) - current[useful]) / (share * tail)

    result = least_squares(residual, [1 / 32, 0.1], bounds=([1e-4, 0.005], [1.0, 2.0]), x_scale="jac")
    if not result.success:
        raise FitError(f"return fit: {result.message}")
    share, span = result.x
    return float(share), float(span)


def boost_slope(params, temp_c):
    return 2 * params["nboost"] * thermal_voltage(temp_c)


def kick_response(time, vout, params, vref, vdd, temp_c, start, stop, step=0.02e-9):
    """dtr_model's two comparators and kick node with the gate held, stepped in time over a rail
    record from rest, with the tail diode fed at BOOST_TAIL. Each comparator's output slews at its
    overdrive, and the kick's PMOS or the drain conducts past the onset share of that swing. The
    return sink pulls back throughout."""
    grid = np.arange(start, stop, step)
    slope = boost_slope(params, temp_c)
    threshold = params["nboost"] * thermal_voltage(temp_c) * np.log(2.5)
    rail = np.interp(grid, time, vout)
    overdrive = np.tanh((vref - rail - threshold) / slope).tolist()
    excess = np.tanh((rail - vref - params["vdrain"]) / slope).tolist()
    leak = params["vswitch"] / slope
    onset = params["onset"]
    level, span = params["kreturn"] * BOOST_TAIL, params["vreturn"]
    pull, drain = 1 / params["rkick"], 1 / params["rdrain"]
    rate, charge = step / params["tcompare"], step / params["ckick"]
    turn = step / params["tdrain"]
    verdict, overshoot, node = 0.0, 0.0, 0.0
    kick = []
    for dip, rise in zip(overdrive, excess):
        verdict = min(max(verdict + rate * (dip - (verdict - 0.5) * leak), 0.0), 1.0)
        overshoot = min(max(overshoot + turn * (rise - (overshoot - 0.5) * leak), 0.0), 1.0)
        firing = max(verdict - onset, 0.0) / (1 - onset)
        draining = max(overshoot - onset, 0.0) / (1 - onset)

        # The pull-up and the drain are taken implicitly, so a strong drain stays stable at this step
        node = ((node + charge * (firing * pull * vdd - level * math.tanh(node / span)))
                / (1 + charge * (firing * pull + draining * drain)))
        kick.append(node)
    return grid, np.array(kick)


def boost_centre(threshold, params, vdd, temp_c):
    """nboost that puts the kick node at half of vdd, held against the return sink at DC, where
    the rail is threshold below vref."""
    level = params["kreturn"] * BOOST_TAIL
    firing = 2 * level * np.tanh(vdd / 2 / params["vreturn"]) * params["rkick"] / vdd
    if not 0 < firing < 1:
        raise FitError("the kick's pull-up does not hold the node against the return sink")
    verdict = params["onset"] + firing * (1 - params["onset"])
    ut = thermal_voltage(temp_c)
    factor = threshold / (ut * np.log(2.5))
    for _ in range(20):
        slope = 2 * factor * ut
        overdrive = slope * np.arctanh((verdict - 0.5) * params["vswitch"] / slope)
        factor = (threshold - overdrive) / (ut * np.log(2.5))
    return float(factor)


def match_threshold(threshold, time, vout, params, vref, vdd, temp_c):
    """nboost that makes the model's kick node pass half of vdd on the same slow ramp, found from
    the DC estimate by a few steps at the slope of the threshold in nboost."""
    start = BOOST_RAMP[0] * 1e-6
    factor = boost_centre(threshold, params, vdd, temp_c)
    for _ in range(6):
        trial = dict(params, nboost=factor)
        grid, kick = kick_response(time, vout, trial, vref, vdd, temp_c, start, BOOST_RETURN_US * 1e-6, step=0.5e-9)
        found = boost_threshold(grid, np.interp(grid, time, vout), kick, vref, vdd)
        factor += (threshold - found) / (thermal_voltage(temp_c) * np.log(2.5))
    return float(factor)


def fit_kick_speed(time, vout, kick, params, vref, vdd, temp_c):
    """tcompare and rkick from the kick node's rise as the rail falls past the threshold."""
    start = BOOST_DROP[0] * 1e-6
    stop = start + (BOOST_DROP[2] + 0.08) * 1e-6
    window = (time >= start) & (time <= stop)
    if window.sum() < 10 or kick[window].max() < 0.9 * vdd:
        raise FitError("the kick node did not rise to vdd as the rail fell")

    def residual(vector):
        trial = dict(params, tcompare=np.exp(vector[0]), rkick=np.exp(vector[1]))
        grid, modelled = kick_response(time, vout, trial, vref, vdd, temp_c, start, stop)
        return np.interp(time[window], grid, modelled) - kick[window]

    bounds = (np.log([0.2e-9, 200.0]), np.log([1e-6, 1e5]))
    result = least_squares(residual, np.log([5e-9, 4e3]), bounds=bounds, x_scale="jac", diff_step=0.01,
                           max_nfev=100)
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(np.max(np.abs(result.fun)))


# DRAIN

def drain_threshold(time, vout, kick, vref, vdd):
    """The rail less vref where the kick node first falls through half of vdd on the slow ramp up."""
    start, stop, _ = BOOST_RISE
    window = boost_window(time, start, stop)
    rail, node = vout[window], kick[window]
    if node[0] < 0.75 * vdd:
        raise FitError("the kick node is not high as the rail rises")
    below = np.nonzero(node < vdd / 2)[0]
    if below.size == 0:
        raise FitError("the drain never emptied the kick node on the ramp")
    index = below[0]
    share = (node[index - 1] - vdd / 2) / (node[index - 1] - node[index])
    return float(rail[index - 1] + share * (rail[index] - rail[index - 1]) - vref)


def match_drain(threshold, time, vout, params, vref, vdd, temp_c):
    """vdrain that makes the model's kick node fall through half of vdd at the same rail on the slow
    ramp. The model runs from the fast fall before it, which fills the plate."""
    start, stop = BOOST_DROP[0] * 1e-6, BOOST_RISE[1] * 1e-6
    level = threshold
    for _ in range(6):
        trial = dict(params, vdrain=level)
        grid, kick = kick_response(time, vout, trial, vref, vdd, temp_c, start, stop, step=0.2e-9)
        found = drain_threshold(grid, np.interp(grid, time, vout), kick, vref, vdd)
        level = max(level + threshold - found, 1e-3)
    return float(level)


def fit_drain_speed(time, vout, kick, params, vref, vdd, temp_c):
    """tdrain and rdrain from the kick node's fall as the rail jumps above the drain's threshold. The
    model runs from the fast fall before the jump."""
    second, jump, edge = BOOST_JUMP
    start, stop = second * 1e-6, (jump + edge + 0.1) * 1e-6
    window = (time >= jump * 1e-6) & (time <= stop)
    if window.sum() < 10 or kick[window][0] < 0.9 * vdd:
        raise FitError("the kick node was not high before the jump")
    if kick[window][-1] > 0.1 * vdd:
        raise FitError("the drain did not empty the kick node after the jump")

    def residual(vector):
        trial = dict(params, tdrain=np.exp(vector[0]), rdrain=np.exp(vector[1]))
        grid, modelled = kick_response(time, vout, trial, vref, vdd, temp_c, start, stop, step=0.05e-9)
        return np.interp(time[window], grid, modelled) - kick[window]

    bounds = (np.log([0.2e-9, 20.0]), np.log([1e-6, 1e6]))
    result = least_squares(residual, np.log([params["tcompare"], 2e3]), bounds=bounds, x_scale="jac",
                           diff_step=0.01, max_nfev=100)
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(np.max(np.abs(result.fun)))


def fit_boost(runs, params, vdd, vref, temp_c):
    """Threshold, kick capacitor, comparator speed, pull-up, return sink and drain of the gate boost
    alone, gate held. Each threshold is where the kick node passes half of vdd on a slow ramp."""
    time, (vout, kick, into_gate) = runs["boost"]
    threshold = boost_threshold(time, vout, kick, vref, vdd)
    fitted = dict(params, ckick=kick_capacitance(time, kick, into_gate, vdd))

    back = boost_window(time, BOOST_RETURN_US, BOOST_DROP[0])
    if kick[back][-1] > 0.05 * vdd:
        raise FitError("the kick node did not return to 0 V")
    fitted["kreturn"], fitted["vreturn"] = fit_return(kick[back], -into_gate[back], BOOST_TAIL)

    # The threshold's fit depends on the pull-up, which the speed fit sets, so both are found twice
    fitted["nboost"] = boost_centre(threshold, fitted, vdd, temp_c)
    for _ in range(2):
        fitted["tcompare"], fitted["rkick"], worst = fit_kick_speed(time, vout, kick, fitted, vref, vdd, temp_c)
        fitted["nboost"] = match_threshold(threshold, time, vout, fitted, vref, vdd, temp_c)
    if worst > 0.1 * vdd:
        raise FitError(f"kick fit: the node's rise is {worst:.2f} V off")

    # The drain's threshold and its strength likewise
    opening = drain_threshold(time, vout, kick, vref, vdd)
    fitted["vdrain"] = opening
    for _ in range(2):
        fitted["vdrain"] = match_drain(opening, time, vout, fitted, vref, vdd, temp_c)
        fitted["tdrain"], fitted["rdrain"], worst = fit_drain_speed(time, vout, kick, fitted, vref, vdd, temp_c)
    if worst > 0.1 * vdd:
        raise FitError(f"drain fit: the node's fall is {worst:.2f} V off")
    names = ("nboost", "ckick", "tcompare", "rkick", "kreturn", "vreturn", "vdrain", "tdrain", "rdrain")
    return {name: float(fitted[name]) for name in names}


# FIT

def base_params():
    return {"n": SLOPE, "vsmooth": 0.01, "kdac": DAC_SHARE, "i0": STANDING_TAIL, "ktail": 0.02,
            "tsense": 0.5e-6, "cg": 7.5e-12, "rz": 600.0, "cgv": 1.5e-12, "cgd": 0.2e-12, "cw": 0.1e-12,
            "nboost": 2.2, "vswitch": 1e-3, "tcompare": 5e-9, "onset": 0.3, "ckick": 1.47e-12, "rkick": 4e3,
            "kreturn": 1 / 32, "vreturn": 0.1, "vdrain": 0.065, "tdrain": 5e-9, "rdrain": 2e3, "armed": 1,
            "vfeedback": 0.0}


def model_params(params):
    """The parameters that dtr_model.va takes, in its units."""
    names = ["n", "ispec", "early", "vmid", "vreach", "vsat", "vsmooth", "ileak", "kleak", "iknee", "kdac",
             "vos0", "kstep", "i0", "ktail", "tsense", "is", "vth", "nd", "lambda", "ksink", "isinkmax",
             "cg", "rz", "cgv", "cgd", "cw", "nboost", "vswitch", "tcompare", "onset", "ckick", "rkick", "kreturn",
             "vreturn", "vdrain", "tdrain", "rdrain", "armed", "vfeedback"] + [f"e{code}" for code in range(64)]
    missing = [name for name in names if name not in params]
    if missing:
        raise FitError("unfitted parameters: " + ", ".join(missing))
    return {name: float(params[name]) for name in names}


def fit_static_all(runs, params, vdd, vref, temp_c, previous=None):
    params, static_error = fit_static(runs, params, vdd, vref, temp_c, previous)
    return fit_trim(params, runs, vdd, vref, temp_c), static_error


def gate_capacitance(frequency, capacitance, spread=0.05):
    """The gate's capacitance to ground from its AC current at a few frequencies far below the
    lead zero, where it must be positive and flat."""
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.size < 2 or np.any(capacitance <= 0):
        raise FitError("the gate's AC current is not that of a capacitance")
    middle = float(np.median(capacitance))
    if (capacitance.max() - capacitance.min()) > spread * middle:
        raise FitError("the gate's capacitance moves with frequency")
    return middle


def fit_plates(runs, params):
    """cg from the gate's measured capacitance, less the model's own Cgd and wiring."""
    frequency, (capacitance,) = runs["gate"]
    plates = gate_capacitance(frequency, capacitance) - params["cgd"] - params["cw"]
    if plates <= 0:
        raise FitError("the gate's capacitance is below the model's Cgd and wiring")
    return plates


def fit_loop(runs, params, measure):
    """Tail gain from the loop's unity-gain frequency at three loads. measure(params) runs the
    model and returns its three crossings. The gate capacitance keeps its measured value: fitted
    here as well it came out a quarter to a third below the plates, having taken up the missing
    mirror pole, and the kick then lifted the gate too far. The bootstrapped Cgs and Cgb keep their drawn estimate."""
    target = runs["loops"]

    def residual(vector):
        trial = dict(params, ktail=float(np.exp(vector[0])))
        crossings = measure(trial)
        return np.array([np.log(model["ugf_hz"] / real["ugf_hz"]) for model, real in zip(crossings, target)])

    result = least_squares(residual, np.log([params["ktail"]]), bounds=(np.log([1e-3]), np.log([0.2])),
                           diff_step=0.02, max_nfev=40)
    return dict(params, ktail=float(np.exp(result.x[0])))


# REPORT

def report(transistors, model, activity_mv):
    lines = []
    errors = []
    for code in CODES:
        _, real, _ = transistors["curves"][code]
        _, fitted, _ = model["curves"][code]
        errors.append(abs(worst_difference(real, fitted)))
    lines.append(f"loadreg_error_mv = {max(errors) * 1e3:.4f}")
    supply = worst_difference(transistors["supply"][1], model["supply"][1])
    lines.append(f"supply_error_mv = {supply * 1e3:.4f}")
    lines.append(f"trim_dnl_lsb = {dnl(model['trim'][0]):.4f}")
    lines.append(f"transistor_dnl_lsb = {dnl(transistors['trim'][0]):.4f}")
    lines.append(f"activity_worst_mv = {activity_mv:.3f}")
    shifts = [burst_shift(run["burst"][0], run["burst"][1][0]) for run in (transistors, model)]
    lines.append(f"burst_shift_mv = {shifts[1] * 1e3:.3f}")
    lines.append(f"transistor_burst_shift_mv = {shifts[0] * 1e3:.3f}")
    lines.append(f"burst_error_mv = {(shifts[1] - shifts[0]) * 1e3:.3f}")
    steps = [step_extremes(run["step"][0], run["step"][1][0]) for run in (transistors, model)]
    lines.append(f"undershoot_error_mv = {(steps[1][0] - steps[0][0]) * 1e3:.3f}")
    lines.append(f"overshoot_error_mv = {(steps[1][1] - steps[0][1]) * 1e3:.3f}")
    steps = [step_extremes(run["light_step"][0], run["light_step"][1][0]) for run in (transistors, model)]
    lines.append(f"light_undershoot_error_mv = {(steps[1][0] - steps[0][0]) * 1e3:.3f}")
    lines.append(f"light_overshoot_error_mv = {(steps[1][1] - steps[0][1]) * 1e3:.3f}")
    for index, load in enumerate(LOADS):
        real, fitted = transistors["loops"][index], model["loops"][index]
        tag = load.replace(".", "p").replace("m", "ma")
        lines.append(f"pm_error_deg_{tag} = {fitted['pm_deg'] - real['pm_deg']:.2f}")
    return lines


# LOAD RECORD

def read_record(path):
    """A load record, one clock period a line: start_us, base_ma, pulse_ma, phase."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no load record at {path}")
    periods = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line.startswith("start_us"):
            continue
        fields = line.split(",")
        try:
            start, base, pulse = (float(field) for field in fields[:3])
        except ValueError:
            raise FitError(f"{path.name} line {number} is garbled") from None
        if len(fields) != 4 or base < 0 or pulse < 0 or (periods and start <= periods[-1][0]):
            raise FitError(f"{path.name} line {number} is garbled")
        periods.append((start, base, pulse))
    if len(periods) < 2:
        raise FitError(f"{path.name} holds no record")
    return periods


def record_points(periods, edge_ns=2.0, pulse_ns=50.0):
    """Piecewise-linear load current (s, A): each period's base, and its pulse 2 ns after the edge."""
    points = [(0.0, periods[0][1] * 1e-3)]
    previous_base = periods[0][1]
    for start, base, pulse in periods:
        t0 = start * 1e-6
        if base != previous_base:
            points.append((t0, previous_base * 1e-3))
            points.append((t0 + edge_ns * 1e-9, base * 1e-3))
            previous_base = base
        if pulse > 0:
            rise = t0 + 2e-9
            points.append((rise, base * 1e-3))
            points.append((rise + edge_ns * 1e-9, (base + pulse) * 1e-3))
            points.append((rise + (edge_ns + pulse_ns) * 1e-9, (base + pulse) * 1e-3))
            points.append((rise + (2 * edge_ns + pulse_ns) * 1e-9, base * 1e-3))
    end = periods[-1][0] * 1e-6 + 0.25e-6
    points.append((end, previous_base * 1e-3))
    return points


def worst_deviation(time, vout, vref, settle_s=0.0):
    """Largest |vout - vref| from settle_s on, in volts, with its sign."""
    keep = time >= settle_s
    if keep.sum() < 2:
        raise FitError("the activity record is empty")
    deviation = vout[keep] - vref
    return float(deviation[np.argmax(np.abs(deviation))])


def write_tables(folder, transistors, model):
    folder = Path(folder)
    rows = ["code,iload_ma,transistor_v,model_v"]
    for code in CODES:
        load, real, _ = transistors["curves"][code]
        _, fitted, _ = model["curves"][code]
        rows += [f"{code},{i * 1e3:.4f},{r:.7f},{m:.7f}" for i, r, m in zip(load, real, fitted)]
    (folder / "loadreg.csv").write_text("\n".join(rows) + "\n")
    rows = ["code,transistor_v,model_v"]
    rows += [f"{code},{r:.7f},{m:.7f}" for code, (r, m) in enumerate(zip(transistors["trim"][0], model["trim"][0]))]
    (folder / "trim.csv").write_text("\n".join(rows) + "\n")
    rows = ["time_us,iload_ma,transistor_v,model_v"]
    time, (real, _) = transistors["burst"]
    model_time, (fitted, _) = model["burst"]
    fitted = np.interp(time, model_time, fitted)
    for t, r, m in zip(time, real, fitted):
        phase = (t * 1e6 - BURST_START_US - 0.002) % BURST_PERIOD_US
        active = BURST_START_US <= t * 1e6 < BURST_START_US + BURST_PERIODS * BURST_PERIOD_US
        load = 10.0 if active and phase < 0.052 else 1.0
        rows.append(f"{t * 1e6:.5f},{load:.1f},{r:.7f},{m:.7f}")
    (folder / "burst.csv").write_text("\n".join(rows) + "\n")
