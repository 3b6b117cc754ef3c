import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from decks import (BURST_PERIOD_US, BURST_PERIODS, BURST_START_US, CURVE_CODES, CURVE_POINTS, LOOP_LOADS,
                   RAMP_PAUSE_US, RAMP_START_US, RAMP_US)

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
    runs["burst"] = columns(folder / f"{prefix}burst.txt", 2)
    if not prefix:
        runs["driver"] = [columns(folder / name, 2) for name in ("driver_low.txt", "driver_high.txt")]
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
    """Undershoot after the 1 to 10 mA edge at 5 us and overshoot after the return at 20 us, in volts."""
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


def static_vout(params, code, drive, gate, vdd, vref, temp_c):
    """dtr_model's DC output for a gate voltage, from the gate node's balance of currents."""
    weak, vlin, lift, rest = gate_terms(params, code, drive, gate, vdd, temp_c)
    x = (rest - 2 * steered(params, params["vos"], lift, weak)) / (1 + lift)
    return vref - vlin * np.arctanh(np.clip(x, -0.999999, 0.999999))


def static_offset(params, code, drive, gate, vdd, vref, vout, temp_c):
    """The trim offset that puts dtr_model's DC output at vout: static_vout solved for vos."""
    weak, vlin, lift, rest = gate_terms(params, code, drive, gate, vdd, temp_c)
    x = np.tanh((vref - vout) / vlin)
    return (rest - x * (1 + lift) + params["kdac"] * (1 - lift)) / (1 + lift) * weak


STATIC_FREE = [  # name, start, low, high, scale
    ("early", 20.0, 0.5, 1000.0, 1.0),
    ("vmid", 1.0, -5.0, 5.0, 1.0),
    ("vreach", 0.2, -1.5, 1.5, 1.0),
    ("vsat", 0.05, 0.005, 2.0, 1.0),
    ("ispec", 1e-3, 1e-7, 1.0, 1e-3),
    ("ileak", 0.0, -1e-5, 1e-5, 1e-6),
    ("kleak", 0.0, -1e-5, 1e-5, 1e-6),
    ("iknee", 20e-6, 0.0, 1e-4, 1e-6),
]


def fit_static(runs, base, vdd, vref, temp_c, previous=None):
    """Amplifier parameters from the load curves at three codes and the vdd sweep, with the
    curves' own offsets free, so that their shapes alone set the parameters."""
    code, drive, gate, supply, vout = [], [], [], [], []
    for index, value in enumerate(CODES):
        load, curve, curve_gate = runs["curves"][value]
        code.append(np.full(load.size, float(index)))
        drive.append(load)
        gate.append(curve_gate)
        supply.append(np.full(load.size, vdd))
        vout.append(curve)
    sweep, swept_vout, swept_gate = runs["supply"]
    code.append(np.full(sweep.size, 1.0))
    drive.append(np.full(sweep.size, 1e-3))
    gate.append(swept_gate)
    supply.append(sweep)
    vout.append(swept_vout)
    code, drive, gate, supply, vout = [np.concatenate(part) for part in (code, drive, gate, supply, vout)]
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
        return static_vout(unpack(vector), code, drive, gate, supply, vref, temp_c) - vout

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
    """Offset, LSB and the 64 code errors from the static codes at 1 mA."""
    vout, gate = runs["trim"]
    codes = np.arange(64, dtype=float)
    offsets = static_offset(params, codes, 1e-3, gate, vdd, vref, vout, temp_c)
    slope, intercept = np.polyfit(codes - 31.5, offsets, 1)
    if slope <= 0:
        raise FitError("the trim offset does not rise with code")
    errors = (offsets - intercept - slope * (codes - 31.5)) / slope
    fitted = dict(params)
    fitted["vos0"] = float(intercept)
    fitted["lsb300"] = float(slope * 300.15 / (temp_c + 273.15))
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


# FIT

def base_params():
    return {"n": SLOPE, "vsmooth": 0.01, "kdac": DAC_SHARE, "i0": STANDING_TAIL, "ktail": 0.02,
            "tsense": 0.5e-6, "cg": 7.5e-12, "rz": 600.0, "cgv": 1.5e-12, "cgd": 0.2e-12, "cw": 0.1e-12}


def model_params(params):
    """The parameters that dtr_model.va takes, in its units."""
    names = ["n", "ispec", "early", "vmid", "vreach", "vsat", "vsmooth", "ileak", "kleak", "iknee", "kdac",
             "vos0", "lsb300", "i0", "ktail", "tsense", "is", "vth", "nd", "lambda", "ksink", "isinkmax",
             "cg", "rz", "cgv", "cgd", "cw"] + [f"e{code}" for code in range(64)]
    missing = [name for name in names if name not in params]
    if missing:
        raise FitError("unfitted parameters: " + ", ".join(missing))
    return {name: float(params[name]) for name in names}


def fit_static_all(runs, params, vdd, vref, temp_c, previous=None):
    params, static_error = fit_static(runs, params, vdd, vref, temp_c, previous)
    return fit_trim(params, runs, vdd, vref, temp_c), static_error


def fit_loop(runs, params, measure):
    """Gate capacitance and tail gain from the loop's unity-gain frequency at three loads.
    measure(params) runs the model and returns its three crossings. The bootstrapped Cgs and Cgb
    keep their drawn estimate: fitted as well, they took up the output pole's error."""
    target = runs["loops"]

    def residual(vector):
        trial = dict(params)
        trial["cg"], trial["ktail"] = np.exp(vector)
        crossings = measure(trial)
        return np.array([np.log(model["ugf_hz"] / real["ugf_hz"]) for model, real in zip(crossings, target)])

    start = np.log([params["cg"], params["ktail"]])
    result = least_squares(residual, start, bounds=(np.log([1e-12, 1e-3]), np.log([50e-12, 0.2])),
                           diff_step=0.02, max_nfev=40)
    fitted = dict(params)
    fitted["cg"], fitted["ktail"] = (float(value) for value in np.exp(result.x))
    return fitted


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
