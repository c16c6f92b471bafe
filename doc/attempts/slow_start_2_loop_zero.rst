=================================================================
Slow-corner start-up over mismatch, attempt 2: a zero in the loop
=================================================================

1. Change
=========

Attempt 1 with a poly resistor of about 200 kOhm in series with the 75 fF
integrator capacitor, a zero near 10 MHz, so that the fast loop of attempt
1 keeps more phase where the chain from the stage output to clk has a duty
gain of 5 to 10.

2. Run
======

Scratch decks of bias, ring, restorer and wake from release at ss_cold for
four of the samples that failed in attempt 1, then
``signoff sim sweeps/startup_mismatch_slow.toml startup --corner ss_cold``
(20 samples, code 31, extracted core), run folder build/sms_z1.

3. Figures
==========

In the scratch decks the four samples settled within 1 to 2 points of 50%,
one of them with a single swing to 98% near 71 ns. In the sweep 15 of 20
samples start, in 34.5 to 40.8 ns, with no wrong sequence. In samples 2,
16, 17 and 20 the gate never opens, because the restorer's clock stops,
and sample 19 starts its count but its clk duty falls to 1 to 26%.

4. Result
=========

Not kept. The zero helps the small-signal loop, but the failures come from
the chain, which stops passing pulses when its input moves a few points
from 50%, and a stronger loop drives it there more often.
