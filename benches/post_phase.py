#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_phase.py : I-to-Q phase error and signed skew of the phase bench
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from gabrix import measure, waveform

CYCLES = 10
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

try:
    waves = waveform.read(Path(os.environ["SIGNOFF_DIR"]) / "lo.dat")
    rises = measure.crossings(waves.time, waves["lo_i"], VDD / 2, "rise")
    if len(rises) < CYCLES + 1:
        raise measure.MeasureError(f"{len(rises)} I edges, {CYCLES + 1} needed")
    start = rises[-(CYCLES + 1)] - 1e-12
    skew = measure.phase_lag_deg(waves.time, waves["lo_i"], waves["lo_q"],
                                 VDD / 2, start) - 90.0
    error = abs(skew)
except (KeyError, waveform.WaveformError, measure.MeasureError) as problem:
    print(f"post_phase: {problem}", file=sys.stderr)
    sys.exit(1)

print(f"phase_error_deg = {error:.4f}")
# signed I-to-Q skew, Q late positive, for the sigma over mismatch samples
print(f"phase_skew_deg = {skew:.4f}")
