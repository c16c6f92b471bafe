#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py : test logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW      = ROOT / "flow"
LIBRARIES = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS   = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
PLATFORM  = "ihp-sg13g2"
DESIGN    = "gabrix_test"

FIGURE      = re.compile(r"^(\w+) = (\S+)$")
PULSE_WIDTH = re.compile(r"^(\S+) \((high|low)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)$")


class FlowError(Exception):
    pass


def run(command, log, work, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, "
                        f"see {log}\n" + "\n".join(tail))


def figures(log, names):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{log.name} lacks {', '.join(missing)}")
    return found


def number(values, name):
    if len(values) != 1:
        raise FlowError(f"{name} is reported {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} = {values[0]} is not finite")
    return value


def pulse_width_slack(report, clock_pins):
    """Worst pulse-width slack, with both checks present on each tap pin."""
    checks = {}
    for line in report.read_text().splitlines():
        match = PULSE_WIDTH.match(line.strip())
        if match:
            checks[(match.group(1), match.group(2))] = float(match.group(5))
    if not checks:
        raise FlowError(f"{report.name} holds no pulse-width check")
    for pin in clock_pins:
        for level in ("high", "low"):
            if (pin, level) not in checks:
                raise FlowError(f"{report.name} has no {level} pulse check on {pin}")
    return min(checks.values())


def corner_timing(corner, results, work, env):
    log = work / f"timing_{corner}.log"
    corner_env = dict(env,
                      FLOW_LIBERTY=str(LIBRARIES / CORNERS[corner]),
                      FLOW_RESULTS=str(results),
                      FLOW_SDC=str(FLOW / "gabrix_test.sdc"),
                      FLOW_REPORT=str(work / f"timing_{corner}"))
    run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "final_timing.tcl")],
        log, work, corner_env)

    found = figures(log, ["setup_slack_ns", "hold_slack_ns", "tap_i_registers",
                          "tap_q_registers", "tap_i_clock_pin", "tap_i_cell"])
    warnings = (work / f"timing_{corner}.check_setup").read_text().strip()
    if warnings:
        raise FlowError(f"constraints incomplete at {corner}:\n{warnings}")

    return {"setup": number(found["setup_slack_ns"], "setup_slack_ns"),
            "hold": number(found["hold_slack_ns"], "hold_slack_ns"),
            "pulse_width": pulse_width_slack(work / f"timing_{corner}.pulse_width",
                                             found["tap_i_clock_pin"]),
            "tap_i_registers": number(found["tap_i_registers"], "tap_i_registers"),
            "tap_q_registers": number(found["tap_q_registers"], "tap_q_registers"),
            "tap_cells_match": sorted(found["tap_i_cell"]) == sorted(found.get("tap_q_cell", []))}


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    if not list((ROOT / "rtl").glob("*.sv")):
        raise FlowError("rtl/ holds no SystemVerilog source")

    # A fresh folder, so that make rebuilds every step.
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"

    # Yosys's abc hangs on a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))

    # stock flow
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "finish"],
        work / "flow.log", work, env)

    # timing, one corner to a session
    timing = {corner: corner_timing(corner, results, work, env) for corner in CORNERS}

    # routing and antenna checks
    run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "final_checks.tcl")],
        work / "checks.log", work,
        dict(env, FLOW_RESULTS=str(results), FLOW_REPORT=str(work / "final")))
    checks = figures(work / "checks.log", ["routing_violations", "antenna_violations"])
    routing = number(checks["routing_violations"], "routing_violations")
    antenna = number(checks["antenna_violations"], "antenna_violations")

    for corner, values in timing.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
        print(f"pulse_width_slack_{corner}_ns = {values['pulse_width']:.4f}")
    print(f"setup_slack_ns = {min(v['setup'] for v in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(v['hold'] for v in timing.values()):.4f}")
    print(f"pulse_width_slack_ns = {min(v['pulse_width'] for v in timing.values()):.4f}")
    print(f"routing_violations = {routing:.0f}")
    print(f"antenna_violations = {antenna:.0f}")
    print(f"violations = {routing + antenna:.0f}")
    print(f"tap_i_registers = {timing['slow']['tap_i_registers']:.0f}")
    print(f"tap_q_registers = {timing['slow']['tap_q_registers']:.0f}")
    print(f"tap_cells_match = {int(timing['slow']['tap_cells_match'])}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
