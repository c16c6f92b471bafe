# Gabrix

Gabrix is a four-phase, 25% duty-cycle quadrature LO generator at 900 MHz for
the wake-up receiver of a duty-cycled sub-GHz microcontroller, on IHP SG13G2
with sg13_lv devices at 1.2 V. A three-stage current-starved ring runs at
3.6 GHz, four times the LO frequency. A self-biased restorer turns its
waveform into complementary rail-to-rail clocks, which clock a one-hot
four-stage shift register of static transmission-gate master-slave flops.
Every phase edge is launched by the same clock edge, so the I/Q phase
accuracy is set by four matched flop-and-driver paths and not by the ring.
The ring is free-running and a 5-bit binary current trim sets its frequency.

```
 iref ──► bias mirror ──bias_p/bias_n──► ring 3.6 GHz ──► restorer ──clk/clkb──┬─► release counter (64 edges)
 trim[4:0] ─┘                                               (duty loop)       │        │ enable
 pd ──► all blocks                                                            └─► clock gate ──► clock buffer
                                                                                                    │
             lo_i, lo_q, lo_ib, lo_qb ◄── 4 tapered drivers ◄── one-hot shift register (reset 1000) ◄┘
             tap_i, tap_q (50%) ◄── 2 set-reset latches on the phases ──► test logic (prescaler ÷4, counter, serial port)
```

## 1. Results

This release works on transistors at all five corners with its core drawn
and extracted: every LO cycle is correct at tt, ss_hot, ss_cold, ff_cold and
ff_hot with nominal devices, the slow corners at the top trim code. Every
figure below is from the sign-off run of `.ci/run` on a clean clone of
commit fdc040e (bench and corner named). In the generator's benches the drawn core is simulated from
its extracted layout and the other blocks from their schematics with
estimated wire loads, except the model and test rows, which are from the
model, the logic and its flow. Rows that are not met stand in
`signoff/pending` with their reasons. The datasheet, `doc/datasheet.rst`,
gives the pins, the conditions of use, the curves, the layout, the test
mode and the model.

| Row | Limit | Figure (bench, corner) | Status |
|---|---|---|---|
| function_typical | 16 good cycles or more | 25 (lo, tt) | met |
| function_corners | 16 good cycles or more | 25 or 26 at every corner (lo) | met |
| trim_step | 2% or less | 1.85% worst (trim, ss_cold) | met |
| trim_error | 1% or less | 0.33% (lo, tt), 0.59% (lo, ff_cold), 0.24% (lo, ff_hot); 21.9% (ss_hot) and 24.4% (ss_cold) at the top code, out of reach | open |
| duty_low, duty_high | 23.0 to 25.0% | 23.88% (lo, ss_hot) to 24.78% (lo, ff_cold) | met |
| overlap | 8 ps or less | 0 ps at every corner (lo) | met |
| phase_error_typical | 1.0 degree or less | 0.003 degree (lo, tt) | met |
| phase_error_mismatch | 2.5 degrees or less, worst of 20 | 1.07 degree, one sigma 0.48 (phase, tt, 20 samples) | met |
| startup_time | 80 ns or less | 36.0 ns worst with nominal devices (startup, ss_cold); 2 of 20 mismatch samples at ss_cold and 2 of 20 at ss_hot never start (startup, code 31, `make startup-mismatch-slow` on the circuit of d970a94) | unmet over mismatch at ss_cold and ss_hot |
| startup_sequence | none wrong | 0 at every corner (startup) | met |
| restorer_startup | 20 ns or less | 10.3 ns worst (restorer, ss_cold) | met |
| restorer_stability | 45 degrees or more | 71.6 worst (restorer_loop, ss_cold, ring input) | met |
| power_enabled | 6 mW or less | 4.48 mW (power, tt) | met |
| power_down_current | 15 uA or less | 1.28 uA worst (pd_current, ff_hot) | met |
| phase_noise, stretch | -95 dBc/Hz or less | -81.6 to -75.2 dBc/Hz estimate from .noise at tt, ss_hot and ff_hot; no figure at ss_cold and ff_cold, where the bench's operating point does not converge (phase_noise) | not met, gates nothing |
| model_frequency | 3% or less | 1.49% worst (model, ff_hot) | met |
| test_count, test_flag, test_bench, test_reset | 1 count, no wrong flag, no failure, no unknown | 0, 0, 0 of 75, 0 (test_mode) | met |
| flow_setup, flow_hold, flow_route | 0 ns or more, no violation | 0.071 ns, 0.104 ns, 0 (flow) | met |
| core_phase_error (drawn core) | 1.0 degree or less | 0.003 to 0.017 degree at tt and the fast corners; token lost at ss_hot and ss_cold from the 3.22 GHz bench clock (core_phase, extracted) | open |

Rows of the project's own guard the 50% test tap (51.7 to 53.6%, lo), the
crossing of fast silicon with the low supply (within 0.25% of 3.6 GHz,
trim at ff_cold and ff_hot with vdd = 1.08 V), the trim error where the
trim reaches 900 MHz (tt, ff_cold and ff_hot), the clk duty at the
restorer output (49.8 to 50.7%, restorer) and its peak-to-peak ripple over
the LO window (0.29 point worst, lo, ff_cold), the clk duty at the clock
gate's opening (50.0 to 51.3%, startup), the pulse-width slack of the first
prescaler flop (0.162 ns, flow), the restart after a lost reference
(42.4 ns and no wrong sequence, absent_reference, tt) and the LO edges into
the mixer load at tt (50.3 ps rise and 41.6 ps fall, lo). All of them are
met.

The four phases at tt in the last nanoseconds of the startup bench are shown
below. The plot was made by benches/plot_phases.py from the startup run at tt
of the sign-off run, as `make plots` makes it.

![Four LO phases at tt](doc/gabrix_phases.png)

## 2. Use

Two commands cover normal work. Both run from the project root.

| Command | What it does |
|---|---|
| `make run` | Simulates the whole generator on transistors at the typical corner from power-down release and plots the four phases into `build/gabrix_phases.png` (needs matplotlib). |
| `make test` | Runs the measurement and model tests (`python3 -m pytest -q tests`), draws the core (`make layout`), then runs `signoff run` on `signoff/gabrix.toml` (the generator, kind models) and `signoff/gabrix_core.toml` (the drawn core, kind analog), the whole sign-off. |

`make layout` draws the core with Magic from `layout/gabrix_core.tcl` into
`build/layout/gabrix_core.gds`, and `make layout-png` renders it into
`doc/gabrix_core_layout.png` with KLayout. `make plots` draws the
datasheet's trim, start-up and phase plots from the runs of the last
sign-off of `signoff/gabrix.toml` (needs matplotlib).

The project needs these tools on the PATH: ngspice (45 was used), Magic,
Netgen, KLayout, Icarus Verilog (iverilog and vvp), Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy
and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list in `signoff/pending`, which CI prints. `.ci/run` installs
what it uses and then calls `make test`.

While a block is designed, one bench is run at one corner with
`signoff sim signoff/gabrix.toml BENCH --corner tt`.

## 3. Blocks

Each analog block is one hand-written SPICE subcircuit in `spice/`. The top
level `spice/gabrix.spice` holds only connections. The model is in
`model/` and the test logic in `rtl/`. The blocks are listed below.

| Block | Ports | Function |
|---|---|---|
| gabrix_bias | iref pd trim0..trim4 bias_p bias_n vdd vss | Cascoded NMOS mirror from iref, a base leg of 32 LSB and binary legs of 1 to 16 LSB, into a PMOS diode and a replica NMOS diode that share one cascode gate |
| gabrix_ring | bias_p bias_n pd tap vdd vss | Three current-starved inverters, a power-down clamp on every node, and an equal two-inverter buffer on every node (one tap, two dummies) |
| gabrix_restorer | in pd clk clkb vdd vss | MIM coupling into a self-biased inverter, a tapered chain of squaring inverters, matched clk and clkb paths with no positive feedback, and a duty loop held at its mid-point in power-down |
| gabrix_release | clk clkb pd enable vdd vss | 64-edge ripple counter on clkb, reset by pd, retimed by a flop on the falling clk edge and two latches, so that the enable changes only while clk is low |
| gabrix_enable_latch | d clk clkb pd q vdd vss | Latch open while clk is low, cleared by pd, with a wide pull-up into the clock gate |
| gabrix_clock_gate | clk enable clk_gated vdd vss | NAND and inverter that pass clk to the core once enabled |
| gabrix_wake | clk clkb pd clk_gated vdd vss | Release counter and register clock gate |
| gabrix_flop | d clk clkb set reset q vdd vss | Static TG master-slave flop, set and reset in the clocked feedback only |
| gabrix_clock_buffer | clk_gated clk_reg clkb_reg vdd vss | Balanced complementary register clocks |
| gabrix_shift_register | clk_reg clkb_reg pd q_i q_q q_ib q_qb vdd vss | Four flops in a one-hot ring, loaded with 1000 by pd |
| gabrix_driver | in out vdd vss | Tapered mixer-gate driver, with separate gate drivers for the output pull-down and pull-up, the pull-down leading |
| gabrix_tap_gates | set_phase reset_phase hold set reset vdd vss | NOR input gates of one test tap latch |
| gabrix_tap | set reset out vdd vss | NOR set-reset latch giving a 50% copy of a phase |
| gabrix_core | clk_gated pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss | Clock buffer, register, drivers and taps, the drawn block |
| gabrix | iref pd trim0..trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss | Top level |
| gabrix_model | pd trim[4:0] lo_i lo_q lo_ib lo_qb tap_i tap_q | Real-number SystemVerilog model, ring period a/I(code) + b |
| gabrix_test | clk_ref rst_n test_en tap_i tap_q tp_shift tp_din tp_dout done pass | Production test logic, prescaler, 1024-cycle gate, 14-bit counter, limits and serial port |

The pins and the conditions of use are in the datasheet.

## 4. Benches

Every bench feeds its controls through kit buffer cells and the reference
through 10 MOhm and 1 pF, and loads each output with a 40 um sg13_lv mixer
switch and 20 fF (`benches/fixture.spice`). Waveforms are measured by the
`gabrix` Python package, which is tested on synthetic waveforms in `tests/`.
Every bench that holds the core simulates its extracted layout. The benches
are listed below.

| Bench | Circuit | Figures |
|---|---|---|
| lo | trim search on bias, ring and restorer, then the whole generator for 25 LO cycles after settling, again at a neighbouring code where the running core's offset puts it nearer | good_cycles, trim_error_pct, duty_min_pct, duty_max_pct, overlap_ps, phase_error_deg, rise_ps, fall_ps, tap_duty_pct, clk_duty_ripple_pct |
| trim | bias, ring and restorer at all 32 codes, with the restorer's supply ramped where its operating point fails | step_max_pct, a_ps_ua, b_ps, code_span_ratio, target_error_pct |
| model | bias, ring and restorer at codes 8 and 23 at the corner, a supply step and a temperature step, the fit, the model in Icarus and the whole generator at the code that the model picks | freq_error_pct and the fitted parameters |
| phase | restorer, the wake block's retiming flop, latches and clock gate, and the core from a 3.6 GHz source, 20 mismatch samples at tt | phase_error_deg, phase_skew_deg |
| startup | whole generator at the trim code `code` (26 unless set), pd released at 26 ns after a power-up in power-down with the reference pin joined at its level, stopped once settled | startup_ns, wrong_sequences, gate_clk_duty_min_pct, gate_clk_duty_max_pct, reg_clk_duty_min_pct, reg_clk_duty_max_pct (clk_reg after the gate opens) |
| absent_reference | whole generator, iref removed while enabled, restored, then pd cycled | restart_ns, restart_wrong_sequences |
| restorer | bias, ring and restorer from release | startup_ns (rail to rail and duty within 45 to 55%), clk_duty_pct, skew_ps |
| restorer_loop | trim search, then bias, ring and restorer at that code, each restorer loop opened at its running operating point | phase_margin_deg, pm_selfbias_deg, pm_duty_deg |
| power | whole generator enabled at the typical code | power_mw |
| pd_current | whole generator in power-down after a power-up | idd_ua |
| phase_noise | starving-current noise by .noise and df/dI of the ring, an estimate | pn_1mhz_dbc, pn_bias_dbc, pn_ring_dbc |
| test_mode | test logic around the model in Icarus, no corners | count_error, flag_errors, failures, reset_unknowns |
| flow | test logic through the stock OpenROAD flow at its slow and fast corners, no corners of its own | setup_slack_ns, hold_slack_ns, pulse_width_slack_ns, violations |
| ring_sweep | ring alone against its starving current | fon_ghz, a_ps_ua, b_ps |
| flop | one flop with the real clock buffer, clock set by clock_ghz | clk_to_q_ps, setup_ps, skew_ps, budget_ps |
| bias_release | bias alone from release | settle_ns, replica_error_pct, headroom figures |
| core | wake block and core from a bench clock 1.15 times the corner's top ring frequency | good_cycles, release, edge, gap and power figures |
| restorer_step | duty loop response to a trip-point step | settling and overshoot |
| core_phase | drawn core alone from a bench clock 1.15 times the corner's top ring frequency (`signoff/gabrix_core.toml`) | phase_error_deg |

Three sweeps run outside CI and their results are kept in
`doc/design_notes.rst`. `make crossings` runs the bias_release, ring_sweep,
restorer and core benches at corners that the specification's ranges allow
but the locked table does not hold (slow silicon cold at 1.32 V, fast
silicon hot at 1.08 V, passives against transistors, and skewed sf and fs
process). `make startup-mismatch` runs the startup bench over 20 mismatch
samples at tt and over eight pd release times across one ring period.
`make startup-mismatch-slow` runs it over 20 mismatch samples at ss_cold
and ss_hot at code 31, the code that the lo bench takes there.

The phase-noise figure is an estimate from .noise, because ngspice has no
periodic noise analysis. It takes the starving devices' current noise at the
operating point, turns it into frequency noise through the ring's own df/dI,
and divides by four for the LO. The white noise that each inverter injects
during its own transition is left out.

Four faults are planted by patches in `tests/faults/`, each applied by the
sign-off to a copy of the project. They are listed below.

| Fault | Slip | Row that catches it |
|---|---|---|
| trim_weight | the 8 LSB trim leg drawn with 4 units | model_frequency |
| bias_switch_polarity | the base leg's drain switch driven by pd in place of pd_bar | power_down_current |
| gate_1023 | the test gate counts 1023 reference cycles | test_count |
| layout_q_clock_arms | the Q quadrant's clock arms crossed in the layout | LVS of gabrix_core |

## 5. Layout

The core (clock buffer, register, drivers and taps) is drawn by one Magic Tcl
script, `layout/gabrix_core.tcl`, from the kit's device generators, with the
sizes read from the spice files. Each flop is a compact cell, one NMOS row
under one PMOS row with its storage nodes joined on metal1 inside the cell.
The four flops form a ring around the central clock buffer with their clock
pins facing it, and the quadrants are copies turned by 90 degrees, so every
flop-to-flop wire, clock arm and driver wire is an exact copy. The picture
below is made by `make layout-png` from the GDS of `make layout`.

![Layout of the register core](doc/gabrix_core_layout.png)

The core is 1751 um2 (14828 um2 in the previous layout). It passes the
kit's DRC with no error and matches its schematic, and the planted crossed
clock arms fail that match (gabrix_core, sign-off run). Its extracted
wiring is 17.6 and 18.8 fF on the register clocks, 6.1 to 6.2 fF on each
q, 2.2, 3.3 and 2.9 fF on each flop's master, masterb and slave, and 4.7 to
4.8 fF on each lo net inside the core (pex, scratch configuration of the
same checks). The extracted core runs at 4.14 GHz at tt and the fast
corners and at ss_hot up to 3.1 GHz, short of the 3.22 GHz margin clock
there (core_phase).

## 6. Status

This release meets every binding row of the specification built so far at
every corner and over the 20 mismatch samples at tt, with the core
extracted, except trim_error at the slow corners, which is out of reach of
the trim, and core_phase_error at the slow corners, where the drawn core
runs at the generator's own 2.8 GHz but not at 1.15 times it. Start-up at
the slow corners fails over mismatch. At code 31, 2 of the 20 mismatch
samples at ss_cold and 2 of 20 at ss_hot never reach a correct sequence,
because the restorer's clock stops after release
(`make startup-mismatch-slow`). What is not met is listed in
`signoff/pending` with its best figure. The design review is in
`doc/design_review.rst`, the design failures met so far, with their cause
and fix, are in `doc/design_notes.rst`, and the recorded attempts at the
slow-corner trim reach, the register's margin and the slow-corner start-up
are in `doc/attempts/`.
