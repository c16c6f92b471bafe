#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_phases.py : plot the four LO phases of a run
# ---------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from gabrix import waveform

PHASES = ["lo_i", "lo_q", "lo_ib", "lo_qb"]
WINDOW_NS = 4.0

if len(sys.argv) != 3:
    sys.exit("usage: plot_phases.py WAVES.dat OUT.png")

waves = waveform.read(sys.argv[1])
time_ns = waves.time * 1e9
shown = time_ns >= time_ns[-1] - WINDOW_NS

figure, axes = plt.subplots(len(PHASES), 1, sharex=True, figsize=(6, 4))
for axis, name in zip(axes, PHASES):
    axis.plot(time_ns[shown], waves[name][shown], linewidth=1)
    axis.set_ylabel(name)
axes[-1].set_xlabel("time (ns)")
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=100)
