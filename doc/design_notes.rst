=====================
Gabrix design notes
=====================

1. First build
=============

Each failure met while the blocks were designed is noted here with its cause
and its fix. The run that showed it is named as bench and corner, and every
figure is from the schematic with estimated wire loads.

1.1 Bench and measurement
-------------------------

Trim search biased by bias settling
   The lo bench at tt chose code 26 from a search that measured the ring 1 ns
   after its release, and the whole generator then ran at 907.9 MHz, 0.87%
   fast. The ring frequency at code 26 rises from 901.5 MHz (LO) 1 ns after
   the ring starts to 903.4 MHz at 4 ns and 904.8 MHz from 10 ns on, because
   the running ring loads the bias lines and the iref pin settles slowly.
   The search now measures 10 ns after the ring starts. The trim bench keeps
   the 1 ns run-in, since a common offset of 0.4% does not change the steps.

Initial conditions on subcircuit nodes ignored
   ``.ic v(xring.n1)=0`` was reported as a non-existent node, so a ring that
   was meant to start from a held state sat at its metastable point for up to
   4.8 ns. The trim decks now start the bias and restorer at their operating
   point and release only the ring from its power-down clamp.

Restorer slow to full swing
   With the bias settled, the restorer still needs about 4 ns at tt before
   clk swings rail to rail, because its self-bias point must move through the
   feedback resistor. Ring periods in the trim decks are therefore taken on
   the ring node n1, which carries the same period.

1.2 Ring and trim
-----------------

Fully-on ring too slow, attempt 1
   Inverters of 0.5/1 um with 8x starving devices reached only 4.2 GHz fully
   on at tt (ring_sweep, tt), against the 8 GHz of the budget. The fixed tap
   and clamp loads were a large share of each node. The inverters were
   widened to 2/4 um, with starving devices of 16/32 um.

Fully-on ring too slow, attempt 2
   With 2/4 um inverters the ring reaches 6.30 GHz fully on at tt, 4.02 GHz at
   ss_hot and ss_cold and 9.37 GHz at ff_cold (ring_sweep). An unloaded plain
   ring of three inverters reaches only about 6.4 GHz at tt and 4.0 GHz at
   ss_hot in this kit, so the budget of 5.5 GHz at ss_hot cannot be met by an
   inverter ring at all. At ss_hot the intrinsic part b is 227 ps of the
   278 ps period, and a leg current of about 106 uA is needed (114 uA at
   ss_cold) against 22.4 uA at ff_hot. A 5-bit binary trim with steps under 2%
   spans about 2:1, so the ring cannot be trimmed to 3.6 GHz at the slow
   corners. This stays open (trim_error at ss_hot and ss_cold).

Trim reach at the slow corners, attempt 3
   Three changes were simulated against the slow corners. An inverter PMOS
   of 3 um (P/N of 1.5) raised the fully-on ring to 4.08 GHz at ss_hot and
   3.29 GHz at 70 uA, and starving devices of 12 times the inverter width gave
   4.14 GHz and 3.49 GHz (ring_sweep at ss_hot and ff_cold, scratch copies).
   Both left the needed current ratio between ss_hot and ff_cold at 4.7:1,
   since they gain at the slow corners by the same factor as at the fast ones.
   Long-length output diodes, which correct the replica error of the next
   note, gave 1.93 to 2.71 GHz at ss_hot (24.6% short of 3.6 GHz) and cut the
   excess at ff_hot code 0 from 12.6% to 6.2% (trim at tt, ff_hot, ss_hot),
   but put tt at code 30 and were not kept. By the a and b fits, steps under
   2% at ff_hot code 0 need N of at least 29, which caps the top current near
   46 uA, 2.92 GHz at ss_hot. Reaching ss_hot would need N of 8 or less and
   steps of about 7%. Only a starving current that tracks the process corner
   by about 4.5:1 can close the gap, and none was built. The best figures are
   in the pending list.

Trim range set for the fast corners
   The base leg was lowered from 38 to N = 32 LSB of 0.667 uA, a span of 21.3
   to 42 uA, so that the fast corners and tt lie inside the range with steps
   under 2%. tt then trims at code 26 (trim, tt).

Fast silicon at low supply
   The second review feared that fast silicon at 1.08 V would be fast at code
   0. The ring sweep shows the opposite, because a does not fall and b rises
   at the low supply: ff_cold at 1.08 V needs 41 uA and ff_hot at 1.08 V needs
   33 uA, both inside the range (ring_sweep at ff_cold and ff_hot with
   vdd = 1.08). The case is kept as the row trim_reach_fast_low_supply.

1.3 Bias
--------

Kick cancellation on the gate line over-cancelled
   A MIM capacitor from the mirror gate line to the inverted pd pulled the
   gate down by 200 mV at release and delayed start-up to about 8 ns
   (bias_release, tt). The slow error was on the iref pin, kicked by about
   12 mV and relaxing through the 10 MOhm and 1 pF of the source with about
   20 ns. The capacitors were moved to the iref pin, one per large leg,
   driven by the leg enables, which brought settling at tt from 22 ns to 6 ns.

Mirror output moved with corner
   The leg current varied from -13% to +27% across corners, because the
   reference cascode, biased from the iref pin one resistor drop above the
   mirror gate, went toward triode at ff_hot. The rhigh resistor that sets the
   drop spread 2.2:1 over the corners (9.6 to 21.1 kOhm), which put the pin at
   0.34 V at ff_hot. An rppd resistor of about 24 kOhm and mirror units of
   0.3/0.6 um bring the leg error to -1.1% to +2.5% over the five corners, with
   the pin between 0.46 and 0.71 V (bias_release at every corner).

Kick capacitors too small after the resistor change
   The larger drop doubled the time constant of the iref pin, about 28 ns with
   the bench's 1 pF, and the first capacitor scale gave 11 to 24 ns of
   settling. The base-leg and binary-leg capacitors were sized apart from the
   pin error 1 to 2 ns after release, which gives 6 to 7 ns at every corner
   (bias_release).

Narrower cascodes raised the mirror's Vds margin risk
   Minimum-length cascodes, tried to cut the kick charge, raised their Vgs
   and left the mirror device 43 mV into triode at tt. They were reverted.

Replica diode error over corners, open
   The NMOS replica that makes bias_n runs -13% to -17% at ss_cold and +24%
   to +29% at ff_hot against the PMOS diode, because its mirror device sees
   up to 0.3 V more Vds than the diode. This slows the slow corners and speeds
   the fast ones, and it is why ff_hot at code 0 is 12.6% fast (trim, ff_hot).
   Long output devices correct it, but move tt to the top codes (attempt 3).

1.4 Restorer
------------

Restorer start-up at ss_hot, open
   With the new bias the restorer needs 22.05 ns at ss_hot to give
   rail-to-rail clocks (restorer, ss_hot), against 20 ns, because the clkb
   high level creeps from 0.94 V to 90% of the supply over about 23 ns. The
   stage's trip point is offset from that of the next inverter, so the duty
   is skewed and the short clkb pulse does not reach the rail. The first-cut
   bias gave 15 ns.

Replica stack in the squaring inverter stopped the restorer
   A copy of the stage's pd header and footer, held on, was put in series
   with the squaring inverter to match the two trip points. At ss_hot clk then
   stayed below 12 mV after release (restorer, ss_hot), so the squaring
   inverter no longer switched on the stage's output swing. The change was
   reverted, and the start-up at ss_hot stays open.

1.5 Register core
-----------------

Clock buffer did not swing at ss_hot
   The first output cross-couple fought a weak pre-driver, and then a pass gate
   was asked to drive 20 um of gate. A three-stage tapered split fixed it,
   with crossing skew within 5 ps at tt and ss_hot.

Flop failed at ss_hot
   At the rising clock the master node was still at about 0.8 V, and the slave
   charge pushed masterb back when the slave pass gate opened, so the keepers
   held the old state and clk-to-q grew every cycle (flop, ss_hot, 391 ps).
   Lighter nodes and a slave keeper fed from q brought clk-to-q plus setup
   plus skew to 248 ps at ss_hot and 146 ps at tt. The plan's budget of
   200 ps is still missed. Each forward stage takes 50 to 65 ps at ss_hot,
   about 1.2 to 1.5 times a fanout-of-one inverter, so this topology needs
   at least about 230 ps.

Release counter counted about 100 edges
   The counter clock was gated by a NAND and a minimum inverter, and their
   skew let the toggle loop race through. The first stage was moved onto the
   ungated clk and clkb and stopped through its data.

Release counter master fed from the slave
   The slave is held only by its keeper, so charge sharing with the larger
   master node left both near mid-rail, even at tt. The master is now fed
   through a driving inverter.

Tap on Q drew 51 uA in power-down
   Q and QB are both low in power-down, so the Q latch rested at its
   metastable point. pd now also resets the Q latch, which brings the core
   to 12 nA at tt.

Release counter too slow at ss_hot
   The toggle path of the first stage (clk to q, a loop inverter, a toggle
   inverter, then the master) took about 230 ps at ss_hot, and the toggle
   reached the master 86 ps after clk fell, too late for the next edge, so
   bit0 never made 31 falls. The first stage is now a true single-phase
   clock divider in which each loop node sees one gate per clock half. It
   counts exactly 64 edges at tt (3.6 and 4.0 GHz), ss_hot (2.8 and 3.6 GHz),
   ss_cold (3.6 GHz) and ff_cold (4.0 GHz) in a release-only bench.

Enable rose while clk was high at ss_hot
   Two inverters after the enable latch node delayed enable to 63 ps after a
   rising clk edge, with clk at 1.06 V. The latch node is now the enable
   output itself, and it settles 86 ps before the next rising edge.

Tap duty of 56.9%
   Set moved the latch output through one NOR gate and reset through two
   (lo, tt). Two inverters in the set path bring the duty to 52.0% at tt and
   51.3% at ff_cold (core bench).

Phases overlapped with the four-stage driver
   The tapered driver with an 8 um output PMOS gave a gap of -3.85 ps and a
   duty of 25.35% at tt. A 5 um output PMOS gives a gap of 13.7 ps at tt and
   9.4 ps at ff_cold (core bench).

Register clock too weak at ss_hot with a 3.6 GHz clock, open
   With a 3.6 GHz bench clock at ss_hot the middle stages of the clock buffer
   rise in about 100 ps, at a fanout of 3.2 into 20 um against the
   cross-coupled pairs, so clk_reg gives narrow pulses that reach only 0.5 to
   0.85 V and the register stops (core bench, ss_hot, good_cycles 0). A larger
   clock gate sharpened clk_gated but did not fix it. The ring cannot reach
   3.6 GHz at ss_hot yet, so the whole generator runs there at its top code.
Register clocks skewed after the pass gate was widened
   The always-on pass gate of the clock buffer was doubled without its
   partner inverter, so clkb_reg lagged clk_reg by 16.1 ps at tt and 27.9 ps
   at ss_hot (flop bench). Doubling the split inverter to 2/4 um brought the
   skew to 4.3 ps at tt and 10.2 ps at ss_hot. The larger skew had gone
   unnoticed because the flop bench prints the budget but does not bound it.

Flop too slow for 3.6 GHz at ss_hot, open
   Sharper clock buffers (no middle cross-couple, larger split and middle
   stages, a four-stage taper) cut the clk_reg edges from 76 ps to 44 ps at
   ss_hot, but the register still skipped clocks at 3.6 GHz, because the flop
   itself needs 247 ps of clk-to-q, setup and skew (flop, ss_hot). At the 2.7
   and 2.4 GHz that the ring reaches at ss_hot and ss_cold the core runs from
   a bench clock (core bench), with a duty of 22.78% at ss_hot, just under
   23.0%.

Generator stopped at the slow corners, open
   In the whole generator at ss_hot (trim code 31) the ring tap swings only
   0.07 to 0.80 V at 2.78 GHz, and the restorer's clk rises once and then
   stays low, so the release counter never counts and the register never
   moves (lo and startup at ss_hot and ss_cold). The restorer or the ring
   swing that feeds it must be mended before the slow corners can work.

1.6 Benches
-----------

Power figure not printed
   The power deck used the deck parameter vdd inside its control block,
   where ngspice does not see it, so power_mw was never printed (power, tt).
   The supply is now read from the vdd node.

Power-down current higher when cold
   The whole generator draws 3.81 uA in power-down at ff_cold and 0.88 uA at
   ff_hot (pd_current), within the 15 uA limit. A current that falls with
   temperature points to a node that is not at a rail in one block rather
   than to leakage. It has not been traced yet.

2. Second build
===============

The failures below were met while the first build's review findings were
repaired. Every figure is from the schematic with estimated wire loads, and
names the bench and corner of the run.

2.1 Bias and trim
-----------------

Replica diode error moved the fast corners out of range
   The NMOS replica that makes bias_n ran 24 to 29% high at ff_hot and 13 to
   17% low at ss_cold against the PMOS diode, because its drain sat up to
   0.3 V above the diode's. The diode and the replica now share one PMOS
   cascode gate, so both drains sit at the same voltage. The replica error is
   -0.94 to +0.72% at code 16 over the five corners, and at most 1.42% in size
   over all codes (bias_release, replica_error_pct).

Replica cascode gate slow out of power-down
   The first version of the shared cascode gate was held high in power-down
   and took about 10 ns to come down at release. It now starts from vss.

Mirror headroom at ss_cold
   With the cascode added, the leg cascodes left less than 50 mV of Vds over
   Vdsat at ss_cold at the top code. The leg cascodes are now minimum length,
   the leg switches 2.5 times wider and the reference resistor 52 um long,
   which keeps 55 mV or more on every mirror device and cascode at ss_cold
   while the iref pin stays at 0.50 V or more at ff_hot (bias_release at every
   corner). The kick capacitors were scaled by 0.65 to the smaller cascode
   charge, and settling is 13.0 to 13.5 ns at every corner (bias_release,
   settle_ns), against 6 to 7 ns before the cascode.

Trim law rescaled
   With the replica fixed, N stays 32 and the LSB becomes 10/14 uA, from a
   reference diode of 14 units, a current range of 22.9 to 45.0 uA. tt trims
   at code 26, ff_cold at code 5 and ff_hot at code 1 or 0, with steps of at
   most 1.84% (trim at every corner). tt cannot sit nearer code 16, because tt
   and fast silicon at 1.08 V need about 41.5 uA while ff_hot needs 23.7 uA.
   The law is typed once, in benches/trim_law.param.

Starving devices out of saturation at ss_cold, open
   At ss_cold and the top code the ring's starving devices have -90 mV (PMOS)
   and -32 mV (NMOS) of Vds over Vdsat, against the budget of 50 mV, measured
   with stage 1's input at a rail and its output held at mid-rail
   (bias_release, ss_cold). Even at code 0 the PMOS keeps only about 20 mV.
   The ring's inverter devices drop too much of the 1.08 V supply at this
   current, and tt needs the same current at the same code. The starving
   devices then act partly as resistors, which the trim steps already
   include, since the trim bench measures the real ring.

Whole generator faster than the trim search
   At ff_hot the lo bench searched code 1 and the whole generator then ran
   0.99% fast, because the running core pulls the ring 0.43% above the search
   decks, which hold only bias, ring and restorer (lo, ff_hot). The lo bench
   now applies the offset seen at the searched code to its neighbours and
   runs the whole generator again where a neighbour lands nearer. ff_hot then
   trims at code 0 with an error of 0.235% (lo, ff_hot).


2.2 Ring
--------

Minimum tap inverter could not drive the coupling capacitor
   The ring's minimum tap inverter on n1 drove the restorer's 37 fF coupling
   capacitor with a 0.07 to 0.80 V triangle at ss_hot, and the generator
   stopped at both slow corners (lo and startup, ss_hot and ss_cold, first
   build). One larger tap inverter cost 12% of the ring frequency. Each ring
   node now drives an equal two-inverter buffer (0.44/0.22 um, then
   1.5/0.75 um), the one on n1 being the tap and the others dummies, which
   costs about 1%, and the coupling capacitor is 20 fF. The restorer input
   swings 0.12 to 0.95 V at ss_hot (restorer, ss_hot).

Ring node n3 floated in power-down
   n3 sat at 0.50 V at ff_cold in power-down, and its dummy tap inverter drew
   3.78 of the 3.81 uA (pd_current, ff_cold, first build). A clamp now holds
   n3 low, as its own stage would drive it from n2, so n1 and n3 sit low and
   n2 high. The power-down current at ff_cold is 0.038 uA (pd_current,
   ff_cold).

Wire loads slowed the fully-on ring
   Estimated wire loads of 1 fF on each ring node, 0.5 fF on each buffer node
   and 5 fF on the tap took the fully-on ring from 6.30 to 5.89 GHz at tt,
   4.02 to 3.75 GHz at ss_hot and 9.37 to 8.78 GHz at ff_cold (ring_sweep).
   Without the wire loads the buffers alone cost 0.9%.

2.3 Restorer
------------

Output paths latched at ss_hot
   The weak a/b cross-couple of the clk and clkb paths fed back onto the
   squaring node through the always-on pass gate, so at ss_hot the paths
   switched only when the stage output passed 0.69 V rising or 0.40 V
   falling, and clk stayed low. The cross-couple was removed. No stage of the
   restorer has positive feedback around it. The clk/clkb crossing skew is
   1.77 ps at tt and 3.49 ps at ss_hot (restorer, skew_ps).

Clock duty moved with skewed process
   Trip points move with process, and with one device type fast and the
   other slow the register clock pulses shrink. A duty loop now copies clk
   and clkb through two equal NOR gates (both held low in power-down),
   averages each copy with poly resistors and MIM capacitors, integrates the
   difference on a 150 fF MIM capacitor in a PMOS-pair integrator, and steers
   a bounded current (about 4% of duty at ff_hot, 10% at ss_hot) through a
   100 kOhm poly resistor into the stage input. The integrator capacitor is
   shorted in power-down, which holds the loop at its mid-point. clk duty is
   47.95 to 49.11% at the five corners and 48.13 to 49.55% at sf and fs at
   1.2 V 27 C, 1.08 V 85 C and 1.32 V -40 C (restorer, settled clk_duty_pct).
   The loop equalises the duties of the two copies rather than pinning clk at
   50%, which leaves an offset of 1 to 2%.

Restorer start-up at ss_hot
   Counted until clk and clkb swing rail to rail and clk duty stays within 45
   to 55%, start-up is 5.72 to 10.57 ns over the five corners and 7.33 to
   7.98 ns at sf and fs (restorer), against 22.05 ns at ss_hot in the first
   build with the rail-to-rail test alone.

Loop gain of a switching loop
   A plain .ac sees neither restorer loop, because both act on averages of
   the switching waveform, and with no clock the duty integrator sits at a
   rail. restorer_loop therefore runs the restorer from a clean clock (3.6 GHz,
   2.5 GHz at 1.08 V) and opens each loop by a series voltage injection that
   keeps it closed for DC, at the stage output for the self-bias loop and at
   the integrator output for the duty loop. Twelve tones per loop are read by
   a Fourier transform over 100 to 300 ns. The smallest margin is 66.4 degrees
   (duty loop, ss_cold). At ff_hot the duty loop gain is below one at the
   lowest tone (5 MHz), so its 72.8 degrees is the phase there, a lower bound.

Duty step
   A 0.6 uA step of the trip-point current at 100 ns moved the clk duty by
   2.5% at tt and settled within 0.5% in 35.5 ns with 8.9% overshoot. At
   ss_hot it moved 4.6% and settled in 58.8 ns (9.3% overshoot), at ss_cold
   7.3% in 36.8 ns (5.5%), at ff_cold 1.1% in 22.7 ns (16.6%) and at ff_hot
   0.65% in 23.5 ns (restorer_step). The loop was made slow on purpose for
   phase margin. Start-up does not wait for it, because it starts from its
   held mid-point and the uncorrected duty is already 47 to 51%.

Restorer power over budget, open
   The restorer draws 0.456 mW at tt against the plan's 0.4 mW (restorer, tt,
   code 16), of which about 0.11 mW drives the clk and clkb loads and 0.06 mW
   is the duty loop. The ring draws 0.41 mW against 0.5 mW.

2.4 Register core and wake block
--------------------------------

Clock buffer cross-couples latched at ss_hot
   The weak cross-coupled pairs between the clk_reg and clkb_reg branches
   locked up at ss_hot with a 3.4 GHz bench clock (core, ss_hot). They were
   removed, and the inverting split stage was enlarged until the crossing
   skew at the flops came within 15 ps at every corner: 5.1 ps at tt, 11.0 ps
   at ss_hot, 7.8 ps at ss_cold and 3.0 ps at ff_hot (flop, at the bench
   clocks of the next note). Before the change ss_hot gave 19.6 ps and
   ss_cold 18.1 ps. The flop bench now fails its run when the skew exceeds
   15 ps.

Register speed at the top ring frequencies
   The clock buffer and register must run from a bench clock at 1.15 times
   the top ring frequency of each corner. Two fingers on every forward device
   of the flop and the clock buffer about halved their drain capacitance,
   the keepers are 0.2 um and the Q buffer's pull-up is 3.5 times its
   pull-down. The core then runs every cycle at 4.6 GHz at tt, 3.2 GHz at
   ss_cold, 5.6 GHz at ff_cold and 5.8 GHz at ff_hot (core, clock_ghz per
   corner). Clock-to-q plus setup plus skew is 154 ps at tt (4.6 GHz),
   249 ps at ss_hot and 253 ps at ss_cold (flop).

First register pulse short at ss_hot, open
   At ss_hot with a 3.4 GHz bench clock the first gated pulse is 95% of a
   whole one but the first register clock pulse is only 66%, and the
   register loses the token on that edge (core, ss_hot). With a clock that
   is already running the register works at 3.4 GHz but not at 3.6 GHz.
   Larger clock buffer stages, a clock gate with the enable at the output end
   of its stack and a stronger bench clock driver did not mend it. A
   fanout-of-four inverter takes about 100 ps at ss_hot, so half a period is
   only about 1.5 of them. The whole generator at ss_hot runs at its top code
   near 2.8 GHz, below this bench clock.

Enable at an uncontrolled phase
   The ripple counter's last bit changed several clock-to-q delays after its
   edge. Two retiming flops now follow the done flag, then a latch that is
   open while clk is low, switched only by clk and a local copy of it. The
   enable changes 34 to 92 ps after clk falls and 11 to 49 ps before the next
   rise at every corner at the bench clocks above (core). The count stays at
   64 edges, 11.0 ns at 5.8 GHz, longer than the restorer's start-up.

LO edges and fall-to-rise gap
   The output pull-down and pull-up of each driver now have their own gate
   drivers, and the pull-up's switches slightly later, which gives the fixed
   lead of the falling path. The gap is 12.5 ps at tt (duty 23.9%) and at
   least 8.3 ps wherever the register runs, with lo_i rise and fall of 57.7
   and 48.7 ps at tt (core, 3.6 GHz).

Generator loses the token at the slow corners, open
   The whole generator at ss_hot runs no LO cycle, and at ss_cold it runs a
   few and then stops (lo, ss_hot and ss_cold, trim code 31). A probe of the
   startup bench at ss_hot and code 31 shows why. The enable rises 52 ps
   before a rising clk edge, inside clk low as planned but so late that the
   first gated pulse is 142 ps against 178 ps. The complement branch of the
   clock buffer passes that pulse (clkb_reg low from 348 to 469 ps after the
   enable) while the pass-gate branch swallows it (clk_reg first rises at
   693 ps). Both register clocks then sit low together, every flop is
   transparent, q_i falls and the token is lost. The restorer's clk swings
   0.03 to 1.0 V there at 49 to 50% duty. The mend is for the next build:
   change the enable early in clk low, and make both clock buffer branches
   answer a short pulse alike.

Phase spread over mismatch, open
   Twenty mismatch samples of the core bench at tt and 3.6 GHz gave a one
   sigma of 1.55 degrees and a worst sample of 4.02 degrees (core, tt, 20
   samples, scratch configuration). A register and driver deck gave 0.89
   degree over 16 samples, and wider driver stages, Q buffers, transmission
   gates or keepers moved it only between 0.79 and 0.98 degree. The kit
   varies gate length by about 2 nm per device, about 1.5% at 0.13 um
   whatever the width, so each stage's delay scatters in proportion to the
   stage delay. A shorter flop-to-LO path is needed, not wider devices. The
   phase bench (restorer, wake block and core) gives a worst sample of 2.65
   degrees and one sigma of 1.10 degrees over its 20 samples at tt, against
   3.01 and 0.82 in the first build (phase, tt, 20 samples, sign-off run).

Core power over budget, open
   The core draws 2.32 mW at tt and 3.6 GHz against 2.2 mW (core): clock
   buffer 0.79 and register 0.27 mW against 0.9 mW, drivers and taps about
   1.26 mW against 1.3 mW. The wake block draws 0.30 mW.

2.5 Core layout
---------------

Extracted wiring far above the estimates, open
   The first layout of the core (layout/gabrix_core.tcl) passes the kit's
   DRC and matches a copy of the schematic without its estimated wire loads,
   but its extracted register clocks carry 64 and 68 fF and each q net
   38 fF, against 8 and 4 fF estimated. With one device per slot and channel
   routing each flop is 36.6 by 22.4 um. At tt the extracted core lets the
   token multiply until all four phases are high, at 3.0 GHz as well, so the
   clocks overlap, and the phase row is met only at ff_cold (0.091 degree)
   and ff_hot (0.109 degree) (core_phase on the extracted core). The first
   cut had 213 fF on the clocks and 99 fF on the q nets. On the schematic,
   70 fF on the clocks with 25 fF on q passes at tt and 3.6 GHz, and 70 fF
   with 48 fF fails. A compact hand-drawn flop, or a clock buffer and Q stage
   sized for about 70 and 40 fF, is needed before the core can drop its
   estimated wire loads.

Quadrants rotated, not mirrored
   The four quadrants of flop, driver and tap-gate half are copies rotated by
   90 degrees about the centre, so every flop-to-flop wire, clock arm and
   driver wire is an exact copy. With mirrored quadrants the I-to-Q and
   Q-to-IB wires cannot be copies. The cost is that the Q and QB transistors
   run at 90 degrees to those of I and IB, which is worse for matching in
   silicon.

2.6 Benches
-----------

Power-down operating point did not converge
   The pd_current deck stopped with "trouble with node iref" at tt and
   ss_cold, with the last committed bias as well (pd_current). The deck now
   ramps the supplies from zero with pd held high, as at power-up, and reads
   the current after the reference pin's 1 pF has charged, at 280 to 300 ns.
   It gives 0.005 to 1.22 uA over the five corners, the highest at ff_hot
   (pd_current at every corner).

Power-down operating point of the whole generator
   With the prescaler flops of the bench load on tap_i and tap_q, the
   operating point of the whole generator in power-down failed at tt and
   ss_cold, with gmin and source stepping, KLU and looser tolerances alike
   (startup, power and phase at tt, and a bisection of the deck by block).
   The whole generator without those loads, and the core and loads without
   the restorer, converge. The startup, power and lo benches now ramp the
   supplies from zero with pd high and run from those initial conditions.
   The startup and power decks start the reference pin at its tt level and
   release pd at 100 ns, after the pin's 1 pF has settled through about
   32 kOhm. The lo bench takes the pin's level at its corner from an
   operating point of the bias alone, so it releases pd at 20 ns. With the
   pin started at 0.6 V and pd released at 20 ns, the LO period was still
   1.6% long 7 ns after release at tt and start-up read 39 to 65 ns; with the
   settled pin it reads 25.3 ns at tt and 37.9 ns at ss_cold (startup).
