import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"


class FlowError(Exception):
    pass


# REPORT PARSING
def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} count found")
    return int(counts[-1])


def route_violations(text):
    return last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "detailed route")


def antenna_violations(text):
    return last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "antenna")


def drc_count(text):
    match = re.fullmatch(r"\s*(\d+)\s*", text)
    if not match:
        raise FlowError("the DRC count report holds no single count")
    return int(match.group(1))


def worst_slack(text, side):
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one worst {side} slack, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"worst {side} slack is not a number: {values[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"worst {side} slack is {values[0]}, so no path was timed")
    return value


def setup_warnings(text):
    return re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)


def worst(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks.values())


# FLOW
def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def make_command(*goals):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=2", *goals]


def flow_variables(names):
    output = subprocess.run(make_command(*(f"print-{name}" for name in names)) + ["-s"],
                            cwd=WORK, capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"make could not read the configuration: {output.stderr.strip()}")
    values = dict(line.split(": ", 1) for line in output.stdout.splitlines() if ": " in line)
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the configuration leaves {' '.join(missing)} empty")
    return {name: values[name].strip() for name in names}


def one_thread_drc(deck, copy):
    # The kit's deck asks KLayout for four threads, so a run-time copy with one is used.
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", Path(deck).read_text(), flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"expected one threads() line in {deck}, found {count}")
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    logs = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK
    logs.mkdir(parents=True, exist_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "drc"):
        shutil.rmtree(WORK / folder, ignore_errors=True)

    settings = flow_variables(["CORNERS", "KLAYOUT_DRC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "DTR_SDC_FILE"])
    corners = settings["CORNERS"].split()
    libraries = flow_variables([f"{corner.upper()}_LIB_FILES" for corner in corners])
    drc_deck = WORK / "drc" / Path(settings["KLAYOUT_DRC_FILE"]).name
    one_thread_drc(settings["KLAYOUT_DRC_FILE"], drc_deck)

    # STOCK FLOW
    run(make_command("finish", "drc", f"KLAYOUT_DRC_FILE={drc_deck}"), logs / "flow.log", WORK)
    print("flow: finish and drc completed")

    # VIOLATIONS
    results, reports, flow_logs = (Path(settings[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    route_log = read_report(flow_logs / "5_2_route.log")
    routing = route_violations(route_log)
    antennas = antenna_violations(route_log)
    klayout = drc_count(read_report(reports / "6_drc_count.rpt"))
    print(f"flow: {routing} after detailed route, {antennas} antenna nets, {klayout} from KLayout DRC")

    # TIMING, ONE CORNER A SESSION
    setup, hold = {}, {}
    for corner in corners:
        library = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(library) != 1:
            raise FlowError(f"corner {corner} should name one Liberty file")
        environment = dict(os.environ, DTR_LIB=library[0], DTR_NETLIST=str(results / "6_final.v"),
                           DTR_SPEF=str(results / "6_final.spef"), DTR_SDC=settings["DTR_SDC_FILE"])
        log = logs / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, WORK, environment)
        text = read_report(log)
        warnings = setup_warnings(text)
        if warnings:
            raise FlowError(f"check_setup at {corner}: {warnings[0]}")
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        print(f"flow: {corner} ({Path(library[0]).name}) setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns")

    # The bench's figures, named flow.violations and so on by signoff
    print(f"violations = {routing + antennas + klayout}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
