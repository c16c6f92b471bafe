#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_absent_reference.py : restart after a lost reference and a pd cycle
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from gabrix import measure, waveform

VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

try:
    waves = waveform.read(Path(os.environ["SIGNOFF_DIR"]) / "absent.dat")
    level = VDD / 2.0
    releases = measure.crossings(waves.time, waves["pd"], level, "fall")
    if releases.size != 2:
        raise measure.MeasureError(f"pd falls {releases.size} times, 2 expected")
    raises = measure.edges_after(waves.time, waves["pd"], level, releases[0], "rise")
    if raises.size != 1:
        raise measure.MeasureError(f"pd rises {raises.size} times after release, 1 expected")

    # state that the lost reference leaves just before pd rises
    held = np.array([np.interp(raises[0] - 1e-9, waves.time, waves[name])
                     for name in measure.PHASES])
    restart = measure.startup_figures(waves, VDD, releases[1])
except (KeyError, waveform.WaveformError, measure.MeasureError) as error:
    print(f"post_absent_reference: {error}", file=sys.stderr)
    sys.exit(1)

print(f"phases_high_before_pd = {int(np.sum(held > level))}")
print(f"restart_ns = {restart['startup_ns']:.3f}")
print(f"restart_wrong_sequences = {restart['wrong_sequences']}")
