# ---------------------------------------------------------------------------
# test_model_fit.py : model law fit on synthetic ring periods
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gabrix.model_fit import (
    PARAMETERS, FitError, fit_law, fit_model, lo_frequency_hz, nearest_code,
    write_parameters)

ROOT = Path(__file__).resolve().parents[1]

A_PS_UA = 2000.0
B_PS    = 150.0
LSB_UA  = 0.5
BASE    = 32
CODES   = np.array([8, 23])
CURRENT = (BASE + CODES) * LSB_UA

# Unequal coefficients of a and b, of both signs, so a swap shows
A_VDD, B_VDD   = -0.60, 0.25
A_TEMP, B_TEMP = 2.0e-3, -1.0e-3
VDD, TEMP      = 1.08, 85.0
DV, DT         = 0.03, -15.0


def periods(a, b, current=CURRENT):
    return a / current + b


def parameters(**changes):
    values = dict(a_ps_ua=A_PS_UA, a_vdd=A_VDD, a_temp=A_TEMP,
                  b_ps=B_PS, b_vdd=B_VDD, b_temp=B_TEMP,
                  vdd0=VDD, temp0=TEMP, vdd=VDD, temp=TEMP,
                  trim_base=BASE, trim_lsb_ua=LSB_UA,
                  startup_ns=25.0, phase_error_deg=0.5)
    values.update(changes)
    return values


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_law_recovers_a_and_b():
    a, b = fit_law(CURRENT, periods(A_PS_UA, B_PS))
    assert a == pytest.approx(A_PS_UA, rel=1e-12)
    assert b == pytest.approx(B_PS, rel=1e-12)


def test_law_is_least_squares_over_more_codes():
    current = (BASE + np.array([0, 8, 16, 31])) * LSB_UA
    a, b = fit_law(current, periods(A_PS_UA, B_PS, current))
    assert (a, b) == pytest.approx((A_PS_UA, B_PS), rel=1e-12)


def test_model_recovers_coefficients():
    corner = periods(A_PS_UA, B_PS)
    supply = periods(A_PS_UA * (1 + A_VDD * DV), B_PS * (1 + B_VDD * DV))
    heated = periods(A_PS_UA * (1 + A_TEMP * DT), B_PS * (1 + B_TEMP * DT))
    fitted = fit_model(CURRENT, corner, supply, heated, VDD, TEMP, DV, DT)
    assert fitted["a_ps_ua"] == pytest.approx(A_PS_UA, rel=1e-9)
    assert fitted["b_ps"] == pytest.approx(B_PS, rel=1e-9)
    assert fitted["a_vdd"] == pytest.approx(A_VDD, rel=1e-6)
    assert fitted["b_vdd"] == pytest.approx(B_VDD, rel=1e-6)
    assert fitted["a_temp"] == pytest.approx(A_TEMP, rel=1e-6)
    assert fitted["b_temp"] == pytest.approx(B_TEMP, rel=1e-6)
    assert (fitted["vdd0"], fitted["temp0"]) == (VDD, TEMP)


def test_frequency_law():
    # code 8: 20 uA, ring 100 + 150 ps, LO 1 GHz
    assert lo_frequency_hz(parameters(), 8) == pytest.approx(1e9, rel=1e-12)

    # 0.1 V up: a and b scaled by 0.94 and 1.025, ring 94 + 153.75 ps
    assert lo_frequency_hz(parameters(vdd=VDD + 0.1), 8) == pytest.approx(
        1e12 / (4 * 247.75), rel=1e-12)


def test_nearest_code_and_ends():
    table = {code: lo_frequency_hz(parameters(), code) for code in range(32)}
    assert nearest_code(parameters(), table[17] * 1.0001) == 17
    assert nearest_code(parameters(), table[17] * 0.9999) == 17
    assert nearest_code(parameters(), 10 * table[31]) == 31
    assert nearest_code(parameters(), 0.1 * table[0]) == 0


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.param"
    write_parameters(path, parameters(), "synthetic")
    lines = [line.split() for line in path.read_text().splitlines()
             if not line.startswith("#")]
    assert [name for name, _ in lines] == list(PARAMETERS)
    assert {name: float(value) for name, value in lines} == pytest.approx(parameters())


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("currents, values", [
    ([16.0, 20.0], [250.0]),                 # one period missing
    ([16.0], [275.0]),                       # one code only
    ([16.0, 16.0], [275.0, 275.0]),          # one current twice
    ([16.0, 20.0], [275.0, float("nan")]),   # not finite
    ([16.0, 20.0], [275.0, "2.5e2x"]),       # garbled number
    ([16.0, 20.0], [-275.0, 250.0]),         # negative period
    ([16.0, 20.0], [250.0, 275.0]),          # period rises with current
])
def test_bad_input_fails(currents, values):
    with pytest.raises(FitError):
        fit_law(currents, values)


def test_missing_parameter_fails(tmp_path):
    values = parameters()
    del values["b_temp"]
    with pytest.raises(FitError):
        write_parameters(tmp_path / "model.param", values, "synthetic")


# ---------------------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------------------

def run_model(tmp_path, parameter_lines, *plusargs):
    path = tmp_path / "model.param"
    path.write_text("\n".join(parameter_lines) + "\n")
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "model" / "gabrix_model.sv"),
                    str(ROOT / "model" / "gabrix_model_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+params={path}", *plusargs],
                          capture_output=True, text=True)


def test_model_runs_its_law(tmp_path):
    write_parameters(tmp_path / "written.param", parameters(), "synthetic")
    result = run_model(tmp_path, (tmp_path / "written.param").read_text().splitlines(),
                       "+code=8")
    assert result.returncode == 0, result.stdout
    found = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(found["model_freq_hz"]) == pytest.approx(1e9, rel=1e-6)
    assert float(found["model_startup_ns"]) == pytest.approx(25.0, abs=1e-5)
    assert float(found["model_phase_error_deg"]) == pytest.approx(0.5, abs=1e-4)
    assert float(found["model_duty_pct"]) == pytest.approx(25.0, abs=1e-4)
    assert int(found["model_wrong_sequences"]) == 0


def test_model_plusarg_overrides_file(tmp_path):
    write_parameters(tmp_path / "written.param", parameters(), "synthetic")
    result = run_model(tmp_path, (tmp_path / "written.param").read_text().splitlines(),
                       "+code=8", "+b_ps=50")
    found = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(found["model_freq_hz"]) == pytest.approx(1e12 / (4 * 150.0), rel=1e-6)


@pytest.mark.parametrize("change", ["drop", "garble"])
def test_model_stops_on_bad_parameter(tmp_path, change):
    write_parameters(tmp_path / "written.param", parameters(), "synthetic")
    lines = (tmp_path / "written.param").read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("a_ps_ua"))
    if change == "drop":
        del lines[index]
    else:
        lines[index] = "a_ps_ua  2.0e3x"
    result = run_model(tmp_path, lines, "+code=8")
    assert result.returncode != 0
    assert "a_ps_ua" in result.stdout
