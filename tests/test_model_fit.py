import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import decks  # noqa: E402
import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# READING

def test_columns_reads_sweep_and_vectors(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text("1e-4 1.80 1e-4 2.60\n2e-4 1.79 2e-4 2.65\n")
    sweep, (vout, gate) = fit.columns(path, 2)
    assert sweep.tolist() == [1e-4, 2e-4]
    assert vout.tolist() == [1.80, 1.79]
    assert gate.tolist() == [2.60, 2.65]


def test_columns_fails_on_missing_garbled_or_short(tmp_path):
    with pytest.raises(fit.FitError):
        fit.columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-4 1.80 1e-4 nonsense\n2e-4 1.79 2e-4 2.65\n")
    with pytest.raises(fit.FitError):
        fit.columns(garbled, 2)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("1e-4 1.80\n2e-4 1.79\n")
    with pytest.raises(fit.FitError):
        fit.columns(narrow, 2)
    undefined = tmp_path / "undefined.txt"
    undefined.write_text("1e-4 nan 1e-4 2.6\n2e-4 1.79 2e-4 2.65\n")
    with pytest.raises(fit.FitError):
        fit.columns(undefined, 2)


def test_trim_points_needs_all_64_codes():
    log = "".join(f"trim {code}\npoint = {1.75 + code * 1e-3:.6f}\ngatepoint = 2.6\n" for code in range(64))
    vout, gate = fit.trim_points(log)
    assert vout[0] == pytest.approx(1.75) and vout[63] == pytest.approx(1.813)
    assert gate.shape == (64,)
    with pytest.raises(fit.FitError):
        fit.trim_points(log.replace("trim 17\n", "trim 71\n"))
    with pytest.raises(fit.FitError):
        fit.trim_points(log.split("trim 40")[0])


def test_a_jump_in_a_sweep_fails():
    fit.check_smooth("smooth", np.linspace(1.80, 1.79, 50))
    with pytest.raises(fit.FitError):
        fit.check_smooth("jump", np.r_[np.full(10, 1.8), -0.13, np.full(10, 1.8)])


# FIGURES

def loop_gain(gain, poles, frequency):
    response = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return -response  # the bench's injection is inverted by the loop


def test_crossing_of_one_and_two_pole_loops():
    frequency = np.logspace(2, 9, 2801)
    one = loop_gain(100, [1e4], frequency)
    found = fit.crossing(frequency, 20 * np.log10(abs(one)), np.degrees(np.angle(one)))
    assert found["dc_db"] == pytest.approx(40, abs=0.01)
    assert found["ugf_hz"] == pytest.approx(1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(90.6, abs=0.5)
    two = loop_gain(100, [1e4, 1e6], frequency)
    found = fit.crossing(frequency, 20 * np.log10(abs(two)), np.degrees(np.angle(two)))
    assert found["ugf_hz"] == pytest.approx(7.86e5, rel=0.02)
    assert found["pm_deg"] == pytest.approx(52.4, abs=1)


def test_crossing_fails_without_a_crossing():
    frequency = np.logspace(2, 4, 50)
    with pytest.raises(fit.FitError):
        fit.crossing(frequency, np.full(50, 10.0), np.full(50, 180.0))


def test_dnl_picks_the_worst_step_with_its_sign_in_either_order():
    steps = np.ones(63)
    steps[10] = 1.6
    steps[40] = 0.7
    levels = np.r_[0, np.cumsum(steps)]
    lsb = levels[-1] / 63
    assert fit.dnl(levels) == pytest.approx(1.6 / lsb - 1)
    steps[10], steps[40] = 1.2, 0.3
    levels = np.r_[0, np.cumsum(steps)]
    lsb = levels[-1] / 63
    assert fit.dnl(levels) == pytest.approx(0.3 / lsb - 1)
    assert fit.dnl(np.arange(64) * 1.3e-3) == pytest.approx(0, abs=1e-9)


def test_dnl_fails_on_falling_or_short_levels():
    with pytest.raises(fit.FitError):
        fit.dnl(np.arange(64)[::-1] * 1e-3)
    with pytest.raises(fit.FitError):
        fit.dnl([1.0, 1.1])


def test_worst_difference_in_either_order():
    assert fit.worst_difference([1, 1, 1], [1.002, 0.997, 1]) == pytest.approx(-0.003)
    assert fit.worst_difference([1, 1, 1], [1.004, 0.997, 1]) == pytest.approx(0.004)
    with pytest.raises(fit.FitError):
        fit.worst_difference([1, 1], [1, 1, 1])


def burst_record(low, high, duty):
    """Rail at 1.8 V before the burst; during it, low for duty of each period and high for the rest."""
    time = np.arange(0, 16e-6, 1e-9)
    vout = np.full(time.size, 1.8)
    during = time >= 2e-6
    phase = ((time - 2e-6) % 0.25e-6) / 0.25e-6
    vout[during] = np.where(phase[during] < duty, low, high)
    return time, vout


def test_burst_shift_is_the_time_average():
    time, vout = burst_record(1.7, 1.8, 0.25)
    assert fit.burst_shift(time, vout) == pytest.approx(-0.025, abs=5e-4)
    time, vout = burst_record(1.8, 1.82, 0.5)
    assert fit.burst_shift(time, vout) == pytest.approx(0.010, abs=5e-4)


def test_burst_shift_fails_on_a_short_record():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(fit.FitError):
        fit.burst_shift(time, np.full(time.size, 1.8))


def test_step_extremes_keep_edge_and_sign():
    time = np.arange(0, 40e-6, 5e-9)
    vout = np.full(time.size, 1.8)
    vout[(time > 5.2e-6) & (time < 5.5e-6)] = 1.68   # 120 mV down after the step up
    vout[(time > 20.2e-6) & (time < 20.5e-6)] = 1.83  # 30 mV up after the step down
    under, over = fit.step_extremes(time, vout)
    assert under == pytest.approx(0.12) and over == pytest.approx(0.03)


# STATIC MODEL

def typical_params():
    params = fit.base_params()
    params.update({"ispec": 5e-4, "early": 20.0, "vmid": 1.05, "vreach": 0.3, "vsat": 0.1,
                   "ileak": 1e-7, "kleak": -2e-6, "iknee": 2e-5, "ktail": 0.012})
    return params


def test_static_offset_inverts_static_vout():
    params = typical_params()
    params["vos"] = np.array([-0.04, 0.0, 0.04])
    code = np.array([0.0, 32.0, 63.0])
    vout = fit.static_vout(params, code, 1e-3, 2.6, 3.3, 1.8, 27)
    found = fit.static_offset(params, code, 1e-3, 2.6, 3.3, 1.8, vout, 27)
    assert found == pytest.approx(params["vos"], abs=1e-9)
    # a higher offset raises the rail, by about itself
    assert 0.06 < vout[2] - vout[0] < 0.12


def test_static_offset_inverts_static_vout_with_the_mirror_short_of_headroom():
    params = typical_params()
    params["vos"] = np.array([-0.04, 0.0, 0.04])
    code = np.array([0.0, 32.0, 63.0])
    gate = 3.3 - params["vreach"] - 0.055   # lift of about a half
    vout = fit.static_vout(params, code, 1e-3, gate, 3.3, 1.8, 27)
    found = fit.static_offset(params, code, 1e-3, gate, 3.3, 1.8, vout, 27)
    assert found == pytest.approx(params["vos"], abs=1e-9)


def test_steered_cells_through_the_mirror_and_direct():
    params = typical_params()
    weak = 2 * fit.SLOPE * fit.thermal_voltage(27)
    every_cell = weak * 31.5 / 80   # the offset of code 63 with an LSB of 1/80 of the tail
    assert fit.steered(params, every_cell, 0.6, weak) == pytest.approx(63 / 160 * 0.6)
    assert fit.steered(params, -every_cell, 0.6, weak) == pytest.approx(-63 / 160)
    assert fit.steered(params, 0.0, 1.0, weak) == pytest.approx(0.0, abs=1e-12)
    assert fit.steered(params, 0.0, 0.6, weak) == pytest.approx(-0.4 * 63 / 320)


STEP_SHARE = 1.3e-3 / (2 * fit.SLOPE * fit.thermal_voltage(27))   # 1.3 mV at 27 C, in weak inversion


def synthetic_runs(params, temp=27, vdd=3.3):
    """Curves with the held-code offset of their code, as the deck runs them; the codes at 1 mA
    steer STEP_SHARE of the tail per code at any temperature."""
    runs = {"curves": {}}
    load = np.arange(1e-4, 10.001e-3, 5e-5)
    for code, offset in zip(fit.CODES, (-0.042, 0.0005, 0.041)):
        gate = 1.8 + 0.65 + 0.1 * np.log10(load / 1e-4)
        trial = dict(params, vos=offset)
        vout = fit.static_vout(trial, code, load, gate, vdd, 1.8, temp, decks.trimmed_offset(temp, code))
        runs["curves"][code] = (load, vout, gate)
    sweep = np.arange(3.0, 3.66, 0.025)
    gate = np.full(sweep.size, 2.6)
    trial = dict(params, vos=0.0005)
    runs["supply"] = (sweep, fit.static_vout(trial, 32, 1e-3, gate, sweep, 1.8, temp), gate)
    codes = np.arange(64)
    errors = 0.1 * np.sin(codes)
    weak = 2 * fit.SLOPE * fit.thermal_voltage(temp)
    trial = dict(params, vos=1e-3 + STEP_SHARE * weak * (codes - 31.5 + errors))
    runs["trim"] = (fit.static_vout(trial, codes, 1e-3, 2.6, vdd, 1.8, temp), np.full(64, 2.6))
    return runs, errors


def fitted_trim_levels(params, runs, temp):
    codes = np.arange(64)
    errors = np.array([params[f"e{code}"] for code in codes])
    weak = 2 * params["n"] * fit.thermal_voltage(temp)
    trial = dict(params, vos=params["vos0"] + params["kstep"] * weak * (codes - 31.5 + errors))
    return fit.static_vout(trial, codes, 1e-3, runs["trim"][1], 3.3, 1.8, temp)


def test_static_fit_reproduces_known_curves_and_codes():
    truth = typical_params()
    runs, errors = synthetic_runs(truth)
    params, worst = fit.fit_static_all(runs, fit.base_params() | {"ktail": truth["ktail"]}, 3.3, 1.8, 27)
    assert worst < 1e-4
    assert fitted_trim_levels(params, runs, 27) == pytest.approx(runs["trim"][0], abs=1e-7)
    assert params["kstep"] == pytest.approx(STEP_SHARE, rel=0.02)
    found = np.array([params[f"e{code}"] for code in range(64)])
    assert np.corrcoef(found, errors)[0, 1] > 0.9


def test_step_share_holds_at_any_temperature():
    truth = typical_params()
    runs, _ = synthetic_runs(truth, temp=85)
    params, _ = fit.fit_static_all(runs, fit.base_params() | {"ktail": truth["ktail"]}, 3.3, 1.8, 85)
    assert params["kstep"] == pytest.approx(STEP_SHARE, rel=0.02)
    assert fitted_trim_levels(params, runs, 85) == pytest.approx(runs["trim"][0], abs=1e-7)


def test_step_in_volts_follows_the_tail():
    params = typical_params() | {"ileak": 0.0, "kleak": 0.0, "ispec": 50e-6}
    weak = 2 * fit.SLOPE * fit.thermal_voltage(27)
    params["vos"] = np.array([0.0, weak * 0.0125])    # one code apart
    steps = []
    for drive in (0.1e-3, 10e-3):
        vout = fit.static_vout(params, 32.0, drive, 2.4, 3.3, 1.8, 27)
        steps.append(vout[1] - vout[0])
    tails = [fit.tail(params, drive) for drive in (0.1e-3, 10e-3)]
    ratio = np.sqrt((1 + tails[1] / params["ispec"]) / (1 + tails[0] / params["ispec"]))
    assert steps[0] > 0
    assert steps[1] / steps[0] == pytest.approx(ratio, rel=0.01)


def test_held_offset_lowers_the_rail_by_itself():
    params = typical_params()
    params["vos"] = np.array([-0.02, 0.0, 0.02])
    code = np.array([0.0, 32.0, 63.0])
    bare = fit.static_vout(params, code, 1e-3, 2.6, 3.3, 1.8, 27)
    held = fit.static_vout(params, code, 1e-3, 2.6, 3.3, 1.8, 27, 0.005)
    assert held - bare == pytest.approx(np.full(3, -0.005), abs=1e-12)
    found = fit.static_offset(params, code, 1e-3, 2.6, 3.3, 1.8, held, 27, 0.005)
    assert found == pytest.approx(params["vos"], abs=1e-9)


# DRIVER AND SINK

def test_driver_fit_recovers_ekv_parameters():
    ut = fit.thermal_voltage(27)
    gate = np.arange(1.4, 3.3, 0.005)
    sweeps = []
    for drain in (3.3, 3.6):
        drive = fit.ekv(gate - 1.8, 0.01, 0.75, 1.5, ut) * (1 + 0.05 * (drain - 1.8 - 1.5))
        sink = np.minimum(8e-11 / np.maximum(drive, 1e-30), 2e-3)
        sweeps.append((gate, [drive, drive - sink]))
    found, worst = fit.fit_driver({"driver": sweeps}, 3.3, 1.8, 27)
    assert worst < 1e-3
    assert found["vth"] == pytest.approx(0.75, abs=5e-3)
    assert found["nd"] == pytest.approx(1.5, rel=0.01)
    assert found["lambda"] == pytest.approx(0.05, rel=0.05)
    assert found["ksink"] == pytest.approx(8e-11, rel=0.01)
    assert found["isinkmax"] == pytest.approx(2e-3, rel=0.01)


def test_gate_capacitance_from_its_ac_current():
    frequency = np.array([0.5e6, 1.25e6, 2e6])
    assert fit.gate_capacitance(frequency, np.array([8.12e-12, 8.11e-12, 8.10e-12])) == pytest.approx(8.11e-12)
    runs = {"gate": (frequency, [np.full(3, 8.0e-12)])}
    params = fit.base_params()
    assert fit.fit_plates(runs, params) == pytest.approx(8.0e-12 - params["cgd"] - params["cw"])
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(frequency, -np.full(3, 8e-12))
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(frequency, np.array([8e-12, 6e-12, 4e-12]))
    with pytest.raises(fit.FitError):
        fit.fit_plates({"gate": (frequency, [np.full(3, 0.2e-12)])}, params)


def test_model_params_fail_when_one_is_missing():
    params = typical_params()
    with pytest.raises(fit.FitError):
        fit.model_params(params)


# LOAD RECORD

def test_record_is_read_and_expanded():
    periods = fit.read_record(CASES / "mcu_activity.csv")
    assert len(periods) == 1600
    assert periods[0] == (0.0, 0.1, 0.0)
    points = fit.record_points([(0.0, 1.0, 9.0), (0.25, 1.0, 0.0), (0.5, 6.0, 0.0)])
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert (2e-9, 1e-3) in points
    assert points[points.index((2e-9, 1e-3)) + 1] == pytest.approx((4e-9, 10e-3))
    assert max(current for _, current in points) == pytest.approx(10e-3)
    assert points[-1] == pytest.approx((0.75e-6, 6e-3))


def test_record_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_record(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("start_us,base_ma,pulse_ma,phase\n0.00,1.0,0.5,wake\n0.25,one,0.5,wake\n")
    with pytest.raises(fit.FitError):
        fit.read_record(garbled)
    backwards = tmp_path / "backwards.csv"
    backwards.write_text("0.25,1.0,0.5,wake\n0.00,1.0,0.5,wake\n")
    with pytest.raises(fit.FitError):
        fit.read_record(backwards)


def test_worst_deviation_in_either_order():
    time = np.linspace(0, 1e-5, 11)
    assert fit.worst_deviation(time, 1.8 + np.array([0, 0, -0.1, 0, 0, 0.05, 0, 0, 0, 0, 0]), 1.8) == \
        pytest.approx(-0.1)
    assert fit.worst_deviation(time, 1.8 + np.array([0, 0, -0.05, 0, 0, 0.1, 0, 0, 0, 0, 0]), 1.8) == \
        pytest.approx(0.1)
    assert fit.worst_deviation(time, 1.8 + np.array([-0.3, 0, 0, 0, 0, 0.1, 0, 0, 0, 0, 0]), 1.8,
                               settle_s=1e-6) == pytest.approx(0.1)


# LOAD RAMP

def write_ramp(path, lag=1e-3, slope=-0.5, drop_falling=False):
    """A ramp as the deck draws it, with a rail of 1.8 V + slope * load that lags by lag volts:
    low while the load rises, high while it falls."""
    from decks import RAMP_PAUSE_US, RAMP_START_US, RAMP_US, load_ramp
    words = load_ramp().split()
    knots = np.array([float(word.rstrip("u")) * 1e-6 for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])
    time = np.union1d(np.linspace(0, knots[-1], 20001), knots)
    load = np.interp(time, knots, values)
    top = (RAMP_START_US + RAMP_US) * 1e-6
    sign = np.where(time <= top, -1.0, 1.0)
    vout = 1.8 + slope * load + sign * lag
    gate = 2.6 + 10 * load
    if drop_falling:
        keep = time <= top + RAMP_PAUSE_US * 1e-6 / 2
        time, load, vout, gate = time[keep], load[keep], vout[keep], gate[keep]
    rows = np.column_stack([time, load, time, vout, time, gate])
    np.savetxt(path, rows)


def test_ramp_average_cancels_the_lag(tmp_path):
    write_ramp(tmp_path / "load_0.txt")
    points, vout, gate = fit.ramped(tmp_path, "load_0")
    assert points[0] == pytest.approx(0.1e-3) and points[-1] == pytest.approx(10e-3)
    assert len(points) == 199
    assert np.allclose(vout, 1.8 - 0.5 * points, atol=2e-6)
    assert np.allclose(gate, 2.6 + 10 * points, atol=2e-5)


def test_ramp_keeps_the_slope_and_its_sign(tmp_path):
    write_ramp(tmp_path / "load_0.txt", slope=-1.0)
    write_ramp(tmp_path / "load_63.txt", slope=0.5)
    _, falling, _ = fit.ramped(tmp_path, "load_0")
    _, rising, _ = fit.ramped(tmp_path, "load_63")
    assert falling[-1] - falling[0] == pytest.approx(-9.9e-3, abs=1e-5)
    assert rising[-1] - rising[0] == pytest.approx(4.95e-3, abs=1e-5)


def test_ramp_fails_without_its_falling_half_or_file(tmp_path):
    write_ramp(tmp_path / "load_0.txt", drop_falling=True)
    with pytest.raises(fit.FitError):
        fit.ramped(tmp_path, "load_0")
    with pytest.raises(fit.FitError):
        fit.ramped(tmp_path, "load_32")


def test_merge_takes_the_downward_point_where_the_upward_one_is_off():
    load = np.arange(1, 7) * 1e-3
    up = np.array([1.80, 1.799, -0.13, -0.13, 1.796, 1.795])
    down = np.array([1.795, 1.7961, 1.797, 1.798, -1.1, 1.8])   # swept from 6 mA down to 1 mA
    gate = np.arange(6.0)
    vout, merged_gate = fit.merge_sweeps(load, up, gate, load[::-1], down, gate[::-1] + 10)
    assert vout.tolist() == [1.80, 1.799, 1.798, 1.797, 1.796, 1.795]
    assert merged_gate.tolist() == [0, 1, 12, 13, 4, 5]
    with pytest.raises(fit.FitError):
        fit.merge_sweeps(load, up, gate, load[::-1] * 1.5, down, gate)


def test_merge_takes_the_downward_point_at_a_spike():
    load = np.arange(1, 8) * 1e-3
    up = np.array([1.800, 1.799, 1.94, 1.797, 1.796, 1.795, 1.794])
    down = np.array([1.800, 1.799, 1.7981, 1.797, 1.796, 1.795, 1.794])[::-1]
    vout, _ = fit.merge_sweeps(load, up, np.zeros(7), load[::-1], down, np.ones(7))
    assert vout[2] == pytest.approx(1.7981)


def test_merge_fills_in_a_point_that_both_sweeps_lost():
    load = np.arange(1, 8) * 1e-3
    up = np.array([1.800, 1.799, 1.798, 3.09, 1.796, 1.795, 1.794])
    gate = np.arange(7.0)
    vout, merged_gate = fit.merge_sweeps(load, up, gate, load[::-1], up[::-1], gate[::-1])
    assert vout[3] == pytest.approx(1.797) and merged_gate[3] == pytest.approx(3.0)
    many = up.copy()
    many[[1, 3, 5]] = 3.09
    with pytest.raises(fit.FitError):
        fit.merge_sweeps(load, many, gate, load[::-1], many[::-1], gate[::-1])
    last = up.copy()
    last[-1] = 3.09
    with pytest.raises(fit.FitError):
        fit.merge_sweeps(load, last, gate, load[::-1], last[::-1], gate[::-1])


# GATE BOOST

def test_decks_arm_the_boost_and_feed_its_tail():
    loops = [decks.static_transistors("h", "n", "/root", 3.3, 27), decks.loop_gain_transistors("h", "n", "/root"),
             decks.transient_transistors("h", "n", "/root")]
    for deck in loops:
        assert deck.count("\nvarm arm 0 ") == 1
    assert "varm arm 0 {vdd}" in loops[1]
    assert "varm arm 0 pwl(0 0 1u 0 1.01u {vdd})" in loops[2]
    alone = decks.boost_transistors("h", "n", 3.3, 1.8)
    assert "xboost vdd vss gate vout vref ibias ntail vdd dtr_boost" in alone
    assert "itail vdd ntail 2.15e-05" in alone
    assert "m=160" in alone


def test_model_transients_fail_on_a_charged_plate():
    params = {"n": 2.2}
    deck = decks.transient_model("model.osdi", params, 27, 3.3, 1.8)
    assert deck.count("if v(nconv#kick)[0] > 0.1") == 3
    assert deck.count(": error, the kick plate starts charged") == 3
    assert ".nodeset v(vout)=1.8 v(gate)=2.5" in deck
    assert ".nodeset" not in decks.static_model("model.osdi", params, 27, 3.3, 1.8)


BOOST_TRUTH = {"nboost": 2.1, "tcompare": 6e-9, "rkick": 3e3, "ckick": 1.5e-12, "kreturn": 0.04, "vreturn": 0.08,
               "vdrain": 0.06, "tdrain": 8e-9, "rdrain": 2.5e3}


def boost_record(truth=None, vdd=3.3, vref=1.8):
    """The boost bench's rail from decks.boost_rail, and the kick node and the held gate's current
    as dtr_model's equations give them. Each piece starts at rest, as the bench's record does."""
    params = fit.base_params() | BOOST_TRUTH | (truth or {})
    words = decks.boost_rail(vref).split()
    knots = np.array([float(word.rstrip("u")) * 1e-6 for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])
    edges = [0.0, decks.BOOST_DROP[0] * 1e-6, decks.BOOST_JUMP[0] * 1e-6, decks.BOOST_END_US * 1e-6]
    pieces = [fit.kick_response(knots, values, params, vref, vdd, 27, start, stop, step=step)
              for start, stop, step in zip(edges[:-1], edges[1:], (0.5e-9, 0.1e-9, 0.02e-9))]
    time = np.concatenate([grid for grid, _ in pieces])
    kick = np.concatenate([node for _, node in pieces])
    vout = np.interp(time, knots, values)
    return time, vout, kick, params["ckick"] * np.gradient(kick, time)


def test_boost_threshold_and_kick_charge():
    for truth, threshold in (({}, 0.0512), ({"nboost": 1.5, "ckick": 0.75e-12}, 0.0368)):
        time, vout, kick, into_gate = boost_record(truth)
        assert fit.boost_threshold(time, vout, kick, 1.8, 3.3) == pytest.approx(threshold, abs=1e-3)
        capacitance = (fit.base_params() | BOOST_TRUTH | truth)["ckick"]
        assert fit.kick_capacitance(time, kick, into_gate, 3.3) == pytest.approx(capacitance, rel=0.01)


def test_return_sink_law():
    node = np.linspace(3.3, 0.001, 400)
    tail = decks.BOOST_TAIL
    share, span = fit.fit_return(node, tail / 32 * np.tanh(node / 0.1), tail)
    assert share == pytest.approx(1 / 32, rel=0.01) and span == pytest.approx(0.1, rel=0.02)
    share, span = fit.fit_return(node, tail / 16 * np.tanh(node / 0.4), tail)
    assert share == pytest.approx(1 / 16, rel=0.01) and span == pytest.approx(0.4, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.fit_return(node, -tail / 32 * np.tanh(node / 0.1), tail)
    with pytest.raises(fit.FitError):
        fit.fit_return(node[-5:], tail / 32 * np.tanh(node[-5:] / 0.1), tail)


def test_drain_threshold_on_the_ramp_up():
    for truth, level in (({}, 0.0673), ({"vdrain": 0.09}, 0.0972), ({"tdrain": 16e-9}, 0.0701)):
        time, vout, kick, _ = boost_record(truth)
        assert fit.drain_threshold(time, vout, kick, 1.8, 3.3) == pytest.approx(level, abs=1e-3)
    time, vout, kick, _ = boost_record()
    rise = decks.BOOST_RISE[0] * 1e-6
    with pytest.raises(fit.FitError):
        fit.drain_threshold(time, vout, np.where(time >= rise, 3.3, kick), 1.8, 3.3)
    with pytest.raises(fit.FitError):
        fit.drain_threshold(time, vout, np.where(time >= rise, 0.0, kick), 1.8, 3.3)


def test_boost_fit_recovers_the_model_that_made_the_record():
    for truth in ({}, {"nboost": 1.5, "tcompare": 20e-9, "rkick": 6e3, "kreturn": 0.02, "vdrain": 0.09,
                       "tdrain": 4e-9, "rdrain": 6e3}):
        time, vout, kick, into_gate = boost_record(truth)
        found = fit.fit_boost({"boost": (time, [vout, kick, into_gate])}, fit.base_params(), 3.3, 1.8, 27)
        expected = BOOST_TRUTH | truth
        assert found["nboost"] == pytest.approx(expected["nboost"], rel=0.01)
        assert found["tcompare"] == pytest.approx(expected["tcompare"], rel=0.05)
        assert found["rkick"] == pytest.approx(expected["rkick"], rel=0.05)
        assert found["ckick"] == pytest.approx(expected["ckick"], rel=0.01)
        assert found["kreturn"] == pytest.approx(expected["kreturn"], rel=0.02)
        assert found["vreturn"] == pytest.approx(expected["vreturn"], rel=0.05)
        assert found["vdrain"] == pytest.approx(expected["vdrain"], abs=2e-3)
        assert found["tdrain"] == pytest.approx(expected["tdrain"], rel=0.1)
        assert found["rdrain"] == pytest.approx(expected["rdrain"], rel=0.1)


def test_slower_comparator_fires_later():
    params = fit.base_params() | BOOST_TRUTH
    time = np.array([0.0, 10e-9, 30e-9, 200e-9])
    vout = np.array([1.8, 1.8, 1.68, 1.68])
    halves = []
    for tcompare in (5e-9, 10e-9):
        grid, kick = fit.kick_response(time, vout, params | {"tcompare": tcompare}, 1.8, 3.3, 27, 0.0, 200e-9)
        halves.append(grid[np.nonzero(kick > 1.65)[0][0]])
    assert halves[0] < halves[1] < 200e-9
    grid, kick = fit.kick_response(time, vout + 0.1, params, 1.8, 3.3, 27, 0.0, 200e-9)
    assert kick.max() < 1e-3


def test_return_follows_its_share_and_the_drain_only_above_vref():
    params = fit.base_params() | BOOST_TRUTH
    time = np.array([0.0, 10e-9, 30e-9, 3e-6])
    vout = np.array([1.8, 1.8, 1.65, 1.65])
    grid, kick = fit.kick_response(time, vout, params, 1.8, 3.3, 27, 0.0, 3e-6, step=0.1e-9)
    assert kick[-1] == pytest.approx(3.3, abs=0.01)

    # With the rail back at vref the plate empties at kreturn times the tail into ckick
    falls = []
    for share in (0.04, 0.08):
        back = np.array([0.0, 10e-9, 30e-9, 500e-9, 510e-9, 2.5e-6])
        rail = np.array([1.8, 1.8, 1.65, 1.65, 1.8, 1.8])
        grid, kick = fit.kick_response(back, rail, params | {"kreturn": share}, 1.8, 3.3, 27, 0.0, 2.5e-6,
                                       step=0.1e-9)
        late = (grid > 1.0e-6) & (grid < 2.0e-6)
        falls.append(-np.polyfit(grid[late], kick[late], 1)[0])
    assert falls[0] == pytest.approx(0.04 * decks.BOOST_TAIL / 1.5e-12, rel=0.01)
    assert falls[1] == pytest.approx(2 * falls[0], rel=0.01)

    # Above vdrain the drain empties the plate within tens of ns, below it not
    jump = np.array([0.0, 10e-9, 30e-9, 500e-9, 510e-9, 700e-9])
    for height, emptied in ((0.1, True), (0.04, False)):
        rail = np.array([1.8, 1.8, 1.65, 1.65, 1.8 + height, 1.8 + height])
        grid, kick = fit.kick_response(jump, rail, params, 1.8, 3.3, 27, 0.0, 700e-9, step=0.05e-9)
        assert (kick[-1] < 0.01) == emptied


def test_boost_fit_fails_on_a_dead_or_reversed_kick():
    time, vout, kick, into_gate = boost_record()
    with pytest.raises(fit.FitError):
        fit.boost_threshold(time, vout, np.zeros(time.size), 1.8, 3.3)
    with pytest.raises(fit.FitError):
        fit.boost_threshold(time, vout, np.full(time.size, 3.3), 1.8, 3.3)
    with pytest.raises(fit.FitError):
        fit.kick_capacitance(time, kick, -into_gate, 3.3)
    early = time < 10e-6
    with pytest.raises(fit.FitError):
        fit.fit_boost({"boost": (time[early], [vout[early], kick[early], into_gate[early]])}, fit.base_params(),
                      3.3, 1.8, 27)
    stuck = np.where(time > decks.BOOST_RETURN_US * 1e-6, 3.3, kick)
    with pytest.raises(fit.FitError):
        fit.fit_boost({"boost": (time, [vout, stuck, into_gate])}, fit.base_params(), 3.3, 1.8, 27)
    dead = np.where(time > decks.BOOST_DROP[0] * 1e-6, 0.0, kick)
    with pytest.raises(fit.FitError):
        fit.fit_boost({"boost": (time, [vout, dead, into_gate])}, fit.base_params(), 3.3, 1.8, 27)
    undrained = np.where(time > decks.BOOST_JUMP[1] * 1e-6, 3.3, kick)
    with pytest.raises(fit.FitError):
        fit.fit_boost({"boost": (time, [vout, undrained, into_gate])}, fit.base_params(), 3.3, 1.8, 27)
