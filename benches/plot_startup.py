#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_startup.py : LO phases and clocks from power-down release
# ---------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from gabrix import measure, waveform

SIGNALS   = ["pd", "xdut.clk", "xdut.xwake.enable", "lo_i", "lo_q", "lo_ib", "lo_qb"]
BEFORE_NS = 5.0
AFTER_NS  = 40.0

if len(sys.argv) != 3:
    sys.exit("usage: plot_startup.py STARTUP.dat OUT.png")

waves = waveform.read(sys.argv[1])
time_ns = waves.time * 1e9
vdd = float(max(waves["pd"]))
release_ns = 1e9 * measure.release_time(waves.time, waves["pd"], vdd)
shown = (time_ns >= release_ns - BEFORE_NS) & (time_ns <= release_ns + AFTER_NS)

figure, axes = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(6, 5))
for axis, name in zip(axes, SIGNALS):
    axis.plot(time_ns[shown] - release_ns, waves[name][shown], linewidth=0.8)
    axis.set_ylabel(name.split(".")[-1], rotation=0, ha="right", fontsize=8)
    axis.set_yticks([])
axes[-1].set_xlabel("time from pd release (ns)")
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=100)
