=====================
Gabrix design notes
=====================

1. First build
==============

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

Gate enable late at ss_hot
   The retiming flops and the latch of the clock gate took clk-to-q after
   the rising edge and then the latch delay after the fall, so at ss_hot the
   enable had settled only 17 ps before the rising edge that it opened
   (core, ss_hot, 3.22 GHz). Both retiming flops now take the falling edge
   of clk and the second one drives the gate. Its slave is the gate's latch,
   and its input settled a whole period earlier, so the enable changes
   43 ps after clk falls and has settled 72 ps before the next rise (same
   run). The whole generator at ss_hot then starts in 34.1 ns at code 26
   (startup, ss_hot) and runs 25 of 25 LO cycles at code 31 with a duty of
   23.6 to 23.7% (lo, ss_hot).

Generator loses the token at the slow corners
   The whole generator at ss_hot ran no LO cycle, and at ss_cold it runs a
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

Clock buffer widened the duty error at ss_cold
   At ss_cold and the top code the whole generator ran nine LO cycles and
   then lost the token (lo, ss_cold, code 31). A probe of the same deck
   showed the restorer's clk duty wandering between 44.6 and 51.4% and
   clk_reg high for only 30% of the period where clk was at 43%, while
   clkb_reg followed clk. A deck of the wake block and core from a 43% bench
   clock at 2.69 GHz gave the duty at every node of the clock buffer: the
   pass gate's output rose slowly, because its pmos was only 1.5 times its
   nmos, and the next inverter turned that into 7 points of duty. The pass
   gate is now 0.9/2.7 um and the split inverter's nmos 1.8 um. With the
   same 43% clock clk_reg is high for 43.3% of the period (was 30%), and
   from a 50% clock the crossing skew of clk_reg and clkb_reg is within
   1.6 ps at tt, ss_hot, ff_cold and ff_hot (scratch clock buffer decks).

Phase spread over mismatch
   Twenty mismatch samples of the core bench at tt and 3.6 GHz gave a one
   sigma of 1.55 degrees and a worst sample of 4.02 degrees (core, tt, 20
   samples, scratch configuration), and the phase bench gave 2.69 and 1.17
   degrees before this change (phase, tt, 20 samples, scratch run; one
   sample gave no value, see the note on the waveform files). The kit draws
   its mismatch once per device, whatever its fingers: 2 nm of gate length
   and 4 nm of width, a threshold of 3.9 mV (NMOS) or 2.2 mV (PMOS) over
   the square root of the gate area in um2, and a small mobility term. A
   PMOS at 0.13 um loses 2.4% of its current for 2 nm of length, an NMOS only
   0.2 to 0.3%. Nudging one device at a time by one sigma (register and
   driver deck, tt) showed that the deliberately weak stages of the rising
   path carried most of the spread: the driver's first NMOS (1.68 ps), the
   pull-up's gate driver NMOS (1.55 ps), the second stage PMOS (1.48 ps),
   the output PMOS (1.07 ps) and the flop's Q pull-up (0.85 ps). Those
   stages had set the fall-to-rise lead by being slow. The rising path's
   NMOS are now wide, its PMOS are split into equal separate devices (six,
   four and four), and the lead comes from a faster falling path instead.
   The phase bench gives a worst sample of 1.32 degrees and one sigma of
   0.518 degree (phase, tt, 20 samples, scratch run), with the pull-up gate
   driver NMOS at 3.2 um; it is now 2.9 um for a wider gap (next note).

Gap reversed by the first matching cut
   Widening the rising path alone gave a gap of -48 ps and a duty of 29.4%
   (register and driver deck, tt), because the old lead came from those
   weak stages. The falling path was then made faster (flop Q pull-down
   3.4 um, driver stages of 2.4, 3.0 and 7.5 um). With the pull-up gate
   driver NMOS at 3.2 um the gap was 9.1 ps at tt and 6.32 ps at ff_cold
   (core), under the 7 ps that the review asks for, so that NMOS is now
   2.9 um.

Token lost at ss_hot with a weak Q pull-up
   With the flop's pull-up as four devices of 0.6 um, the register at ss_hot
   and 3.22 GHz kept the token for only one cycle of eleven with its clock
   already running (core, ss_hot, scratch deck). Q rose too slowly, and the
   slave keeper, which is fed from q and turns on at the clk fall, restored
   the old state. Four devices of 0.9 um keep it (11 of 11).

Core power over budget, open
   The core draws 2.32 mW at tt and 3.6 GHz against 2.2 mW (core): clock
   buffer 0.79 and register 0.27 mW against 0.9 mW, drivers and taps about
   1.26 mW against 1.3 mW. The wake block draws 0.30 mW.

2.5 Core layout
---------------

Extracted wiring far above the estimates, open
   The first layout of the core passed the kit's DRC and matched a copy of
   the schematic without its estimated wire loads, but its register clocks
   carried 64 and 68 fF and each q net 38 fF, against 8 and 4 fF estimated,
   with one device per slot and channel routing (36.6 by 22.4 um a flop).
   The core now sits as a pinwheel around the clock buffer, with the flop on
   the inner edge, its clock pins facing the buffer, and the driver and tap
   gates outward. Devices are spaced by diffusion rather than by the PMOS
   outline, a PMOS and the NMOS below it share one gate riser, and every
   column stands over its terminals. The core is 14828 um2 (was 22819) and
   extracts 33.9 and 35.4 fF on the clocks, 19.8 to 20.1 fF on the q nets
   and 15.0 to 15.8 fF on the lo nets (pex of the drawn core, scratch
   configuration). It passes DRC and matches the cap-free copy, and the
   planted crossed clock arms fail that LVS ("nets wired differently:
   clk_reg, clkb_reg"). With the register and driver of the first matching
   cut, the extracted core runs at 3.6 GHz at ff_cold and ff_hot (core_phase
   0.076 and 0.079 degree) and at tt only up to 3.3 GHz (0.118 degree),
   because masterb falls only to about 0.4 V in the first cycle and the
   keeper then loses the master. With the earlier register it ran at tt
   (0.184 degree), and at ss_hot and ss_cold only up to 2.0 GHz (0.158 and
   0.161 degree), under the 2.8 GHz that the ring gives there. The flop and
   the clock buffer must be sized against about 35 fF of clock wire and
   20 fF on q, or the flop drawn as a standard cell with the drains joined
   between the rows, before the core can drop its estimated wire loads.

Bench clock of core_phase distorted at ss_hot, open
   The core_phase bench drives clk_gated from an ideal pulse through
   sg13g2_inv_1 and sg13g2_inv_4. At ss_hot that chain cut the clock's low
   half to a narrow pulse, so clk_reg hardly fell and even the schematic core
   lost the token at 3.22 GHz (core_phase, ss_hot, scratch run). One
   sg13g2_inv_16 from a source with 20 ps edges, as in the core bench, lets
   the schematic core run at 3.22 GHz at ss_hot and 4.14 GHz at tt. The fix
   is not applied yet, because CI has not been run with it.

Flop wiring sets the extracted core's speed
   With the bench fix, the extracted core runs at tt up to 3.22 GHz and at
   ss_hot not even at 2.8 GHz. There, clk_reg's edges take about 100 ps
   (45 ps on the schematic) and q about 125 ps (50 ps), and masterb rises only
   to 0.74 V before the slave opens. Runs on the extracted netlist with
   scaled capacitors and widths (scratch) show that a larger clock buffer
   or master inverter does not help alone. With the flop's inner wire at a
   quarter and q at half, the core runs at ss_hot at 2.8 GHz and at tt at
   4.14 GHz. The flop must be drawn as a standard cell, with shared gates
   and drains joined between the rows, and the clk and clkb arms spaced
   apart (they couple 6.6 fF and switch oppositely).

Drains on the outer stripes
   In the first layout every two-finger storage node sat on both outer
   diffusions, about twice the junction that the ng=2 model assumes, and
   with 45 fF on the clocks and 21 fF on q the core lost the token at tt
   (core_phase, tt, extracted). The source is now drawn first.

Coupling dominates the extracted capacitance
   Shrinking the track and column pitch to 0.5 um cut the cell by 30% but
   raised masterb from 14 to 17.6 fF, because the sidewall coupling between
   parallel columns, tracks and risers grew. The pitches are 0.8 um for
   tracks and 1.0 um for columns.

Vias dropped from the GDS
   Finger widths off the grid (3.25 um in two fingers) gave via boxes of
   0.195 um, which Magic writes with no cut, so four output PMOS floated and
   LVS failed. Via centres are snapped to the grid before sizing. A tie
   stack also landed 0.38 um from the vss stack (V4.b) when the cells
   shrank, and now uses the vss row.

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

Restorer loop bench reads a clean clock
   The restorer_loop bench drives the restorer from a clean 2.5 or 3.6 GHz
   clock through a copy of the tap buffer. The ring's own tap at ss_cold and
   the top code has much slower edges, which raise the duty loop's gain, and
   there the loop oscillated with a period near 21 ns and the clk duty
   between 40 and 54% (bias, ring and restorer at ss_cold, code 31, scratch
   deck), although the bench gave 66 degrees of margin. The integrator's
   gain was cut to a quarter (half the tail current, twice the capacitor).
   The bench still reads the clean clock, so its margin is an upper bound
   where the ring's edges are slow.

2.7 Corner crossings
--------------------

Bias, ring and restorer at the crossings
   The bias_release, ring_sweep and restorer benches were run once at the
   ten crossings of sweeps/crossings.toml, with the restorer as it was
   before the integrator change above (signoff sim of sweeps/crossings.toml,
   30 runs, 6.5 minutes on two cores). All three blocks work at every
   crossing. The restorer starts in 5.9 to 9.3 ns with a clk duty of 48.1 to
   49.1% and a skew of at most 4.1 ps at code 16 (restorer). The bias
   settles in 12.0 to 13.5 ns with a replica error within 1.02% at every
   code (bias_release). The trim and restorer_loop benches were run there
   too. The duty loop keeps 73.3 degrees or more by its bench (restorer_loop,
   ss_cold_high) and the trim steps stay at 1.67% or less (trim). Where slow
   or skewed silicon meets the low supply, the ring cannot be trimmed to
   3.6 GHz: the top code gives 2.81 GHz at ss_hot_fast_passives, 3.35 GHz at
   sf_hot_low and 3.30 GHz at fs_hot_low (trim), the reach limit of note
   1.2. At the other crossings the trim reaches 3.6 GHz within 0.5%. The
   starving devices leave saturation at every hot crossing at the low supply,
   by up to 142 mV at ss_hot_fast_passives (bias_release), as at ss_hot. The
   ring_sweep bench holds no kit passives, so its two passives crossings
   repeat ss_hot and ff_cold. After the integrator change the restorer
   bench was run again at the ten crossings: it starts in 5.9 to 9.3 ns with
   a clk duty of 47.8 to 49.9% (restorer, build/crossings_restorer); the
   restorer_loop bench was not run again there.

Core at the crossings
   The wake block and core ran every LO cycle from a bench clock at every
   crossing (core): at 4.14 GHz, 1.15 times 3.6 GHz, where the trim reaches
   3.6 GHz, at 3.22 GHz at ss_hot_fast_passives and at 3.8 GHz at
   sf_hot_low and fs_hot_low. The fall-to-rise gap follows the skew of the
   process, because the falling path that makes it is mostly NMOS: 18.1 ps
   at fs_typ (duty 23.12% at 4.14 GHz) and 3.6 and 5.6 ps at sf_cold_high
   and sf_typ, under the 7 ps that the review asks for, with no overlap.
   At 900 MHz the fs_typ gap is a duty of about 23.4%. At fs_hot_low the
   gap is 27.3 ps and the duty 22.40% at 3.8 GHz (core), about 22.75% at
   the 3.30 GHz that the top code gives there, under the specification's
   23%. sf_hot_low gives 9.0 ps and 24.14%. The miss at fs_hot_low is open
   and listed: a lead that does not grow with slow PMOS needs a falling
   path with the same mix of device types as the rising one.

Front-end operating point at cold and high supply, open
   The trim bench stopped at ss_cold_high (code 0) and hung at fs_cold_high
   (code 15), because ngspice found no operating point for the enabled
   restorer in the front-end decks. Without a clock the duty loop drives clk
   and clkb to equal averages, which holds every inverter of the squaring
   chain at its trip point, and at 1.32 V the loop gain there is very high.
   The point exists, since a supply sweep from 1.08 V reaches it, and it
   converges at once without the duty loop's injection resistor. The
   front-end decks must start the restorer from a supply ramp, as the
   startup bench does. The lo bench's code search uses the same decks.

2.8 Start-up over mismatch and release time
-------------------------------------------

Start-up sweep
   The startup bench ran over 20 fixed-seed mismatch samples at tt (make
   startup-mismatch, build/startup_mismatch). Every sample started with the
   right sequence, in 23.7 to 26.2 ns (one sigma 0.62 ns). The clk duty at
   the gate's opening spread from 43.69 to 52.34%, so some samples open the
   gate below the 45% that the project's own row asks at the nominal
   sample; the register ran correctly in every one of them. Over the eight
   pd release times from 100.000 to 100.245 ns (build/startup_release) the
   start-up read 25.251 ns every time. The ring is clamped in power-down
   and starts from the release edge itself, so the release time does not
   move the ring's phase against it, and this part of the sweep cannot
   find a bad release phase.

3. Third build
==============

The failures below were met while the core took the wire targets of the
compact layout and the model, test logic and remaining benches were built.

3.1 Register core with the layout's wire targets
------------------------------------------------

Storage-node wire stops the register at the slow corners, open
   With 2 fF on each flop's master, masterb and slave nodes, 20 fF on each
   register clock, 10 fF on each q and 15 fF on each lo net, the core lost
   the token at ss_hot and ss_cold from a 3.22 GHz bench clock (core,
   ss_hot and ss_cold, build/work/lead/core1), while with the old estimates
   (8 fF clocks, 4 fF q) it ran there. The probes at ss_hot show the master
   node of the flop after a rising q reaching only 0.9 V and masterb 0.2 V
   before the slave gate opens, and the slave node then does not finish its
   swing in the half period. 2 fF on the storage nodes alone is enough to
   stop it. Three recorded attempts (doc/attempts, core_margin) sized the
   flop's output and master inverter, sharpened the register clocks and
   split the flop's output, and none ran at 3.22 GHz. The register runs at
   2.8 GHz, the top ring frequency at the slow corners, so the generator
   works there, without the 15% margin of the plan.

Duty under 23% at ss_hot with the target loads
   With the target loads the core at ss_hot and 2.8 GHz gave a duty of
   22.65% and a gap of 29 ps (scratch core deck), because the slow q rise
   that sets most of the fall lead slows further with 10 fF on q. The four
   Q pull-ups went from 0.9 to 1.0 um, which gives 23.29% and 24.3 ps at
   ss_hot and 23.39% at ss_cold at 2.8 GHz, and 12.0 ps at tt at 4.14 GHz
   (core, build/work/lead/core1 and core1s).

LO rise over 60 ps at tt with 15 fF of lo wire
   The rise of lo_i into the mixer load took 61.8 ps at tt with the lo wire
   at 15 fF (core, tt, 4.14 GHz). The four output pull-ups of the driver
   went from 3.25 to 3.7 um, which gives about 58 ps (scratch core deck,
   3.6 um). The gap at ff_cold is then 5.4 ps against the plan's 7 ps, with
   no overlap, and stays listed.

3.2 Benches
-----------

Power-up edge of pd counted as a power-down cycle
   The first post script of the absent-reference bench counted the rise of
   pd with the supply ramp as the power-down cycle and stopped with two
   rises where one was expected (absent_reference, tt). Only rises after
   the first release now count.

Duty-loop polarity slip not seen by the restorer bench
   A planted swap of the duty integrator's inputs, which turns the loop's
   feedback positive, left the clk duty at 48.5 and 48.9% at tt and ss_hot
   (restorer, scratch copy), because the integrator moves too little within
   the bench's run. It was not kept as a planted fault, and the second
   circuit fault is a bias switch driven by the wrong power-down phase,
   which power_down_current catches at 22.7 to 23.1 uA (pd_current, tt and
   ss_cold, scratch copy).

Duty loop margin read from a clean clock
   The restorer_loop bench now drives the restorer from the bias and ring at
   the code that the lo bench's search finds. With that input the duty loop
   kept only 37.0 degrees at ss_cold and the top code, against 111.7 degrees
   from the clean clock of the old deck, and 67.0 at ss_hot and 74 to 82 at
   tt and the fast corners (restorer_loop, five corners, scratch runs). The
   whole generator at ss_cold and code 31 showed no limit cycle over 300 ns,
   and the lo bench's peak-to-peak clk duty read 0.24 to 0.45 points at the
   five corners. The integrator's tail went from 0.75 to 0.4 um, which
   halves its gain: the duty loop then keeps 57.8 degrees at ss_cold and
   83.3 at tt (restorer_loop), the restorer starts in 7.3 to 10.4 ns at tt,
   ss_hot and ss_cold (restorer), and the clk duty at the gate's opening
   stays within 46.6 to 49.8% there (startup, scratch copy).

Front-end decks from a supply ramp, not kept
   A version of the front-end decks that ramps the supplies from zero with
   uic, holds ring node n1 low until 30 ns and lets the reference pin's
   1 pF join the pin at its own level then, ran the trim bench at
   ss_cold_high and fs_cold_high (step_max_pct 1.77 and 1.58%, 3.6 GHz
   within 0.07 and 0.18%) and moved each code's frequency at the locked
   corners by -0.23 to +0.16%, because today's figures are taken 1 ns after the ring leaves its
   operating point (trim at five corners, scratch runs). It made each code
   of the trim bench take 10 to 17 s in place of 4 to 7 s, 2.5 times the
   trim, lo and model search time, which the whole sign-off cannot carry
   within its time limit together with the extracted core. It was not
   kept, and the cold, high-supply operating point stays open.

Sign-off run over its time budget, open
   .ci/run took 3651 s on a clean clone of commit 1201116 with 8 cores,
   while one scratch simulation of two cores ran beside it. The specification
   rows of the generator took 2807 s and its three planted faults 785 s.
   The startup bench took 680 to 944 s a corner on the extracted core (4 to
   7 minutes on the schematic before), the 20 phase samples 150 to 230 s
   each, the model bench 320 to 390 s a corner and again under the
   trim-weight fault, and the absent_reference bench 880 s, which started
   last because its rows come last. The startup and absent_reference decks
   spend their first 100 ns in power-down at the 5 ps largest step, which
   is the first place to save.

3.3 Core layout redrawn as compact cells
----------------------------------------

Flop drawn as a standard cell
   Each flop is now one NMOS row under one PMOS row in signal order, each
   complementary pair on one poly line, with master, masterb and slave
   joined on metal1 between the rows, clk on metal2 over the NMOS row and
   clkb over the PMOS row. The metal1 over each diffusion stripe is drawn
   0.16 um wide in place of the generator's 0.26 um, which cuts the
   coupling between stripes by about a third. The clk arms leave a metal5
   hub and the clkb arms a metal4 ring 2.1 um away, so they only cross. The
   core is 1751 um2 (was 14828) and extracts 17.6 and 18.8 fF on the
   register clocks, 6.1 to 6.2 fF on each q, 2.2 fF on each master, 3.3 fF
   on each masterb and 2.9 fF on each slave node, 4.7 to 4.8 fF on each lo
   net inside the core, and 3.0 fF between clk_reg and clkb_reg (was 6.6)
   (pex of the drawn core, scratch configuration of its checks). masterb
   and slave stay above 2 fF, mostly coupling inside the two-finger slave
   gate and to the clock contacts beside the storage straps. The extracted
   core runs at tt at 4.14 GHz (core_phase 0.0026 degree) and at ss_hot up
   to 3.1 GHz (0.016 degree at 3.1 GHz, 0.014 degree at 2.8 GHz), and loses
   the token at 3.15 and 3.22 GHz, where the schematic with the target
   loads already stops at 3.0 GHz. The extracted rows at the slow corners
   that need the 15% margin stay open with these figures.

Estimated loads left in the drawn block
   The core's schematic held its wire-load capacitors, which LVS refuses as
   undrawable, so the planted crossed clock arms could not turn LVS from
   pass to fail. With the layout key in the generator's configuration the
   core and its flop lost them, the generator's benches simulate the
   extracted core, and LVS of the drawn core passes against the real
   schematic (gabrix_core, lvs).

4. Fourth build
===============

The failures below were met while the sign-off time was cut and the
findings of the review of the second build on skewed process and cold
supply were repaired. Every figure names the bench and corner of the run,
on the extracted core.

4.1 Benches
-----------

Reference pin held for 100 ns
   The startup, power and absent_reference decks held pd for 100 ns while
   the reference pin's 1 pF settled through about 32 kOhm, and the lo and
   model benches started the pin at the level of an operating point of the
   bias alone. That level sagged by about 29 mV while the gate line charged
   and came back with a time constant of about 34 ns, so the LO period
   still fell by 0.4% over the lo window at tt (lo, tt, sign-off run of
   commit 1201116). The 1 pF now follows a copy of the bare pin and then
   joins the pin at its own level (gabrix_reference_joined in the bench
   fixture). The bare pin settles within 0.7 mV in 25 ns at tt, ss_cold and
   ff_hot (scratch power-down deck), so the startup, power and
   absent_reference decks join it at 25 ns and release pd at 26 ns, and the
   lo and model benches join it 1 ns before their release at 20 ns. The LO
   period now moves by 0.06% over the window at tt. The whole generator
   runs 0.22 to 0.52% faster than the search decks at the five corners,
   which the sagging pin had hidden, and at tt the lo bench took the next
   code down in a second whole run (lo). The code search now aims 0.45%
   below the target, and the lo bench finds code 25 at tt in one whole run
   (lo, tt). Start-up reads 24.6 ns at tt and 36.3 ns at ss_cold (startup),
   the enabled power 3.751 mW and the restart after a lost reference
   48.6 ns (power and absent_reference, tt, before the enable latch of 4.2).

Start-up bench ran on after its figures settled
   The startup deck now stops 55 ns after release where the clock gate
   opened within 40 ns of it, which leaves at least ten LO cycles at the
   slow corners for the settled period, and runs on to 92 ns otherwise, so
   that a start-up up to the 80 ns limit is still read. At tt it simulates
   81 ns in place of 192 ns.

Sign-off time after the bench changes, open
   With the changes above .ci/run took 3215 s on a clean clone of commit
   641b62c with 8 cores, where it took 3651 s at commit 1201116, and two
   scratch simulations ran beside it in its last 12 minutes. The
   specification rows took 2160 s (2807 before) and the three faults 987 s
   (785 before), where the model bench under the trim-weight fault runs
   five corners on the two cores that each fault gets. The startup bench
   took 261 to 390 s a corner (680 to 944 before), and the whole run is
   still over the 45 minutes asked.

Absent-reference bench at the end of the run
   In the sign-off run of commit 641b62c the specification rows took
   2160 s, and the absent_reference bench alone took its last 913 s: its
   rows are the project's own, so it starts after every bench of the
   specification's rows, and its 201 ns ran at the 5 ps largest step
   throughout (42000 steps). It now loses the reference 30 ns after release
   for 15 ns, holds pd for 15 ns, runs at a 10 ps largest step, which reads
   the restart to the nanosecond, and stops 64 ns after the restart where
   the clock gate opened again within 50 ns of it. At tt the restart then
   reads 42.1 ns with no wrong sequence, and the run takes 577 s on a
   shared machine (absent_reference, tt, scratch run). The model bench's whole
   run stays at 5 ps: at 10 ps its LO frequency at ss_cold came out 0.35%
   lower (model, ss_cold), an error of the ring's simulated period.

Phase bench simulated the release counter
   The release counter decides only when the clock gate opens. The phase
   bench now raises a bench flag 10 ns after release, once the restorer has
   settled at tt, through the wake block's retiming flop and latches, and
   stops at 30 ns in place of 40 ns. Each sample took about 7480 time steps
   in place of 9955 with a single retiming flop (phase, tt, samples 1 and
   2), before the two latches of 4.2 were added. The mismatch draws follow the
   order of the netlist, so every sample moved with the change.

Front-end operating point at cold and high supply
   ngspice found no operating point for the enabled restorer at 21 of the
   32 codes at ss_cold_high, and after gmin and source stepping it went on
   to its default transient search, which failed there after a few
   seconds. At fs_cold_high every code converged with the present cells.
   The front-end decks now turn that search off (optran with a zero step),
   so a failed operating point ends after the default counts of gmin and
   source stepping. Where it fails, or no ring period is printed, the same
   deck runs again with the restorer on its own supply, which starts at
   half of vdd, where its operating point converges, and ramps to vdd by the
   ring's release at 0.1 ns. The bias and ring still start from their
   operating point, which the restorer cannot move, because it meets the
   ring only through its coupling capacitor. A fallback that fails too stops
   the bench. A ramp of the whole deck cannot reproduce the ring's start,
   since the ring's clamps do not hold it in a transient: with n1 held low
   until release it gave 1.05% less at tt, code 0, 1 ns after release, and a
   restorer supply ramped from zero gave 0.16% less at tt, code 31 (scratch
   decks).

   ========  ====  ==========  ==========  ==========  ==========
   Corner    Code  1 ns, op    1 ns, ramp  10 ns, op   10 ns, ramp
                   (GHz)       (GHz)       (GHz)       (GHz)
   ========  ====  ==========  ==========  ==========  ==========
   tt        0     2.664867    2.664521    2.658019    2.658072
   tt        31    3.742553    3.742629    3.739961    3.741727
   ss_cold   0     1.956299    1.956045    1.951548    1.951581
   ss_cold   31    2.710430    2.710438    2.708339    2.708871
   ========  ====  ==========  ==========  ==========  ==========

   The two forms agree within 0.047% at these points and within 0.042% at
   the 11 codes where both run at ss_cold_high (scratch decks). The trim
   bench now runs at both crossings, and at tt its figures are unchanged
   code for code (trim, scratch runs).

   ============  ============  =========  =========  ================  ===========
   Crossing      step_max_pct  f_min_ghz  f_max_ghz  target_error_pct  target_code
   ============  ============  =========  =========  ================  ===========
   ss_cold_high  1.7756        2.52387    3.66790    0.2231            29
   fs_cold_high  1.6221        2.86967    4.10071    0.1244            17
   ============  ============  =========  =========  ================  ===========

   Above code 20 at ss_cold_high the steps alternate between 0.67 and
   1.06%. The ring period jumps by about 0.7 ps when the restorer reaches
   full swing, which falls inside the 1 ns window at a period that varies
   with code, and codes that run from the full operating point show the
   same jump.

4.2 Wake block
--------------

Short first register pulse at ss_cold
   With the reference pin settled at release, the whole generator at
   ss_cold and code 31 ran one register edge and lost the token (lo and
   model, ss_cold). A probe of the same deck showed the enable rising
   153 ps after clk fell, 39 ps before the next rise. The enable flop's
   slave fell through a gate that clkb's 80 ps edge opened slowly, and its Q
   rose through the split weak pull-up that the register needs for its
   lead. The first gated pulse was 149 ps against 187 ps and clk_reg's
   123 ps, and the flop of the next phase missed the token. The retiming
   now keeps one flop on the falling edge, and two latches
   (gabrix_enable_latch) pass its output on, the first while clk is high
   and the gate's own from the next fall, with a 3 um pull-up into the
   gate. The generator then runs 25 of 25 LO cycles at ss_cold and 26 at
   ss_hot with a clk duty ripple of 0.51 and 0.44 point (lo), and the clk
   duty of the first periods after the gate opens is 47.5% at ss_hot, where
   it was 46.6% (startup). The enable still comes 145 to 149 ps after the
   fall and 40 ps before the next rise at ss_hot and ss_cold (startup, code
   26), because the latch's own delay behind clk's slow edge is as long as
   the flop's. That margin stays open.

Duty loop rang with more clock load
   A first form of the repair kept a second flop before the latches, which
   loaded clk and clkb with about 3.4 um more gate each. The duty loop then
   rang at ss_cold with a period of about 28 ns between 44.7 and 47.2% of
   clk duty (clk_duty_ripple 2.56 points, lo, ss_cold), where with one flop
   it settles to 0.51 point. The restorer_loop bench loads clk and clkb
   with 10 fF estimates, below the wake block's real load, so its margin at
   ss_cold is read with a lighter load than the generator's. That stays
   open.

Clock duty at the gate's opening over mismatch, open
   Over the 20 mismatch samples of the start-up sweep at tt every sample
   starts, in 23.6 to 25.9 ns with no wrong sequence, but the clk duty of
   the first periods after the gate opens spreads with one sigma of 2.2
   points, from 43.1 to 52.2%, and three samples stay under the 45% that
   the project's own row asks at the nominal sample: 43.07, 44.46 and
   44.86% (startup, tt, 20 samples, make startup-mismatch). The spread is
   the restorer's own duty offset, which its loop has not yet taken out
   when the gate opens; a longer count or a faster first correction of
   the duty loop would close it. The miss stays listed.

4.3 Register and drivers
------------------------

Fall lead over skewed process, attempt 1
   Widening the rising path's pull-ups, so that more of its delay sits in
   NMOS-driven stages, cut the spread of the gap between sf_cold_high and
   fs_hot_low but took most of the gap with it: the best trial gives 14.6
   ps and 23.6% at fs_hot_low but 0.7 ps at tt and overlaps at ff_cold and
   sf_cold_high (core, extracted, scratch copy). The falling path's NMOS
   cannot grow in the drawn rows without more fingers. The extracted core as
   built gives 8.4 ps at tt, 28.2 ps and 22.32% at fs_hot_low and an
   overlap of 0.41 ps with a duty of 25.05% at sf_cold_high (same runs).
   The attempt is recorded in doc/attempts (fall_lead_1), and the finding
   stays open.

5. Fifth build
==============

The failures below were met when the whole generator was started over
mismatch at the slow corners. Every figure names the bench and corner of
the run, with the core extracted.

5.1 Start-up at the slow corners over mismatch
----------------------------------------------

Register clock out of its window at the top code
   The startup bench now takes the trim code as a parameter and prints the
   duty of clk_reg after the gate opens, and ``make startup-mismatch-slow``
   runs it over 20 mismatch samples at ss_cold and ss_hot at code 31, the
   code that the lo bench takes there. As first run, 8 of 20 samples
   started at ss_cold and 12 of 20 at ss_hot, in at most 36.6 and 54.8 ns,
   and the others lost the token or never opened the gate (startup,
   sweeps/startup_mismatch_slow.toml). No wrong sequence was seen. The
   earlier runs over mismatch were at tt, and the startup bench runs code
   26 at the slow corners, a slower clock.

Causes, probed block by block at ss_cold
   The restorer's clk and clkb drivers (2.5/1.25 um) drove the whole wake
   block, about 15 um of gate each, with edges of 93 to 126 ps against a
   half period of 183 ps, and clk carried the clock gate and the release
   divider while clkb carried neither. From a clean 50.6% clock with 50 ps
   edges the clock gate raised the duty to 53.7% and the clock buffer to
   55.4% (53.1% at tt), and a 56.8% clock gave 68.5% at clk_reg, where the
   register stopped (scratch deck of the gate and the extracted core). The
   register ran with clk_reg from 43.6 to 60.4%. Along the restorer's
   inverters each stage widened a duty error, because edges that take a
   third of the half period narrow the shorter half: in the worst samples a
   change of 2 points at y reached clk as 10 to 25 points, and the clock
   stopped for tens of nanoseconds while the duty loop, slewing at about
   0.25 mV/ns on its 300 fF integrator, moved it back.

Fix
   The restorer's stage output is tapered through four inverters (y, w, v
   and z, fanout two) into 8/4 um drivers, which keeps every node near
   70 ps and the clocks near 50 ps at ss_cold, with the clocks' estimated
   wire raised to 4 fF. The release divider counts clkb, so that both
   clocks carry about equal loads. The clock gate's nand pull-up and output
   pair were resized, and clk_reg now follows clk within half a point at
   every corner from a clean clock, and the register runs with clk from 41
   to 59% at ss_cold (scratch deck). A faster duty integrator (75 fF) swung the duty
   of the samples with the highest chain gain, with or without a
   stabilising zero, and was not kept (doc/attempts, slow_start_1 and
   slow_start_2). With the taper and the gate, 18 of 20 samples start at
   ss_cold (33.8 to 52.8 ns) and at ss_hot (31.7 to 34.2 ns) (startup,
   make startup-mismatch-slow, doc/attempts, slow_start_3).

Two samples still stop, open
   In samples 2 and 17 the restorer's clock still stops after release at
   ss_cold and ss_hot. The stage output x holds 50% through the self-bias
   loop, but y gives 58.8% and 44.1% there against 49.3% in a sample that
   starts, and the next stages multiply the offset until v stops switching
   (scratch deck of bias, ring, restorer and wake). The ring tap's duty in
   those samples is 34.7% and 66.1% against 51.0%: the tap's 0.44/0.22 um
   first inverter slices a slow ring node, so its mismatch changes the shape
   of x, and with it where y slices x. Three recorded attempts did not
   reach every sample, and the case stays listed.

Power-down current with the divider on clkb
   With the release divider counting clkb, its clock rested high in
   power-down, where its sense and charge nodes floated, and charge drifting
   low turned on the output pull-up against the pd clamp on toggle. The
   power-down current rose to 75 to 225 uA at the five corners (pd_current,
   sign-off run of commit d970a94). A clamp on sense (low) and one on charge
   (high) hold the divider in power-down, and the current is 1.28 uA worst
   (pd_current, ff_hot, sign-off run of commit fdc040e). The clamps are off
   while the generator runs.

Phase-noise bench operating point with the tapered restorer, open
   The phase_noise bench gave no figure at ss_cold, where ngspice's
   transient operating-point search stopped with a timestep too small, nor
   at ff_cold, where it ran at least 20 minutes without one (sign-off run
   of commit fdc040e). It converged at all five corners in the run of
   commit 641b62c, and the tapered restorer is the only change to its
   circuits since. The restorer sits at its operating point there with pd
   low, as the ring tap's load only, so its added inverters all bias near
   their trip points; that cause was not probed. The case is listed
   (phase-noise-op).
