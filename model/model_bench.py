#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import fit  # noqa: E402

ROOT = Path.cwd()
OSDI = ROOT / "build" / "model" / "dtr_model.osdi"
RECORD = ROOT / "tests" / "cases" / "mcu_activity.csv"


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
    }


def problem(line):
    """A log line that voids the run."""
    line = line.lower()
    return any(marker in line for marker in ("error", "aborted", "timestep too small"))


def simulate(folder, name, text, outputs):
    """Runs one deck in batch mode; any error, or an output that was not written, fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or any(problem(line) for line in log.splitlines())
    missing = [output for output in outputs if not (folder / output).is_file()]
    if failed or missing:
        raise BenchError(f"{name}: simulation failed (see {name}.log)" + (f", no {', '.join(missing)}" if missing else ""))
    return log


def transistor_runs(env):
    folder, header, netlist, vdd = env["folder"], env["header"], env["netlist"], env["vdd"]
    curves = [f"load_{code}.txt" for code in decks.CURVE_CODES]
    log = simulate(folder, "static", decks.static_transistors(header, netlist, ROOT, vdd, env["temp"]),
                   curves + ["supply.txt"])
    loops = [f"loop_{index}.txt" for index in range(len(decks.LOOP_LOADS))]
    simulate(folder, "loop", decks.loop_gain_transistors(header, netlist, ROOT), loops)
    simulate(folder, "transient", decks.transient_transistors(header, netlist, ROOT),
             ["step.txt", "light_step.txt", "burst.txt"])
    simulate(folder, "blocks", decks.blocks_transistors(header, netlist, vdd, env["vref"]),
             ["driver_low.txt", "driver_high.txt", "gate_c.txt"])
    simulate(folder, "boost", decks.boost_transistors(header, netlist, vdd, env["vref"]), ["boost.txt"])
    return fit.read_runs(folder, "", log)


def model_runs(env, params):
    folder, temp, vdd, vref = env["folder"], env["temp"], env["vdd"], env["vref"]
    curves = [f"model_load_{code}.txt" for code in decks.CURVE_CODES]
    log = simulate(folder, "model_static", decks.static_model(OSDI, params, temp, vdd, vref),
                   curves + ["model_supply.txt"])
    loop_runs(env, params)
    simulate(folder, "model_transient", decks.transient_model(OSDI, params, temp, vdd, vref),
             ["model_step.txt", "model_light_step.txt", "model_burst.txt"])
    return fit.read_runs(folder, "model_", log)


def loop_runs(env, params):
    folder = env["folder"]
    loops = [f"model_loop_{index}.txt" for index in range(len(decks.LOOP_LOADS))]
    simulate(folder, "model_loop", decks.loop_gain_model(OSDI, fit.model_params(params), env["temp"], env["vdd"],
                                                         env["vref"]), loops)
    crossings = []
    for name in loops:
        frequency, (magnitude, phase) = fit.columns(folder / name, 2)
        crossings.append(fit.crossing(frequency, magnitude, phase))
    return crossings


def activity(env, params, model):
    """The long load record on the model, at the code that the search would leave at 1 mA."""
    levels = model["trim"][0]
    code = int(min(range(64), key=lambda index: abs(levels[index] - env["vref"])))
    points = fit.record_points(fit.read_record(RECORD))
    simulate(env["folder"], "model_activity",
             decks.activity_model(OSDI, params, env["temp"], env["vdd"], env["vref"], code, points),
             ["model_activity.txt"])
    time, (vout,) = fit.columns(env["folder"] / "model_activity.txt", 1)
    return fit.worst_deviation(time, vout, env["vref"], settle_s=5e-6)


def main():
    try:
        env = environment()
        if not OSDI.is_file():
            raise BenchError(f"no compiled model at {OSDI} (make model)")
        transistors = transistor_runs(env)
        temp, vdd, vref = env["temp"], env["vdd"], env["vref"]

        # FIT
        params = fit.base_params()
        driver, _ = fit.fit_driver(transistors, vdd, vref, temp)
        params.update(driver)
        params["cg"] = fit.fit_plates(transistors, params)
        params.update(fit.fit_boost(transistors, params, vdd, vref, temp))
        params, _ = fit.fit_static_all(transistors, params, vdd, vref, temp)
        params = fit.fit_loop(transistors, params, lambda trial: loop_runs(env, trial))
        params, static_error = fit.fit_static_all(transistors, params, vdd, vref, temp, previous=params)
        params = fit.model_params(params)
        (env["folder"] / "params.json").write_text(json.dumps(params, indent=1) + "\n")

        # MODEL ON THE SAME CONDITIONS
        model = model_runs(env, params)
        worst = activity(env, params, model)
        for line in fit.report(transistors, model, worst * 1e3):
            print(line)
        print(f"static_fit_mv = {static_error * 1e3:.4f}")
        fit.write_tables(env["folder"], transistors, model)
    except (BenchError, fit.FitError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
