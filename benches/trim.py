#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py : ring frequency at every trim code
# ---------------------------------------------------------------------------
import sys

import numpy as np

from gabrix import front
from gabrix.ngspice import SimulationError, Simulator

TARGET_HZ = 3.6e9


def main():
    simulator = Simulator()
    frequency = np.array([front.ring_frequency(simulator, code)
                          for code in range(front.CODES)])

    # steps and span
    steps = 100 * np.abs(np.diff(frequency)) / np.minimum(frequency[:-1], frequency[1:])

    # period = a/I + b over the nominal trim law of benches/trim_law.param
    law = front.trim_law()
    current_ua = front.trim_current_ua(np.arange(front.CODES), law)
    slope, intercept = np.polyfit(1 / current_ua, 1e12 / frequency, 1)

    for code, value in enumerate(frequency):
        print(f"fcode_{code}_ghz = {value / 1e9:.5f}")
    print(f"step_max_pct = {steps.max():.4f}")
    print(f"a_ps_ua = {slope:.2f}")
    print(f"b_ps = {intercept:.2f}")
    print(f"code_span_ratio = {frequency[-1] / frequency[0]:.4f}")
    print(f"f_min_ghz = {frequency.min() / 1e9:.5f}")
    print(f"f_max_ghz = {frequency.max() / 1e9:.5f}")
    print(f"target_error_pct = {100 * np.min(np.abs(frequency / TARGET_HZ - 1)):.4f}")
    print(f"target_code = {int(np.argmin(np.abs(frequency / TARGET_HZ - 1)))}")
    print(f"trim_base = {law['trim_base']:g}")
    print(f"trim_lsb_ua = {law['trim_lsb_ua']:.5f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
