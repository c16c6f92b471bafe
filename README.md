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
             tap_i, tap_q (50%) ◄── 2 set-reset latches on the phases
```

## 1. Results

This release works on transistors at all five corners: every LO cycle is
correct at tt, ss_hot, ss_cold, ff_cold and ff_hot, the slow corners at the
top trim code. Every figure below is from the schematic with estimated wire
loads, made by the sign-off run of `signoff run signoff/gabrix.toml` (bench
and corner named), which CI repeats; none is from the extracted core yet.
Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Figure (bench, corner), schematic | Status |
|---|---|---|---|
| function_typical | 16 good cycles or more | 25 (lo, tt) | met |
| function_corners | 16 good cycles or more | 25 at every corner (lo) | met |
| trim_step | 2% or less | 1.84% worst (trim, ss_cold) | met |
| trim_error | 1% or less | 0.09% (lo, tt), 0.21% (lo, ff_cold), 0.44% (lo, ff_hot); 22.1% (ss_hot) and 24.7% (ss_cold) at the top code, out of reach | open |
| duty_low, duty_high | 23.0 to 25.0% | 23.62% (lo, ss_hot) to 24.31% (lo, ff_cold) | met |
| overlap | 8 ps or less | 0 ps at every corner (lo) | met |
| phase_error_typical | 1.0 degree or less | 0.012 degree (lo, tt) | met |
| phase_error_mismatch | 2.5 degrees or less, worst of 20 | 1.30 degrees, one sigma 0.51 (phase, tt, 20 samples) | met |
| startup_time | 80 ns or less | 36.7 ns worst (startup, ss_cold) | met |
| startup_sequence | none wrong | 0 at every corner (startup) | met |
| restorer_startup | 20 ns or less | 10.4 ns worst (restorer, ss_cold) | met |
| restorer_stability | 45 degrees or more | 94.5 worst (restorer_loop, ff_cold) | met |
| power_enabled | 6 mW or less | 3.74 mW (power, tt) | met |
| power_down_current | 15 uA or less | 1.16 uA worst (pd_current, ff_hot) | met |
| phase_noise, stretch | -95 dBc/Hz or less | -81.6 to -74.6 dBc/Hz estimate from .noise (phase_noise) | not met, gates nothing |
| model_frequency, test and flow rows | | model, test logic and flow not built yet | open |

Rows of the project's own guard the 50% test tap (tap_duty_low, tap_duty_high,
tap_frequency: 51.3 to 52.6%, lo bench), the crossing of fast silicon with
the low supply (trim_reach_fast_low_supply, trim at ff_cold and ff_hot with
vdd = 1.08 V), the trim error where the trim reaches 900 MHz
(trim_error_reachable at tt, ff_cold and ff_hot), the clk duty at the
restorer output (restorer_clk_duty_low and _high: 48.5 to 49.3%, restorer
bench) and at the clock gate's opening (gate_clk_duty_low and _high: 46.2 to
50.1%, startup bench), and the LO edges into the mixer load at tt
(lo_rise_time and lo_fall_time: 57.3 and 42.4 ps, lo bench). All of them are
met.

The four phases at tt in the last nanoseconds of the startup bench are shown
below. The plot was made by benches/plot_phases.py from the startup run at tt
of the sign-off run, as `make run` makes it.

![Four LO phases at tt](doc/gabrix_phases.png)

## 2. Use

Two commands cover normal work. Both run from the project root.

| Command | What it does |
|---|---|
| `make run` | Simulates the whole generator on transistors at the typical corner from power-down release and plots the four phases into `build/gabrix_phases.png` (needs matplotlib). |
| `make test` | Runs the measurement tests (`python3 -m pytest -q tests`), draws the core (`make layout`), then runs `signoff run` on `signoff/gabrix.toml` (the generator, kind models) and `signoff/gabrix_core.toml` (the drawn core, kind analog), the whole sign-off. |

`make layout` draws the core with Magic from `layout/gabrix_core.tcl` into
`build/layout/gabrix_core.gds`, and `make layout-png` renders it into
`doc/gabrix_core_layout.png` with KLayout.

The project needs these tools on the PATH: ngspice (45 was used), Magic,
Netgen and KLayout, Python 3 with numpy and pytest, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list in `signoff/pending`, which CI prints. `.ci/run` installs what it
uses and then calls `make test`.

While a block is designed, one bench is run at one corner with
`signoff sim signoff/gabrix.toml BENCH --corner tt`.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in `spice/`. The top level
`spice/gabrix.spice` holds only connections. The blocks are listed below.

| Block | Ports | Function |
|---|---|---|
| gabrix_bias | iref pd trim0..trim4 bias_p bias_n vdd vss | Cascoded NMOS mirror from iref, a base leg of 32 LSB and binary legs of 1 to 16 LSB, into a PMOS diode and a replica NMOS diode that share one cascode gate |
| gabrix_ring | bias_p bias_n pd tap vdd vss | Three current-starved inverters, a power-down clamp on every node, and an equal two-inverter buffer on every node (one tap, two dummies) |
| gabrix_restorer | in pd clk clkb vdd vss | MIM coupling into a self-biased inverter, squaring inverters, matched clk and clkb paths with no positive feedback, and a duty loop held at its mid-point in power-down |
| gabrix_release | clk clkb pd enable vdd vss | 64-edge ripple counter, reset by pd, retimed into an enable latch that changes only while clk is low |
| gabrix_wake | clk clkb pd clk_gated vdd vss | Release counter and register clock gate |
| gabrix_flop | d clk clkb set reset q vdd vss | Static TG master-slave flop, set and reset in the clocked feedback only |
| gabrix_clock_buffer | clk_gated clk_reg clkb_reg vdd vss | Balanced complementary register clocks |
| gabrix_shift_register | clk_reg clkb_reg pd q_i q_q q_ib q_qb vdd vss | Four flops in a one-hot ring, loaded with 1000 by pd |
| gabrix_driver | in out vdd vss | Tapered mixer-gate driver, with separate gate drivers for the output pull-down and pull-up, the pull-down leading |
| gabrix_tap_gates | set_phase reset_phase hold set reset vdd vss | NOR input gates of one test tap latch |
| gabrix_tap | set reset out vdd vss | NOR set-reset latch giving a 50% copy of a phase |
| gabrix_core | clk_gated pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss | Clock buffer, register, drivers and taps, the drawn block |
| gabrix | iref pd trim0..trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss | Top level |

The pins of the generator are listed below. Trim bits and pd are CMOS inputs.

| Pin | Direction | Function |
|---|---|---|
| iref | input | 10 uA reference current, which must be present whenever pd is low |
| pd | input | Power-down, active high. Its falling edge starts the generator from the state 1000 |
| trim0..trim4 | input | Binary frequency trim, trim4 is the MSB |
| lo_i, lo_q, lo_ib, lo_qb | output | 25% LO phases, each for one 40 um mixer switch and 20 fF of wire |
| tap_i, tap_q | output | 50% copies of I and Q for the test logic, tap_q a matched dummy |
| vdd, vss | supply | 1.08 to 1.32 V |

Without the reference while pd is low the ring stops, the restorer parks near
its trip point and the register state is lost. A pd cycle after the reference
returns restores 1000 and a clean start.

## 4. Benches

Every bench feeds its controls through kit buffer cells and the reference
through 10 MOhm and 1 pF, and loads each output with a 40 um sg13_lv mixer
switch and 20 fF (`benches/fixture.spice`). Waveforms are measured by the
`gabrix` Python package, which is tested on synthetic waveforms in `tests/`.
The benches are listed below.

| Bench | Circuit | Figures |
|---|---|---|
| lo | trim search on bias, ring and restorer, then the whole generator for 25 LO cycles after settling, again at a neighbouring code where the running core's offset puts it nearer | good_cycles, trim_error_pct, duty_min_pct, duty_max_pct, overlap_ps, phase_error_deg, rise_ps, fall_ps, tap_duty_pct |
| trim | bias, ring and restorer at all 32 codes | step_max_pct, a_ps_ua, b_ps, code_span_ratio, target_error_pct |
| phase | restorer, wake block and core from a 3.6 GHz source, 20 mismatch samples at tt | phase_error_deg, phase_skew_deg |
| startup | whole generator, pd released at 100 ns after a power-up in power-down | startup_ns, wrong_sequences, gate_clk_duty_min_pct, gate_clk_duty_max_pct |
| restorer | bias, ring and restorer from release | startup_ns (rail to rail and duty within 45 to 55%), clk_duty_pct, skew_ps |
| restorer_loop | both restorer loops, each opened at its running operating point | phase_margin_deg, pm_selfbias_deg, pm_duty_deg |
| power | whole generator enabled at the typical code | power_mw |
| pd_current | whole generator in power-down after a power-up | idd_ua |
| phase_noise | starving-current noise by .noise and df/dI of the ring, an estimate | pn_1mhz_dbc, pn_bias_dbc, pn_ring_dbc |
| ring_sweep | ring alone against its starving current | fon_ghz, a_ps_ua, b_ps |
| flop | one flop with the real clock buffer, clock set by clock_ghz | clk_to_q_ps, setup_ps, skew_ps, budget_ps |
| bias_release | bias alone from release | settle_ns, replica_error_pct, headroom figures |
| core | wake block and core from a bench clock set by clock_ghz | good_cycles, release, edge, gap and power figures |
| restorer_step | duty loop response to a trip-point step | settling and overshoot |
| core_phase | drawn core alone from a 3.6 GHz bench clock (`signoff/gabrix_core.toml`) | phase_error_deg |

Two sweeps run outside CI and their results are kept in
`doc/design_notes.rst`. `make crossings` runs the bias_release, ring_sweep,
restorer and core benches at corners that the specification's ranges allow
but the locked table does not hold (slow silicon cold at 1.32 V, fast
silicon hot at 1.08 V, passives against transistors, and skewed sf and fs
process). `make startup-mismatch` runs the startup bench over 20 mismatch
samples at tt and over eight pd release times across one ring period.

The phase-noise figure is an estimate from .noise, because ngspice has no
periodic noise analysis. It takes the starving devices' current noise at the
operating point, turns it into frequency noise through the ring's own df/dI,
and divides by four for the LO. The white noise that each inverter injects
during its own transition is left out.

## 5. Layout

The core (clock buffer, register, drivers and taps) is drawn by one Magic Tcl
script, `layout/gabrix_core.tcl`, from the kit's device generators, with the
sizes read from the spice files. Each quadrant holds a flop on the inner
edge, its clock pins facing the central clock buffer, then the driver and
the tap-gate half of its phase. The four quadrants are copies rotated by 90
degrees about the clock buffer, so every flop-to-flop wire, clock arm and
driver wire is an exact copy. The picture below is made by `make layout-png`
from the GDS of `make layout`.

![Layout of the register core](doc/gabrix_core_layout.png)

The core is 14828 um2. It passes the kit's DRC with no error and matches a
copy of the schematic without its estimated wire loads, and the planted
crossed clock arms fail that match (scratch configuration of the same
checks). Its extracted wiring is 33.9 and 35.4 fF on the register clocks,
19.8 to 20.1 fF on each q net and 15.0 to 15.8 fF on each LO net, against 8,
4 and 5 fF estimated. The extracted core runs at ff_cold and ff_hot but not
at tt at 3.6 GHz or at the slow corners, so the generator's configuration
still simulates the schematic core, and the schematic keeps its estimated
wire loads, which LVS refuses as undrawable elements.

## 6. Status

This release runs on transistors at every corner on the schematic. The drawn
core passes DRC but is not yet signed off by LVS or by its rows once
extracted (section 5). What is not met or not built yet is listed in
`signoff/pending`. The design review is in `doc/design_review.rst`, the
design failures met so far, with their cause and fix, are in
`doc/design_notes.rst`, and the three recorded attempts at the slow-corner
trim reach are in `doc/attempts/`.
