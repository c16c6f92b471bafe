#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_startup.py : start-up time and wrong sequences
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from gabrix import measure, waveform

RELEASE_S = 2e-9
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

try:
    waves = waveform.read(Path(os.environ["SIGNOFF_DIR"]) / "startup.dat")
    figures = measure.startup_figures(waves, VDD, RELEASE_S)
except (KeyError, waveform.WaveformError, measure.MeasureError) as error:
    print(f"post_startup: {error}", file=sys.stderr)
    sys.exit(1)

print(f"startup_ns = {figures['startup_ns']:.3f}")
print(f"wrong_sequences = {figures['wrong_sequences']}")
