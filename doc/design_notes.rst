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
   mirror gate, went toward triode at ff_hot. A longer cascode and a smaller
   resistor narrowed this to -12% to +17%. It is still open.

1.4 Register core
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

