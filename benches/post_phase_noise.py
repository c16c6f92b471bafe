#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_phase_noise.py : LO phase noise at 1 MHz, an estimate
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

from gabrix.ngspice import figures

OFFSET_HZ = 1e6
RING_TO_LO = 4
STAGES = 3
NEEDED = ["current_a", "current_b", "current_p", "total_n", "total_p",
          "channel_n", "channel_p", "freq_a", "freq_b"]

log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
try:
    found = figures(log.read_text())
except OSError as error:
    sys.exit(f"post_phase_noise: {error}")
missing = [name for name in NEEDED if name not in found]
if missing:
    sys.exit(f"post_phase_noise: {', '.join(missing)} not in {log}")

# df/dI from two adjacent codes
current_a, current_b = abs(found["current_a"]), abs(found["current_b"])
gain = math.log(found["freq_b"] / found["freq_a"]) / math.log(current_b / current_a)

# relative current noise at the offset, 1/Hz
current_p = abs(found["current_p"])
channel_n = (found["channel_n"] / current_a) ** 2
channel_p = (found["channel_p"] / current_p) ** 2
bias_n = max(found["total_n"] ** 2 - found["channel_n"] ** 2, 0.0) / current_a ** 2
bias_p = max(found["total_p"] ** 2 - found["channel_p"] ** 2, 0.0) / current_p ** 2

# Each of the 2 x STAGES starving devices times one edge of the period. The
# bias noise is common to every stage and taken as correlated between the
# nmos and pmos lines, which bounds it from above.
edges = 2 * STAGES
ring_share = gain ** 2 * STAGES * (channel_n + channel_p) / edges ** 2
bias_share = (gain / 2) ** 2 * (math.sqrt(bias_n) + math.sqrt(bias_p)) ** 2


def lo_dbc(relative):
    ring_hz = found["freq_a"]
    phase = (ring_hz ** 2 * relative) / OFFSET_HZ ** 2 / RING_TO_LO ** 2
    return 10 * math.log10(phase / 2)


print(f"dlnf_dlni = {gain:.4f}")
print(f"pn_bias_dbc = {lo_dbc(bias_share):.2f}")
print(f"pn_ring_dbc = {lo_dbc(ring_share):.2f}")
print(f"pn_1mhz_dbc = {lo_dbc(bias_share + ring_share):.2f}")
