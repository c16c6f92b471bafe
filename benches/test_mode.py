#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_mode.py : test logic around the model in Icarus
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

from gabrix.ngspice import SimulationError, environment, figures

RTL       = Path("rtl")
MODEL     = Path("model/gabrix_model.sv")
BENCH     = Path("tests/test_mode/gabrix_test_bench.sv")
TOP       = "gabrix_test_bench"
REQUIRED  = ("count_error", "flag_errors", "failures", "reset_unknowns")

# The ring period is 10000 / (32 + code) ps with no supply or temperature
# terms, so codes 0, 4 and 18 put the LO at exactly 800, 900 and 1250 MHz.
MODEL_ARGUMENTS = {
    "a_ps_ua":         10000,
    "a_vdd":           0,
    "a_temp":          0,
    "b_ps":            0,
    "b_vdd":           0,
    "b_temp":          0,
    "vdd0":            1.2,
    "temp0":           27,
    "vdd":             1.2,
    "temp":            27,
    "trim_base":       32,
    "trim_lsb_ua":     1,
    "startup_ns":      20,
    "phase_error_deg": 0,
}


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    workdir = Path(environment("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)

    # sources
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise SimulationError(f"no SystemVerilog in {RTL}/")
    for path in (MODEL, BENCH):
        if not path.is_file():
            raise SimulationError(f"missing {path}")

    # compile and run
    image = workdir / "test_mode.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", TOP,
         *map(str, rtl), str(MODEL), str(BENCH)], workdir / "compile.log")
    plusargs = [f"+{name}={value}" for name, value in MODEL_ARGUMENTS.items()]
    output = run(["vvp", "-n", str(image), *plusargs], workdir / "test_mode.log")

    # figures
    for line in output.splitlines():
        if line.startswith(("FAIL", "case")):
            print(line, file=sys.stderr)
    found = figures(output)
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in {workdir / 'test_mode.log'}")
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"test_mode: {error}", file=sys.stderr)
        sys.exit(1)
