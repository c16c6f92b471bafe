#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py : model fit and its frequency against the transistors
# ---------------------------------------------------------------------------
import subprocess
import sys

import lo  # the whole-generator deck of the lo bench
from gabrix import front, measure, model_fit, waveform
from gabrix.ngspice import SimulationError, Simulator, environment, figures

# Codes 8 and 23 use disjoint sets of legs that together make up all five.
# A leg of the wrong weight then moves a and b, and the law misses at the
# codes that use the legs in other proportions.
FIT_CODES     = (8, 23)
SUPPLY_STEP_V = 0.03
TEMP_STEP_C   = 15.0

SETTLE_NS     = 35.0
CYCLES        = 8
FREQUENCY_TOL = 1e-6

MODEL_FIGURES = ("model_freq_hz", "model_startup_ns", "model_phase_error_deg",
                 "model_wrong_sequences")
MODEL_SOURCES = [front.ROOT / "model" / "gabrix_model.sv",
                 front.ROOT / "model" / "gabrix_model_tb.sv"]


# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

def ring_period_ps(simulator, code, vdd, temp, label):
    """Settled ring period of bias, ring and restorer at a supply and temperature.

    The corner header sets vdd and the temperature first, and the .param and
    .temp lines of the deck override them.
    """
    period = front.ring_period(simulator, f"model_{label}_code{code:02d}", code, vdd,
                               front.SETTLED_NS, f".param vdd={vdd}\n.temp {temp}\n")
    return 1e12 * period


def inward(value, middle, step):
    """A step towards the middle of the range, so it stays inside it."""
    return step if value <= middle else -step


# ---------------------------------------------------------------------------
# Whole circuit
# ---------------------------------------------------------------------------

def transistor_run(simulator, code, lo_hz):
    """Settled I frequency, first LO edge after release and Q lag error."""
    lo_period_ns = 1e9 / lo_hz
    stop_ns = lo.RELEASE_NS + SETTLE_NS + (CYCLES + 1) * lo_period_ns
    simulator.run(f"model_whole_code{code:02d}", lo.whole_circuit(code, stop_ns))

    waves = waveform.read(simulator.workdir / "lo.dat")
    level = simulator.vdd / 2
    release = 1e-9 * lo.RELEASE_NS
    start = 1e-9 * (stop_ns - (CYCLES + 0.5) * lo_period_ns)

    first_edges = measure.edges_after(waves.time, waves["lo_i"], level, release, "fall")
    if first_edges.size == 0:
        raise measure.MeasureError("lo_i never falls after release")
    lag = measure.phase_lag_deg(waves.time, waves["lo_i"], waves["lo_q"], level, start)
    return {
        "freq_hz":         measure.frequency(waves.time, waves["lo_i"], level, start),
        "startup_ns":      1e9 * (first_edges[0] - release),
        "phase_error_deg": lag - 90.0,
    }


# ---------------------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------------------

def model_run(workdir, parameter_file, code):
    binary = workdir / "gabrix_model.vvp"
    log = workdir / "model_icarus.log"
    steps = [["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in MODEL_SOURCES],
             ["vvp", "-n", str(binary), f"+params={parameter_file}", f"+code={code}"]]
    output = ""
    for command in steps:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output += result.stdout
        log.write_text(output)
        if result.returncode != 0 or "FATAL" in result.stdout:
            raise SimulationError(f"{command[0]} exit {result.returncode}, see {log}")

    found = figures(output)
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not printed, see {log}")
    if found["model_wrong_sequences"] != 0:
        raise SimulationError(f"the model shows a wrong sequence, see {log}")
    return found


# ---------------------------------------------------------------------------
# Fit, pick, compare
# ---------------------------------------------------------------------------

def main():
    simulator = Simulator()
    vdd = simulator.vdd
    temp = float(environment("SIGNOFF_TEMP"))
    supply_step = inward(vdd, 1.2, SUPPLY_STEP_V)
    temp_step = inward(temp, 27.0, TEMP_STEP_C)

    # block fit
    law = front.trim_law()
    currents = [front.trim_current_ua(code, law) for code in FIT_CODES]
    corner = [ring_period_ps(simulator, c, vdd, temp, "corner") for c in FIT_CODES]
    supply = [ring_period_ps(simulator, c, vdd + supply_step, temp, "supply") for c in FIT_CODES]
    heated = [ring_period_ps(simulator, c, vdd, temp + temp_step, "temp") for c in FIT_CODES]
    parameters = model_fit.fit_model(currents, corner, supply, heated, vdd, temp,
                                     supply_step, temp_step)
    parameters.update(vdd=vdd, temp=temp, trim_base=law["trim_base"],
                      trim_lsb_ua=law["trim_lsb_ua"])

    # code nearest 900 MHz on the model, the top code where out of reach
    code = model_fit.nearest_code(parameters, lo.LO_TARGET_HZ)
    predicted_hz = model_fit.lo_frequency_hz(parameters, code)

    # whole circuit on transistors, which also gives the start-up delay and
    # the phase error that the model adds
    transistor = transistor_run(simulator, code, predicted_hz)
    parameters.update(startup_ns=transistor["startup_ns"],
                      phase_error_deg=transistor["phase_error_deg"])
    parameter_file = simulator.workdir / "gabrix_model.param"
    model_fit.write_parameters(parameter_file, parameters,
                               f"gabrix_model parameters at {environment('SIGNOFF_CORNER')}, "
                               "written by benches/model.py")

    model = model_run(simulator.workdir, parameter_file, code)
    model_hz = model["model_freq_hz"]
    if abs(model_hz / predicted_hz - 1) > FREQUENCY_TOL:
        raise SimulationError(f"the model runs at {model_hz:.6e} Hz, its law gives "
                              f"{predicted_hz:.6e} Hz")

    for name in model_fit.PARAMETERS[:6]:
        print(f"{name} = {parameters[name]:.6g}")
    for code_fit, period in zip(FIT_CODES, corner):
        print(f"ring_period_code{code_fit:02d}_ps = {period:.4f}")
    print(f"trim_code = {code}")
    print(f"model_freq_mhz = {model_hz / 1e6:.4f}")
    print(f"transistor_freq_mhz = {transistor['freq_hz'] / 1e6:.4f}")
    print(f"transistor_startup_ns = {transistor['startup_ns']:.4f}")
    print(f"transistor_phase_error_deg = {transistor['phase_error_deg']:.4f}")
    print(f"model_startup_ns = {model['model_startup_ns']:.4f}")
    print(f"model_phase_error_deg = {model['model_phase_error_deg']:.4f}")
    print(f"freq_error_pct = {abs(model_hz / transistor['freq_hz'] - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model_fit.FitError, waveform.WaveformError,
            measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
