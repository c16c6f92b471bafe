#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_startup.py : start-up time, wrong sequences and clock duties
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from gabrix import measure, waveform

VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

try:
    waves = waveform.read(Path(os.environ["SIGNOFF_DIR"]) / "startup.dat")
    release = measure.release_time(waves.time, waves["pd"], VDD)
    phases = [waves[name] for name in measure.PHASES]
    enable = waves["xdut.xwake.enable"]
    clocks = (("gate_clk", waves["xdut.clk"], measure.GATE_PERIODS),
              ("reg_clk", waves["xdut.xcore.clk_reg"], None))
except (KeyError, waveform.WaveformError, measure.MeasureError) as error:
    print(f"post_startup: {error}", file=sys.stderr)
    sys.exit(1)

print(f"wrong_sequences = {measure.wrong_sequences(waves.time, phases, VDD / 2, release)}")

# Each figure that can be read is printed, and a run that has no gate
# opening or never settles to a good sequence fails after them.
failed = False
for name, clock, periods in clocks:
    try:
        low, high = measure.gate_duty(waves.time, clock, enable, VDD, periods)
    except measure.MeasureError as error:
        print(f"post_startup: {name}: {error}", file=sys.stderr)
        failed = True
        continue
    print(f"{name}_duty_min_pct = {low:.2f}")
    print(f"{name}_duty_max_pct = {high:.2f}")

try:
    figures = measure.startup_figures(waves, VDD, release)
    print(f"startup_ns = {figures['startup_ns']:.3f}")
except measure.MeasureError as error:
    print(f"post_startup: {error}", file=sys.stderr)
    failed = True

sys.exit(1 if failed else 0)
