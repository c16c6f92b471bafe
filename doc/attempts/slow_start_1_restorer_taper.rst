========================================================================
Slow-corner start-up over mismatch, attempt 1: restorer taper, fast loop
========================================================================

1. Change
=========

The restorer's clk and clkb drivers (2.5/1.25 um) drove the whole wake
block, about 15 um of gate on each clock, and gave edges of 93 to 126 ps
at ss_cold, code 31, where a half period is 183 ps. Four inverters now
taper the stage output (y, w, v and z, fanout two) into 8/4 um drivers,
the release counter's divider takes clkb so that clk and clkb carry about
equal loads, and the clock gate was resized (nand 4/4/6 um, output 4/9 um)
so that clk_reg follows clk within half a point. The duty integrator's
capacitor was cut from 300 to 75 fF, four times the gain and slew.

2. Run
======

``signoff sim sweeps/startup_mismatch_slow.toml startup --corner ss_cold``
(20 samples, code 31, extracted core), run folder build/sms_r6b, and
restorer_loop at ss_cold on the same tree.

3. Figures
==========

16 of 20 samples start, in 33.8 to 37.0 ns, with no wrong sequence (was 8
of 20 before the change). The gate clk duty of the samples that start
spreads from 46.8 to 56.6%. Samples 2, 16, 17 and 20 fail: in 2, 16 and 20
the clk duty swings between about 20 and 70% with a period near 25 ns, and
in 17 the clock stops for tens of nanoseconds. The duty loop's margin at
ss_cold is 64.8 degrees (restorer_loop, ring input).

4. Result
=========

Not kept as it stands. The taper and the clock gate remove most of the
failures, but the faster integrator swings the duty in the samples whose
chain gain is highest, a large-signal cycle that the small-signal margin
does not show.
