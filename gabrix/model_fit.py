# ---------------------------------------------------------------------------
# model_fit.py : ring period law fit for the real-number model
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from .front import CODES, LO_PER_RING

# Order of the parameter file, which model/gabrix_model.sv reads by name
PARAMETERS = ("a_ps_ua", "a_vdd", "a_temp", "b_ps", "b_vdd", "b_temp",
              "vdd0", "temp0", "vdd", "temp", "trim_base", "trim_lsb_ua",
              "startup_ns", "phase_error_deg")


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Law fit
# ---------------------------------------------------------------------------

def finite_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1:
        raise FitError(f"{name} has shape {array.shape}, it must be one list")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def fit_law(currents_ua, periods_ps):
    """Least-squares a and b of period = a/I + b, in ps uA and ps.

    The period must fall as the current rises, so a must be positive.
    """
    current = finite_array("currents", currents_ua)
    period = finite_array("periods", periods_ps)
    if current.size != period.size:
        raise FitError(f"{current.size} currents and {period.size} periods")
    if np.any(current <= 0) or np.any(period <= 0):
        raise FitError("currents and periods must be positive")
    if np.unique(current).size < 2:
        raise FitError("at least two different currents are needed")

    matrix = np.column_stack([1.0 / current, np.ones_like(current)])
    (a, b), *_ = np.linalg.lstsq(matrix, period, rcond=None)
    if a <= 0:
        raise FitError(f"a = {a:.4g} ps uA, the period does not fall with current")
    return float(a), float(b)


def coefficient(value, reference, step):
    """Relative change per unit of a linear coefficient, (value/reference - 1)/step."""
    if step == 0:
        raise FitError("a supply or temperature step of zero")
    return (value / reference - 1.0) / step


def fit_model(currents_ua, corner, supply, temperature, vdd, temp,
              supply_step_v, temp_step_c):
    """Model parameters from ring periods at the corner and at two steps.

    corner, supply and temperature are the ring periods in ps at the same
    currents, at the corner, at vdd + supply_step_v and at temp + temp_step_c.
    """
    a0, b0 = fit_law(currents_ua, corner)
    a_supply, b_supply = fit_law(currents_ua, supply)
    a_hot, b_hot = fit_law(currents_ua, temperature)
    return {
        "a_ps_ua": a0,
        "a_vdd":   coefficient(a_supply, a0, supply_step_v),
        "a_temp":  coefficient(a_hot, a0, temp_step_c),
        "b_ps":    b0,
        "b_vdd":   coefficient(b_supply, b0, supply_step_v),
        "b_temp":  coefficient(b_hot, b0, temp_step_c),
        "vdd0":    float(vdd),
        "temp0":   float(temp),
    }


# ---------------------------------------------------------------------------
# Model law, as model/gabrix_model.sv computes it
# ---------------------------------------------------------------------------

def ring_period_ps(parameters, code):
    p = parameters
    scale_a = 1 + p["a_vdd"] * (p["vdd"] - p["vdd0"]) + p["a_temp"] * (p["temp"] - p["temp0"])
    scale_b = 1 + p["b_vdd"] * (p["vdd"] - p["vdd0"]) + p["b_temp"] * (p["temp"] - p["temp0"])
    current = (p["trim_base"] + code) * p["trim_lsb_ua"]
    return p["a_ps_ua"] * scale_a / current + p["b_ps"] * scale_b


def lo_frequency_hz(parameters, code):
    return 1e12 / (LO_PER_RING * ring_period_ps(parameters, code))


def nearest_code(parameters, target_hz, codes=CODES):
    """Code whose model LO frequency is nearest the target.

    Where the target is out of reach this is an end code.
    """
    return min(range(codes),
               key=lambda code: abs(lo_frequency_hz(parameters, code) - target_hz))


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def write_parameters(path, parameters, title):
    """One 'name value' line per parameter, as the model reads them."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise FitError(f"{name} = {parameters[name]} is not finite")
    width = max(len(name) for name in PARAMETERS) + 2
    lines = [f"# {title}"]
    lines += [f"{name:<{width}}{parameters[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")
