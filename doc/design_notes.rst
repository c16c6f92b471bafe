=====================
Gabrix design notes
=====================

1. Design failures
==================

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
