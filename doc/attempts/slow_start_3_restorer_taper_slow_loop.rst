=============================================================================
Slow-corner start-up over mismatch, attempt 3: restorer taper, loop as before
=============================================================================

1. Change
=========

The taper, the balanced clock loads and the resized clock gate of attempt
1, with the duty integrator kept at its 300 fF. This is the form that the
project keeps, with two clamps added afterwards that hold the release
divider in power-down and are off while it runs.

2. Run
======

``signoff sim sweeps/startup_mismatch_slow.toml startup --corner ss_cold``
and the same at ss_hot (20 samples each, code 31, extracted core), run
folders build/sms_c300 and build/sms_c300_hot, then scratch decks of bias,
ring, restorer and wake from release at ss_cold for the two samples that
fail, released as the startup bench releases them.

3. Figures
==========

The samples that start and their start-up times are listed below, with no
wrong sequence in any sample.

========  ==============  ==============  ===================
Corner    Before          Attempt 3       Start-up, attempt 3
========  ==============  ==============  ===================
ss_cold   8 of 20         18 of 20        33.8 to 52.8 ns
ss_hot    12 of 20        18 of 20        31.7 to 34.2 ns
========  ==============  ==============  ===================

The gate clk duty of the samples that start spreads from 46.3 to 59.9%,
and the register clock from 45.1 to 61.8%. Samples 2 and 17 fail at both
corners. At ss_cold their restorer clock stops for 55 to 75 ns and the
gate never opens within the run. The scratch decks show why: the stage
output x keeps its 50% duty through the self-bias loop, but the first
squaring inverter y gives 58.8% (sample 2) and 44.1% (sample 17) against
49.3% in a sample that starts, and the next two stages multiply that
offset until v stops switching. The ring tap's duty in those two samples is
34.7% and 66.1% against 51.0%, so the shape of x, and with it the point
where y slices it, moves with the mismatch of the tap's 0.44/0.22 um first
inverter on the slow ring node.

4. Result
=========

Kept, with samples 2 and 17 unmet at ss_cold and ss_hot. A next attempt
must take the ring tap's duty spread out before y, with a larger tap
inverter (which loads the ring and moves the trim) or a second self-biased
stage, rather than a faster duty loop.
