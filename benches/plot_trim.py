#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_trim.py : ring frequency against trim code at every corner
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from gabrix import front
from gabrix.ngspice import figures

CORNERS   = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
TARGET_GHZ = 3.6

if len(sys.argv) != 3:
    sys.exit("usage: plot_trim.py TRIM_RUNS OUT.png (TRIM_RUNS holds one folder a corner)")

runs = Path(sys.argv[1])
figure, axis = plt.subplots(figsize=(6, 3.6))
for corner in CORNERS:
    log = runs / corner / "command.log"
    if not log.is_file():
        sys.exit(f"plot_trim: missing {log}")
    found = figures(log.read_text())
    names = [f"fcode_{code}_ghz" for code in range(front.CODES)]
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"plot_trim: {log} lacks {missing[0]}")
    axis.plot(range(front.CODES), [found[name] / front.LO_PER_RING * 1e3 for name in names],
              marker=".", linewidth=1, label=corner)

axis.axhline(TARGET_GHZ / front.LO_PER_RING * 1e3, color="black", linewidth=0.8, linestyle="--")
axis.set_xlabel("trim code")
axis.set_ylabel("LO frequency (MHz)")
axis.legend(fontsize=8, ncol=5, loc="upper center", bbox_to_anchor=(0.5, 1.18))
axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=100)
