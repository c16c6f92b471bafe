#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_startup.py : start-up time, wrong sequences and gate clk duty
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from gabrix import measure, waveform

VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

try:
    waves = waveform.read(Path(os.environ["SIGNOFF_DIR"]) / "startup.dat")
    release = measure.release_time(waves.time, waves["pd"], VDD)
    figures = measure.startup_figures(waves, VDD, release)
    duty_low, duty_high = measure.gate_duty(
        waves.time, waves["xdut.clk"], waves["xdut.xwake.enable"], VDD)
except (KeyError, waveform.WaveformError, measure.MeasureError) as error:
    print(f"post_startup: {error}", file=sys.stderr)
    sys.exit(1)

print(f"startup_ns = {figures['startup_ns']:.3f}")
print(f"wrong_sequences = {figures['wrong_sequences']}")
print(f"gate_clk_duty_min_pct = {duty_low:.2f}")
print(f"gate_clk_duty_max_pct = {duty_high:.2f}")
