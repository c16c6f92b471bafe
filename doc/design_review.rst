==========================
Gabrix design review table
==========================

1. Review
=========

The architecture was reviewed before any circuit was drawn, by reading and hand
calculation against the kit's models and Liberty files. A second reading of the
plan and the specification added cases R1 to R3. The first build was then
reviewed by its netlists, its sign-off run and short block simulations at the
corners where it stopped (RV1 to RV10), and the revised plan once more (RP1 to
RP5). Each case that held is listed below with its severity, the fix taken,
and the bench or run that shows it. The last column also says what is still
open or not built yet.

2. Findings
===========

The table below holds every finding. A bench named as not built yet is on the
pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The trim span was taken as the current span. With a stage delay of
       a/I + b and a slow fully-on ring, codes 0 to 31 span only 1.13:1 and a
       slow corner stays 11% low.
     - serious
     - Frequency is budgeted as a/I + b. Starving devices are wide and each
       ring node carries one minimum tap inverter. The base leg and LSB were
       set from a and b of the ring alone at tt, ss_hot and ff_cold.
     - ``ring_sweep`` bench (a, b, fully-on frequency), ``trim`` bench
       (trim_step), ``lo`` bench (trim_error) at every corner. Open: the ring
       reaches only 4.0 GHz fully on at ss_hot, and trim_error is missed at
       the slow and fast corners.
   * - DR2
     - A kit flop or a TG flop with set and reset in its forward path misses
       the 278 ps period at ss_hot.
     - serious
     - One TG and one inverter in each latch's forward path, set and reset in
       the clocked feedback gates, buffered Q. Budget 200 ps at ss_hot.
     - ``flop`` bench with the real clock buffer, run before the register was
       built, and the function_corners row. Open: 247 ps at ss_hot.
   * - DR3
     - A reset released on a falling clock edge can meet the next rising edge,
       so one flop leaves reset a cycle early and 1100 or 0000 circulates.
     - serious
     - The register clock is gated. Reset falls with pd while no clock reaches
       the register, and the gate opens only while clk is low.
     - ``startup`` bench (wrong_sequences) at every corner, none wrong at tt,
       ff_cold and ff_hot. The start-up run over 20 mismatch samples is not
       built yet.
   * - DR4
     - Releasing after four edges lets restorer runts reach the register.
     - serious
     - The release counter counts 64 edges, longer than the restorer's start-up.
     - ``restorer`` bench (startup_ns) and ``startup`` bench at every corner.
       The counter counts 64 edges at every corner in a release-only run.
       Open: the restorer takes 22 ns at ss_hot.
   * - DR5
     - The bias legs kick the shared iref gate line at release, and the current
       settles only after about 82 ns.
     - serious
     - Small mirror gate area, a moderate-inversion iref diode, and a MIM
       capacitor driven by the opposite pd edge to cancel the kick.
     - ``bias_release`` bench (settling time, 6 to 7 ns at every corner) and
       ``startup`` bench.
   * - DR6
     - 0.5 degree systematic and 0.9 degree one-sigma error pass all 20 mismatch
       samples with only 76% probability.
     - serious
     - Budgets of 0.4 degree systematic and 0.6 degree one sigma at tt, with
       matched flop, clock-branch and driver devices.
     - ``phase`` bench over 20 mismatch samples at tt (phase_error_mismatch).
       Open: worst sample 3.01 degrees, the paths are not yet sized for it.
   * - DR7
     - The prescaler flop cannot clock on a 25% pulse at slow corners.
     - serious at the top codes
     - A NOR set-reset latch gives a 50% tap of I, with an equal dummy on Q.
     - ``lo`` bench with the rows tap_duty_low, tap_duty_high and
       tap_frequency (51 to 52% where the generator runs), and the ``flow``
       bench, which times tap_i as a 50% clock at 1.25 GHz with the kit's
       pulse-width checks of the first prescaler flop (row flow_pulse_width).
   * - DR8
     - The phase-noise estimate left out the bias noise, about 10 dB over the
       target on its own.
     - moderate
     - The estimate adds the bias-chain part, scaled by df/dI, to the ring part.
     - ``phase_noise`` bench (stretch row), which prints both parts.
   * - DR9
     - With iref absent while enabled, the register can be left at 1100 or 0000.
     - moderate
     - No circuit fix, because self-correcting feedback costs a gate in every
       3.6 GHz path. The reference must be present whenever pd is low, and a
       pd cycle restores 1000.
     - ``absent_reference`` bench at tt, which removes iref while enabled,
       restores it and cycles pd (rows absent_reference_restart and
       absent_reference_sequence). The datasheet states the condition.
   * - R1
     - Duty, overlap, phase and trim are binding on the extracted core, but a
       configuration of kind models judges the schematic only, so an extra
       4 ps of drawn Q wire (1.3 degrees) or a core with DRC errors would pass.
     - serious
     - A second configuration of kind analog for gabrix_core, with its layout,
       runs DRC, LVS and extraction, and the duty, overlap, phase and trim rows
       there, with the mismatch samples, on the extracted core.
     - signoff/gabrix_core.toml (DRC, LVS, extraction and core_phase_error on
       the drawn core), and the layout key of gabrix_core in the generator's
       configuration, so the lo, phase, startup and model rows are judged on
       the extracted core.
   * - R2
     - Fast silicon at 1.08 V is allowed by the ranges but paired by no CI
       corner. There the intrinsic delay rises and code 0 may already be fast.
     - serious
     - The ring sweep and the trim bench were run at fast silicon and 1.08 V,
       cold and hot. The case does not hold for this design, because the low
       supply slows the ring: the nearest code lies within 0.26% of 3.6 GHz
       at both.
     - Row trim_reach_fast_low_supply, ``trim`` bench at ff_cold and ff_hot
       with vdd = 1.08 V.
   * - R3
     - The result counter runs only on the LO under test. After a good
       measurement a stopped LO leaves the old count and pass readable.
     - serious
     - Every start clears pass and invalidates the count from clk_ref. If the LO
       domain does not acknowledge within a fixed number of clk_ref cycles,
       done is asserted with count 0 and pass 0.
     - ``test_mode`` bench in Icarus around the model, which stops the LO
       after a good measurement and during a gate (rows test_bench and
       test_flag).
   * - RV1
     - The weak cross-couple of the restorer's clk and clkb paths fed back onto
       the squaring node, so at ss_hot clk stayed low after one edge.
     - serious
     - The cross-couple was removed. No stage of the restorer has positive
       feedback around it.
     - ``restorer`` bench (startup_ns, skew_ps) and ``lo`` and ``startup``
       benches at every corner.
   * - RV2
     - The minimum tap inverter gave a 0.07 to 0.80 V triangle into the 37 fF
       coupling capacitor at ss_hot.
     - serious
     - Every ring node drives an equal two-inverter buffer (tap and two
       dummies), and the coupling capacitor is 20 fF.
     - ``restorer`` and ``lo`` benches at every corner.
   * - RV3, RP1
     - With skewed process the clock lost its 50% duty, and a duty integrator
       wound up in power-down would open the gate at a bad duty.
     - serious
     - A duty loop in the restorer, held at its mid-point in power-down,
       with its integrator gain set for the ring's slow tap at ss_cold and
       the top code. The register clock buffer's pass gate passes both
       edges equally, so that it does not widen a duty error.
     - ``restorer`` bench (clk_duty_pct) at every corner, ``lo`` bench at
       ss_cold (code 31) and, by
       ``make crossings``, at sf and fs; ``startup`` bench
       (gate_clk_duty_min_pct, gate_clk_duty_max_pct); rows of the project's
       own on both.
   * - RV4
     - From a clean 2.8 GHz clock at ss_hot the register dropped the token.
     - serious
     - Clock buffer and register sized to run from a bench clock at 1.15
       times the top ring frequency of each corner.
     - ``core`` bench with clock_ghz set per corner, and the function rows.
   * - RV5
     - Ring node n3 floated in power-down, and its dummy drew 3.78 uA.
     - moderate
     - A clamp on every ring node.
     - ``pd_current`` bench at every corner.
   * - RV6
     - The replica diode ran 24 to 29% high at ff_hot, so code 0 was 13.1%
       fast.
     - serious
     - The diode and replica share one cascode gate, and the trim law was
       rescaled (N of 32, LSB of 10/14 uA).
     - ``bias_release`` bench (replica_error_pct), ``trim`` bench, and the
       ``lo`` bench with the project's row trim_error_reachable at tt,
       ff_cold and ff_hot.
   * - RV7
     - 3.6 GHz is out of reach of a 5-bit trim with 2% steps on slow silicon
       at 1.08 V.
     - serious, no fix
     - None within a current-starved three-stage ring. trim_error stays unmet
       there with its best figure, and every other row holds at the top code.
     - Three recorded attempts in ``doc/attempts/``, the ``trim`` bench at
       ss_hot and ss_cold, and the pending list.
   * - RV8, RP4
     - A weak output PMOS set the fall-to-rise gap, so the LO rise was slow
       and a 6 ps gap left no room for mismatch.
     - moderate
     - Sharp matched edges and a small fixed lead of the falling path.
     - ``lo`` bench (rise_ps, fall_ps, duty, overlap) at every corner and the
       ``phase`` bench over mismatch.
   * - RV9
     - The worst of 20 phase samples was 3.01 degrees, one sigma 0.82.
     - serious
     - The rising path's NMOS widened for threshold matching and its PMOS
       split into equal separate devices, because the kit draws one gate
       length error per device. The fall-to-rise lead now comes from a
       faster falling path, not from weak rising stages.
     - ``phase`` bench over 20 samples (phase_error_mismatch).
   * - RV10
     - Ring, restorer and bias carried no wire loads.
     - moderate
     - Estimated wire loads on every node that a layout would lengthen.
     - Every bench that includes those blocks.
   * - RP2
     - The ripple counter's last bit changed at an uncontrolled phase, so the
       enable could cut the first register clock pulse short.
     - serious
     - The terminal count is retimed by a flop on the falling clk edge and
       passed on by two latches, one open while clk is high and the gate's
       own open while clk is low, so that the enable changes only while clk
       is low. Taken before from the slave of a second falling-edge flop,
       the enable came 153 ps after the fall at ss_cold, and the short
       first pulse lost the token there (lo, ss_cold). The enable still
       comes 40 ps before the next rise at ss_hot and ss_cold, which stays
       open.
     - ``startup`` bench at every corner, the ``lo`` bench at ss_cold and
       ss_hot (25 and 26 good cycles) and ``make startup-mismatch`` (20
       mismatch samples, all starting). Its pd release sweep, whose eight
       release times gave one result, was last run before the latches.
   * - RP3
     - An .ac loop gain at a saturated operating point proves nothing.
     - moderate
     - Each restorer loop is opened at its own running operating point by a
       series injection that keeps it closed for DC.
     - ``restorer_loop`` bench (phase_margin_deg, the smaller of
       pm_selfbias_deg and pm_duty_deg) and the duty step in the design notes.
   * - RP5
     - The lo, startup and phase benches alone need 80 to 135 CPU minutes.
     - moderate
     - The whole run aims at 30 minutes of wall time on 8 cores and never
       passes 45. Long sweeps are make targets.
     - The time that ``.ci/run`` prints.
   * - Cold op
     - The trim bench's front-end decks found no operating point for the
       enabled restorer at ss_cold_high and fs_cold_high, so the trim bench
       stopped there.
     - moderate
     - ngspice's transient search after a failed operating point is turned
       off, and where the point fails the deck runs again with the
       restorer's supply ramped from half of vdd, the bias and ring still
       at their operating point. The two forms agree within 0.047%.
     - ``trim`` bench of sweeps/crossings.toml, part of ``make crossings``,
       at ss_cold_high and fs_cold_high (step_max_pct 1.78 and 1.62%).
   * - RV11
     - Every flop device sat in its own slot with its nets on channel tracks,
       so the drawn core extracted 34 and 35 fF on the register clocks and
       20 fF on each q, and lost the token at tt and the slow corners.
     - serious
     - Each flop drawn as a compact cell, one NMOS row under one PMOS row,
       shared gates, storage nodes joined on metal1 inside the cell, its
       wires written out for that cell, and the clk and clkb arms apart. The
       core is 1751 um2 with 18 to 19 fF on the clocks and 6 fF on each q.
       masterb and slave carry 3.3 and 2.9 fF against 2 fF.
     - ``core_phase`` on the extracted core (gabrix_core) and the lo, phase,
       startup and model benches, which now simulate the extracted core. At
       the slow corners the 3.22 GHz margin clock is still missed, with three
       recorded attempts (doc/attempts, core_margin).
   * - RV12
     - The drawn block kept its estimated wire loads, so LVS failed and the
       planted crossed clock arms could not turn it from pass to fail.
     - moderate
     - The core and its flop lost their estimated loads when the core took
       its layout key in the generator's configuration.
     - LVS of gabrix_core and its planted fault layout_q_clock_arms.
   * - RV13
     - The core_phase bench clock passed a small kit inverter, which cut its
       low half to a runt at ss_hot.
     - moderate
     - One sg13g2_inv_16 from a 20 ps source, at 1.15 times the top ring
       frequency of each corner (4.14 GHz, 3.22 GHz at the low supply).
     - ``core_phase`` bench at every corner.
   * - RV14
     - restorer_loop drove the restorer from a clean clock through a copy of
       the tap buffer. With the ring's own tap at ss_cold and the top code
       the duty loop had oscillated (period near 21 ns, clk duty 40 to 54%)
       while the bench read 66 degrees, so restorer_stability was an upper
       bound where the ring's edges are slow.
     - serious
     - restorer_loop is a command bench. It finds the trim code with the lo
       bench's search and drives the restorer from the bias and ring at that
       code, each loop opened by a series injection at its running point. It
       read 37.0 degrees for the duty loop at ss_cold (111.7 from the clean
       clock), so the integrator's tail current was halved, which gives
       57.8 degrees there and 83.3 at tt, with restorer start-up still
       within 10.4 ns. The lo bench prints the peak-to-peak clk duty over
       its window.
     - ``restorer_loop`` bench at every corner (restorer_stability) and the
       ``lo`` bench at every corner (clk_duty_ripple, at most 2 points).
   * - RV15
     - The fall-to-rise lead comes from a falling path that is mostly NMOS,
       so it grows on fs silicon and shrinks on sf. At fs, 85 C and 1.08 V
       the duty falls to about 22.75% at the top code.
     - moderate
     - Not fixed yet. The lead must be set within each device type, so that
       the falling and rising paths hold the same mix of NMOS-driven and
       PMOS-driven stages. A first attempt with wider rising-path pull-ups
       met the duty at fs_hot_low but left 0.7 ps of gap at tt and overlap
       at ff_cold and sf_cold_high (doc/attempts, fall_lead_1). The falling
       path's NMOS need more fingers in the layout.
     - ``make crossings`` (core at the skewed crossings); the miss stands in
       signoff/pending (crossing-fs-hot-low-duty).
   * - RV16
     - With the wire of a compact layout as loads the register ran at ss_hot
       only at 2.8 GHz with a duty of 22.56%.
     - serious
     - The targets went into the schematic first (2 fF on each storage node,
       20 fF on each clock, 10 fF on q, 15 fF on lo), the Q pull-ups to 1 um
       for the duty and the driver pull-ups to 3.7 um for the rise. The
       register then runs at ss_hot at 2.8 GHz with a duty of 23.3% and at
       tt at 4.14 GHz, but not at 3.22 GHz at ss_hot. Three attempts at that
       margin are recorded.
     - ``core`` bench at every corner with the bench clock of the corner,
       the lo bench at every corner, and doc/attempts (core_margin).
   * - SC1
     - Slow corners, code 31: 12 and 8 of 20 mismatch samples stopped, the
       register clock outside its window.
     - serious
     - Tapered restorer drivers, balanced clock loads, duty-neutral clock
       gate. 18 of 20 start at each corner.
     - ``make startup-mismatch-slow``, signoff/pending.
