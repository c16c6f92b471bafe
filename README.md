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
 trim[4:0] ─┘                                                                 │        │ enable
 pd ──► all blocks                                                            └─► clock gate ──► clock buffer
                                                                                                    │
             lo_i, lo_q, lo_ib, lo_qb ◄── 4 tapered drivers ◄── one-hot shift register (reset 1000) ◄┘
             tap_i, tap_q (50%) ◄── 2 set-reset latches on the phases
```

## 1. Results

This release works on transistors at tt, ff_cold and ff_hot, and stops at
the two slow corners. The table below gives each row of the specification
with its figure. Every figure is from the schematic with estimated wire
loads, made by `signoff sim signoff/gabrix.toml BENCH` with the bench and
corner named, and the CI run of `signoff run` repeats these runs. Rows that
are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Figure (bench, corner) | Status |
|---|---|---|---|
| function_typical | 16 good cycles or more | 25 (lo, tt) | met |
| function_corners | 16 good cycles or more | 25 (lo, tt, ff_cold, ff_hot), none at ss_hot and ss_cold | open |
| trim_step | 2% or less | 1.88% worst (trim, ss_cold), 1.33% (trim, tt) | met |
| trim_error | 1% or less | 0.09% (lo, tt), 5.3% (lo, ff_cold), 13.1% (lo, ff_hot), slow corners out of range | open |
| duty_low, duty_high | 23.0 to 25.0% | 23.32 to 23.37% (lo, tt), 23.42 to 23.84% (lo, ff_cold, ff_hot) | open at ss |
| overlap | 8 ps or less | 0 ps (lo, tt, ff_cold, ff_hot) | open at ss |
| phase_error_typical | 1.0 degree or less | 0.024 degree (lo, tt) | met |
| phase_error_mismatch | 2.5 degrees or less, worst of 20 | 3.01 degrees, one sigma 0.82 (phase, tt, 20 samples) | open |
| startup_time | 80 ns or less | 22.0 ns (startup, tt), 17.0 and 16.7 ns (startup, ff_cold, ff_hot) | open at ss |
| startup_sequence | none wrong | 0 (startup, tt, ff_cold, ff_hot) | open at ss |
| restorer_startup | 20 ns or less | 3.15 ns (restorer, tt), 22.05 ns (restorer, ss_hot) | open |
| restorer_stability | 45 degrees or more | 77.7 (restorer_loop, tt), 75.8 worst (ff_cold) | met |
| power_enabled | 6 mW or less | 3.50 mW (power, tt) | met |
| power_down_current | 15 uA or less | 0.016 uA (pd_current, tt), 3.81 uA worst (ff_cold) | met |
| phase_noise, stretch | -95 dBc/Hz or less | -77.3 dBc/Hz estimate from .noise (phase_noise, tt) | not met, gates nothing |
| model_frequency, test and flow rows | | model, test logic and flow not built yet | open |

Rows of the project's own guard the 50% test tap (tap_duty_low, tap_duty_high,
tap_frequency: 51.4 to 52.1% where the generator runs, lo bench) and the
crossing of fast silicon with the low supply (trim_reach_fast_low_supply:
the nearest code lies within 0.26% of 3.6 GHz, trim at ff_cold and ff_hot
with vdd = 1.08 V).

The four phases at tt in the last nanoseconds of the startup bench are shown
below. The plot is made by `make run` and copied here.

![Four LO phases at tt](doc/gabrix_phases.png)

## 2. Use

Two commands cover normal work. Both run from the project root.

| Command | What it does |
|---|---|
| `make run` | Simulates the whole generator on transistors at the typical corner from power-down release and plots the four phases into `build/gabrix_phases.png` (needs matplotlib). |
| `make test` | Runs the measurement tests (`python3 -m pytest -q tests`), then `signoff run signoff/gabrix.toml`, the whole sign-off. |

The project needs these tools on the PATH: ngspice (45 was used), Python 3
with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from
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
| gabrix_bias | iref pd trim0..trim4 bias_p bias_n vdd vss | Cascoded NMOS mirror from iref, a base leg and binary legs of 1 to 16 LSB, into a PMOS diode and a replica NMOS diode |
| gabrix_ring | bias_p bias_n pd tap vdd vss | Three current-starved inverters with a power-down clamp and one minimum tap inverter on each node |
| gabrix_restorer | in pd clk clkb vdd vss | MIM coupling into a self-biased inverter, then matched clk and clkb paths |
| gabrix_flop | d clk clkb set reset q vdd vss | Static TG master-slave flop, set and reset in the clocked feedback only |
| gabrix_release | clk clkb pd enable vdd vss | 64-edge ripple counter, reset by pd, and the enable latch of the clock gate |
| gabrix_clock_buffer | clk_gated clk_reg clkb_reg vdd vss | Balanced complementary register clocks |
| gabrix_shift_register | clk_reg clkb_reg pd q_i q_q q_ib q_qb vdd vss | Four flops in a one-hot ring, loaded with 1000 by pd |
| gabrix_driver | in out vdd vss | Tapered mixer-gate driver, falling edge faster than rising |
| gabrix_tap | set reset out vdd vss | NOR set-reset latch giving a 50% copy of a phase |
| gabrix_core | clk clkb pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss | Release, clock gate, clock buffer, register, drivers and taps |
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
| lo | trim search on bias, ring and restorer, then the whole generator for 25 LO cycles after settling | good_cycles, trim_error_pct, duty_min_pct, duty_max_pct, overlap_ps, phase_error_deg, tap_duty_pct |
| trim | bias, ring and restorer at all 32 codes | step_max_pct, a_ps_ua, b_ps, code_span_ratio |
| phase | restorer and core from a 3.6 GHz source, 20 mismatch samples at tt | phase_error_deg |
| startup | whole generator, pd released at 2 ns | startup_ns, wrong_sequences |
| restorer | bias, ring and restorer from release | startup_ns |
| restorer_loop | restorer self-bias loop by .ac | phase_margin_deg |
| power | whole generator enabled at code 27 | power_mw |
| pd_current | whole generator in power-down | idd_ua |
| phase_noise | starving-current noise by .noise and df/dI of the ring, an estimate | pn_1mhz_dbc, pn_bias_dbc, pn_ring_dbc |
| ring_sweep | ring alone against its starving current | fon_ghz, a_ps_ua, b_ps |
| flop | one flop with the real clock buffer | clk_to_q_ps, setup_ps, skew_ps, budget_ps |
| bias_release | bias alone from release | settle_ns, kick_mv |
| core | core from a 3.6 GHz bench clock | good_cycles and edge figures |

The phase-noise figure is an estimate from .noise, because ngspice has no
periodic noise analysis. It takes the starving devices' current noise at the
operating point, turns it into frequency noise through the ring's own df/dI,
and divides by four for the LO. The white noise that each inverter injects
during its own transition is left out.

## 5. Status

This release is a first cut on transistors at the typical corner. What is not
met or not built yet is listed in `signoff/pending`. The design review is in
`doc/design_review.rst` and the design failures met so far, with their cause
and fix, are in `doc/design_notes.rst`.
