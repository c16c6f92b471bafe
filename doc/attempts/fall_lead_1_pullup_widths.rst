====================================================================
Fall lead over skewed process, attempt 1: wider rising-path pull-ups
====================================================================

1. Change
=========

The fall-to-rise lead comes from stages where the falling path uses an NMOS
and the rising path a PMOS. On a scratch copy of the tree the rising path's
pull-ups were widened, so that more of its delay sits in NMOS-driven stages,
and the falling path's stages were then resized to win back the gap. The
topology, the device count and the fingers stayed as drawn, so the layout
script followed the sizes. The best trial took the four split Q pull-ups of
the flop from 1.0 to 1.3 um, the driver's MP1 from 2.4 to 3.6 um, MN2 from
3.0 to 3.75 um, its six split second-stage pull-ups from 0.57 to 0.86 um and
its four split output pull-ups from 3.7 to 5.0 um.

2. Run
======

Scratch decks of the extracted core with the device widths scaled and the
delay of each stage measured, then the core bench of sweeps/crossings.toml
on the extracted core of the trial (`make layout` in the copy), with the
bench clock at 4.14 GHz, or 3.8 GHz at fs_hot_low. The copy's layout passed
DRC and LVS of gabrix_core.

3. Figures
==========

Gaps in ps, duty in % (core, extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap, as built
     - Duty, as built
     - Gap, trial
     - Duty, trial
   * - tt
     - 8.40
     - 24.12 to 24.14
     - 0.68
     - 24.92 to 24.94
   * - fs_hot_low
     - 28.19
     - 22.32
     - 14.61
     - 23.60 to 23.62
   * - sf_cold_high
     - -0.41
     - 25.05
     - -4.66
     - 25.48 to 25.49
   * - ff_cold
     - not run
     - not run
     - -0.99
     - 25.10 to 25.11

From sf_cold_high to fs_hot_low the NMOS-driven stages slow by 1.45 times
and the PMOS-driven ones by 1.87 times, while the slave's rise through its
transmission gate slows by only 1.18 times, so the falling path behaves as
four NMOS-like stages and two PMOS ones. Widening the rising path's
pull-ups cut the spread of the gap between those two crossings from 28.6 ps
to -6.5 ps but took about 45 ps of gap, and each ps of gap won back cost
about 0.6 ps of spread again. The trial sits at a spread of 19.3 ps, where
both extremes need about 12 ps or less. The falling path's NMOS, the one
lever that raises the gap and cuts the spread together, cannot grow in the
drawn rows: the diffusion rules cap the NMOS fingers at 1.7 um in the flop
and 1.875 um in the driver, both in use, and MN2 at 4.0 um and MNQ at
3.6 um failed DRC. A smaller master inverter NMOS raised the tt gap but lost
the token at fs_hot_low. The core's current grew by 5.4%.

4. Result
=========

Not kept. The trial meets the duty at fs_hot_low but leaves 0.7 ps of gap
at tt and overlaps at ff_cold and sf_cold_high. As built, the extracted
core also overlaps at sf_cold_high by 0.41 ps with a duty of 25.05%. The
next attempt needs more fingers on the falling path's NMOS (MNQ, MN2 and
MN4), which the layout script must draw.
