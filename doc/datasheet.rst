================================================
Gabrix quadrature LO generator, IHP SG13G2
================================================

1. Description
==============

Gabrix generates four 25% duty-cycle LO phases (I, Q, IB and QB) at
900 MHz for the passive quadrature mixer of an uncertain-IF wake-up
receiver. It is built on sg13_lv devices at 1.2 V. A three-stage
current-starved ring runs at 3.6 GHz, four times the LO frequency, and a
self-biased restorer turns its waveform into complementary rail-to-rail
clocks. These clock a one-hot four-stage shift register of static
transmission-gate master-slave flops, whose reset loads 1000. Every phase
edge is launched by the same clock edge, so the I/Q phase accuracy is set
by four matched flop-and-driver paths and not by the ring. A 5-bit binary
current trim sets the frequency of the free-running ring, and a production
test mode counts the I frequency against a 32 MHz tester reference, so the
frequency can be checked without probing RF.

::

  iref --> bias mirror --bias_p/bias_n--> ring 3.6 GHz --> restorer --clk/clkb--+--> release counter (64 edges)
  trim[4:0] -'                                                                  |          | enable
  pd --> all blocks                                                             +--> clock gate --> clock buffer
                                                                                                      |
        lo_i, lo_q, lo_ib, lo_qb <-- 4 tapered drivers <-- one-hot shift register (reset 1000) <------'
        tap_i, tap_q (50%) <-- 2 set-reset latches --> test logic (prescaler /4, counter, serial port)

The ring is current-starved by a cascoded NMOS mirror from the 10 uA
reference, whose legs follow I = (32 + code) x 0.714 uA. The restorer holds
its clock at 50% duty with a duty-correction loop. After power-down is
released, a ripple counter lets 64 clock edges pass before a latch-based
gate opens the register clock while clk is low, so the first register edge
is a full one at a corrected duty. The register, its clock buffer, the
drivers and the test taps form the drawn core.

2. Pins
=======

The pins of the generator are listed below. Trim bits and pd are CMOS
inputs.

==========================  =========  ==================================================
Pin                         Direction  Function
==========================  =========  ==================================================
iref                        input      10 uA reference current, present whenever pd is low
pd                          input      Power-down, active high; its falling edge starts the generator from 1000, and it must be high while vdd rises
trim0 to trim4              input      Binary frequency trim, trim4 the MSB
lo_i, lo_q, lo_ib, lo_qb    output     25% LO phases, each for one 40 um mixer switch and 20 fF of wire
tap_i, tap_q                output     50% copies of I and Q for the test logic, tap_q a matched dummy
vdd, vss                    supply     1.08 to 1.32 V
==========================  =========  ==================================================

The test logic has its own pins, listed in section 10.

3. Operating conditions
=======================

The conditions that every figure below holds for are listed below.

================================  =============================================
Condition                         Value
================================  =============================================
Supply                            1.08 to 1.32 V
Temperature                       -40 to 85 C
Reference                         10 uA through 10 MOhm and 1 pF
LO load, each phase               40 um, 0.13 um sg13_lv_nmos switch and 20 fF
Trim and pd drive                 kit buffer cells (sg13g2_buf_1)
================================  =============================================

The corners of the sign-off are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C),
with the kit's worst-case passives at the slow corners and best-case at the
fast ones.

4. Results
==========

Every figure below is from the sign-off run of ``.ci/run`` on a clean clone
of commit fdc040e, with the bench and corner named. The drawn core is
simulated from its extracted layout and the other blocks from their
schematics with estimated wire loads, except the model and test rows,
which are from the model, the logic and its flow. A row that is not met
stands in ``signoff/pending`` with its reason and best figure.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40 20

   * - Row
     - Limit
     - Figure (bench, corner)
     - Status
   * - function_typical
     - 16 cycles or more
     - 25 of 25 (lo, tt)
     - met
   * - function_corners
     - 16 cycles or more
     - 25 or 26 good cycles at every corner (lo)
     - met
   * - trim_step
     - 2% or less
     - 1.85% worst (trim, ss_cold)
     - met
   * - trim_error
     - 1% or less
     - 0.33% (tt), 0.59% (ff_cold), 0.24% (ff_hot); 21.9% (ss_hot) and 24.4% (ss_cold) at the top code (lo)
     - unmet at the slow corners, out of reach
   * - duty_low, duty_high
     - 23.0 to 25.0%
     - 23.88% (ss_hot) to 24.78% (ff_cold) (lo)
     - met
   * - overlap
     - 8 ps or less
     - 0 ps at every corner (lo)
     - met
   * - phase_error_typical
     - 1.0 degree or less
     - 0.003 degree (lo, tt)
     - met
   * - phase_error_mismatch
     - 2.5 degrees or less, worst of 20
     - 1.07 degree worst, one sigma 0.48 degree (phase, tt, 20 samples)
     - met
   * - startup_time
     - 80 ns or less
     - 36.0 ns worst with nominal devices (startup, ss_cold); 2 of 20 mismatch samples at ss_cold and 2 of 20 at ss_hot never start (startup, code 31, make startup-mismatch-slow on the circuit of d970a94)
     - unmet over mismatch at ss_cold and ss_hot
   * - startup_sequence
     - none wrong
     - 0 at every corner (startup)
     - met
   * - restorer_startup
     - 20 ns or less
     - 10.3 ns worst (restorer, ss_cold)
     - met
   * - restorer_stability
     - 45 degrees or more
     - 71.6 degrees worst (restorer_loop, ss_cold)
     - met
   * - power_enabled
     - 6 mW or less
     - 4.48 mW (power, tt)
     - met
   * - power_down_current
     - 15 uA or less
     - 1.28 uA worst (pd_current, ff_hot)
     - met
   * - phase_noise, stretch
     - -95 dBc/Hz or less
     - -81.6 to -75.2 dBc/Hz at tt, ss_hot and ff_hot, an estimate from .noise; no figure at ss_cold and ff_cold, where the bench's operating point does not converge (phase_noise)
     - unmet, gates nothing
   * - model_frequency
     - 3% or less
     - 1.49% worst (model, ff_hot)
     - met
   * - test_count
     - 1 count or less
     - 0 (test_mode)
     - met
   * - test_flag
     - no wrong flag
     - 0 (test_mode)
     - met
   * - test_bench
     - no failure
     - 0 of 75 checks (test_mode)
     - met
   * - test_reset
     - no unknown output
     - 0 (test_mode)
     - met
   * - flow_setup
     - 0 ns or more
     - 0.071 ns worst (flow, slow corner)
     - met
   * - flow_hold
     - 0 ns or more
     - 0.104 ns worst (flow, fast corner)
     - met
   * - flow_route
     - no violation
     - 0 (flow)
     - met
   * - core_phase_error
     - 1.0 degree or less
     - 0.003 to 0.017 degree at tt, ff_cold and ff_hot; the token is lost at ss_hot and ss_cold from the 3.22 GHz bench clock (core_phase, extracted core)
     - unmet at the slow corners

The rows of the project's own, all met in the same run, hold the 50% test
tap (51.7 to 53.6% duty, lo), the trim at fast silicon and 1.08 V (within
0.25% of 3.6 GHz, trim), the trim error where the trim reaches 900 MHz, the
restorer's clk duty (49.8 to 50.7%, restorer) and its ripple over the LO
window (0.29 point worst, lo, ff_cold), the clk duty at the clock gate's
opening (50.0 to 51.3%, startup), the pulse-width slack of the prescaler's
first flop (0.162 ns, flow), the restart after a lost reference (42.4 ns and
no wrong sequence, absent_reference, tt) and the LO edges into the mixer
load at tt (50.3 ps rise and 41.6 ps fall, lo).

5. Frequency and trim
=====================

The ring period is a/I + b, a starved part that falls with the starving
current and an intrinsic part of the inverters. The trim law is
I = (32 + code) x 0.714 uA, and every step is under 2% at every corner. The
LO frequency against the code at the five corners is shown below. It was
drawn by benches/plot_trim.py from the trim bench runs of the sign-off run.

.. image:: gabrix_trim.png

The trim reaches 900 MHz within 1% at tt (code 25), ff_cold (code 5) and
ff_hot (code 0). A code puts I within 1% of 900 MHz only at the supply and
temperature where it was found, so it must be found again when they move.
At the low supply on slow silicon the ring's intrinsic delay takes most of
the period, and the top code gives 703 MHz at ss_hot and 680 MHz at ss_cold
(lo). A 5-bit binary trim with 2% steps spans only about 1.9:1 in current,
and these corners would need about 4.5 times the current of ff_hot. Every
other row holds there at the frequency that the top code gives.

6. LO phases
============

The four phases at tt in the last nanoseconds of the startup bench of the
sign-off run are shown below, drawn by benches/plot_phases.py. Each phase
falls about 6 ps before the next one rises at tt (a duty of 24.49% of a
1114.7 ps period, lo), which keeps every duty cycle just under 25% and
adjacent phases from overlapping.

.. image:: gabrix_phases.png

7. Start-up from power-down release
===================================

After pd falls the ring starts from its clamped state with a full edge, the
restorer reaches rail-to-rail clocks within 10.3 ns at every corner, and the
release counter lets 64 clock edges pass before the clock gate opens while
clk is low. The first register edge is therefore a full one at a corrected
duty, and the sequence starts at I. The start-up at tt in the sign-off run
is shown below, drawn by benches/plot_startup.py, with time counted from the
release of pd. The sequence is correct with its period within 1% of settled
after 18.9 to 36.0 ns (startup, five corners), and no wrong sequence is
seen. These figures are for nominal devices. At ss_cold and ss_hot, code
31, 2 of the 20 mismatch samples never reach a correct sequence, because
the restorer's clock stops after release (make startup-mismatch-slow on the
circuit of commit d970a94).

.. image:: gabrix_startup.png

8. Power-down and the reference
===============================

In power-down the bias legs open by series switches in their drains,
bias_p is pulled to vdd and bias_n to vss, and the starving devices are
off. The ring clamp holds every ring node at the level that its own stage
would drive, the restorer's stage is cut off with clk low and clkb high,
and its duty loop is held at its mid-point. The register holds 1000, so
lo_i and tap_i are high and the other outputs low, and the clock gate is
closed. The supply current is then 1.28 uA or less at every corner
(pd_current). The reference branch stays biased from iref, whose 10 uA is
not part of that current.

The reference must be present whenever pd is low. Without it the ring
stops, the restorer parks near its trip point and the register state is
lost. One pd cycle after the reference returns loads 1000 again and gives a
clean start.

pd must be high while vdd rises, because only pd loads 1000. After a
power-up with pd low the register is not loaded and the LO fails until pd is
cycled.

In the absent_reference bench of the sign-off run at tt, iref was removed
for 15 ns while the generator ran and then restored, and pd was raised for
15 ns. After its release the sequence was correct within 42.4 ns, with no
wrong sequence.

9. Layout
=========

The core (clock buffer, register, drivers and test taps) is drawn by
layout/gabrix_core.tcl from the kit's device generators, with the device
sizes read from the schematic. Each flop is a compact cell, one NMOS row
under one PMOS row with its storage nodes joined on metal1 inside the cell.
The four flops form a ring around the clock buffer with their clock pins
facing it, and the quadrants are copies turned by 90 degrees, so every
flop-to-flop wire, clock arm and driver wire is an exact copy. Each driver
sits on the outer edge beside the tap gate of its phase. The core is
1751 um2. It passes the kit's DRC with no error and matches its schematic,
and the planted crossed clock arms fail that match (gabrix_core, sign-off
run). The picture below was made by layout/plot_layout.py from the GDS.

.. image:: gabrix_core_layout.png

The extracted wiring of the core is listed below against the targets of
the compact layout (pex of the drawn core, scratch configuration of the
same checks).

=============================  ================  ========
Net                            Extracted         Target
=============================  ================  ========
clk_reg, clkb_reg              17.6, 18.8 fF     20 fF
q of each flop                 6.1 to 6.2 fF     10 fF
master of each flop            2.2 fF            2 fF
masterb of each flop           3.3 fF            2 fF
slave of each flop             2.9 fF            2 fF
lo nets inside the core        4.7 to 4.8 fF     15 fF
=============================  ================  ========

10. Production test mode
========================

The test logic (rtl/) counts the I frequency against the tester's 32 MHz
reference. A two-flop ripple prescaler divides tap_i by four, with the same
first-stage flop on tap_q as a dummy load, and a 14-bit counter counts the
divided clock while a gate of exactly 1024 reference cycles is open, so a
900 MHz LO gives 7200 counts. The gate crosses into the LO domain and its
echo back through two-flop synchronisers. A rising edge of test_en, sampled
on clk_ref, starts a measurement and clears done, pass and the held count.
done rises 1028 reference cycles (32.1 us) after the start at 900 MHz, and
pass is high when low limit <= count <= high limit. If the LO has stopped,
done rises within 64 reference cycles of the gate's end with a count of 0
and pass low. rst_n resets every register.

The pins of the test logic are listed below.

==========  =========  ====================================================
Pin         Direction  Function
==========  =========  ====================================================
clk_ref     input      32 MHz tester reference
rst_n       input      Asynchronous reset, active low
test_en     input      Rising edge starts a measurement
tap_i       input      50% copy of the I phase, counted
tap_q       input      50% copy of the Q phase, dummy load only
tp_shift    input      Shift enable of the serial port
tp_din      input      Serial data in, the limits
tp_dout     output     Serial data out, the count and the pass flag
done        output     High from the end of a measurement to the next start
pass        output     High if the count lies within the limits
==========  =========  ====================================================

The serial port is clocked by clk_ref. While tp_shift is high, each rising
edge shifts tp_din in and the next result bit out on tp_dout, most
significant bit first. The first bit is on tp_dout before the first edge,
so the tester samples it before each rising edge. One access of 28 edges
writes both limits and reads the result, as listed below. Reading alone
must send the limits again.

=========  ====================  ==================
Bit        tp_din                tp_dout
=========  ====================  ==================
1 to 14    low limit, 13 to 0    count, 13 to 0
15         high limit, 13        pass
16 to 28   high limit, 12 to 0   0
=========  ====================  ==================

The test_mode bench runs the logic around the real-number model in Icarus.
At 900 MHz it read 7200 in every one of seven measurements, 6400 at
800 MHz and 10000 at 1250 MHz, with the flag right for limits around,
below and above the count and for limits loaded with low above high, and a
stopped LO gave done with count 0 and pass low. No output was unknown after
reset, and all 75 self-checks passed (test_mode, sign-off run).

The logic goes through the kit's stock OpenROAD flow for ihp-sg13g2, timed
with tap_i a 50% clock at 1.25 GHz, clk_ref at 32 MHz and a 5% early and
late derate, one corner at a time on the final layout with its parasitics.
Its slacks in the sign-off run are listed below. The routed layout has no
routing or antenna violation, and the minimum pulse width of the first
prescaler flop is checked on tap_i.

======================  ======================  ======================
Slack (ns)              Slow (1.08 V, 125 C)    Fast (1.32 V, -40 C)
======================  ======================  ======================
Setup                   0.071                   0.498
Hold                    0.256                   0.104
Minimum pulse width     0.162                   0.318
======================  ======================  ======================

11. Real-number model
=====================

The model (model/gabrix_model.sv) gives the ring period as a/I(code) + b,
with I(code) = (32 + code) x 0.714 uA from the trim law, and a and b each
linear in supply and temperature about the point where they were fitted.
The LO runs at a quarter of the ring. While pd is high the outputs hold the
reset state. After pd falls, the first phase edge follows a start-up delay,
the phases rise in the order I, Q, IB and QB a quarter period apart, with a
fixed I-to-Q phase error on the Q and QB edges, and the taps are set by I
and Q and reset by IB and QB. Every parameter comes from a plusarg or a
parameter file.

The model bench fits a and b at each corner from the settled ring period of
bias, ring and restorer at codes 8 and 23, which use disjoint sets of trim
legs, so a leg of the wrong weight moves the fit. The same codes at a
30 mV supply step and a 15 C temperature step give the four coefficients,
six block simulations in all. The bench picks the code whose model
frequency is nearest 900 MHz, the top code where 900 MHz is out of reach,
and runs the model in Icarus and the whole generator on transistors at that
code. The results of the sign-off run are listed below.

=========  ====  ===========  =================  ==========
Corner     Code  Model (MHz)  Transistors (MHz)  Error (%)
=========  ====  ===========  =================  ==========
tt         26    902.85       904.35             0.17
ss_hot     31    703.60       702.81             0.11
ss_cold    31    681.85       679.61             0.33
ff_cold    5     899.31       905.84             0.72
ff_hot     2     907.06       920.77             1.49
=========  ====  ===========  =================  ==========

12. Unmet figures
=================

The figures below are not met. Each stays in signoff/pending with its best
figure.

- trim_error at ss_hot and ss_cold. The top code gives 703 and 680 MHz
  (lo). Analysis and three recorded attempts (doc/attempts, slow_reach)
  show 900 MHz out of reach of a 5-bit binary trim with 2% steps there.
- core_phase_error at ss_hot and ss_cold. The drawn core alone loses the
  token from a 3.22 GHz bench clock, 1.15 times the top ring frequency
  there. It runs at ss_hot up to 3.1 GHz and at ss_cold at 3.0 GHz, so the
  generator runs at its own 2.8 GHz there with every other row met, but
  without the 15% margin of the plan. Three recorded attempts
  (doc/attempts, core_margin) did not reach it.
- phase_noise, a stretch row, at -81.6 to -75.2 dBc/Hz against -95 dBc/Hz
  at tt, ss_hot and ff_hot, an estimate from .noise dominated by the
  starving current's noise. At ss_cold and ff_cold the bench's operating
  point does not converge, so it gives no figure there.
- Duty and gap at two skewed crossings outside the locked corners. The
  fall-to-rise gap follows the process skew, so the duty is 22.32% at
  fs_hot_low (fs, 1.08 V, 85 C) and the adjacent phases overlap by 0.41 ps
  with a duty of 25.05% at sf_cold_high (sf, 1.32 V, -40 C) (core, extracted,
  sweeps/crossings.toml). One recorded attempt (doc/attempts, fall_lead_1)
  moved the miss to tt.
- Start-up at ss_cold and ss_hot over mismatch. At code 31, 2 of the 20
  mismatch samples at each corner never reach a correct sequence, because
  the restorer's clock stops after release (make startup-mismatch-slow on
  the circuit of commit d970a94). Three recorded attempts (doc/attempts,
  slow_start) did not reach it.
