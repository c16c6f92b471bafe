Gabrix wake and core from a bench clock, release, sequence, edges and power
* ---------------------------------------------------------------------------
* core.sp : release timing, one-hot sequence, LO edges, gap, duty and phase
* ---------------------------------------------------------------------------
* The bench clock is 1.15 times the top ring frequency of the corner, 3.6 GHz
* where the trim reaches it and 2.8 GHz at the low supply on slow silicon.
* --at clock_ghz=X sets another.
.include $ROOT/benches/fixture.spice

.param clock_ghz = {vdd < 1.1 ? 3.22 : 4.14}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The core and the wake block have their own supplies, so that the power of
* each is measured alone.
Vdd     vdd       0 {vdd}
Vwake   vdd_wake  0 {vdd}
Vbench  vdd_bench 0 {vdd}
Vss     vss       0 0

* ---------------------------------------------------------------------------
* Power-down and clocks
* ---------------------------------------------------------------------------
* The clock starts after pd falls, as the restorer does, and rests with clk
* low and clkb high before that. Equal kit inverters give both clean, real
* edges that cross together, as the restorer's matched paths should.
Xpd     pd         vdd_bench vss gabrix_pd_control release_ns=2
Vclk    clk_source  0 pulse(0 {vdd} 2.2n 20p 20p {0.5n/clock_ghz-20p} {1n/clock_ghz})
Vclkn   clkn_source 0 pulse({vdd} 0 2.2n 20p 20p {0.5n/clock_ghz-20p} {1n/clock_ghz})
Xclkb   clkb        clk_source  vdd_bench vss sg13g2_inv_16
Xclk    clk         clkn_source vdd_bench vss sg13g2_inv_16

* ---------------------------------------------------------------------------
* Wake block, core and receiver loads
* ---------------------------------------------------------------------------
Xwake   clk clkb pd clk_gated vdd_wake vss gabrix_wake
Xcore   clk_gated pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss gabrix_core
Xloads  lo_i lo_q lo_ib lo_qb tap_i tap_q pd vdd_bench vss gabrix_loads

* 64 release edges and about 12 LO cycles after them
.tran 5p {2.2n + 118n/clock_ghz}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set noaskquit
save v(vdd) v(pd) v(clk) v(clk_gated) v(xwake.enable) v(xcore.clk_reg) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i) vdd#branch vwake#branch
run

meas tran supply find v(vdd) at=1n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let stop = length(time)
let stop = time[stop - 1]
meas tran clock_fifth when v(clk)=$&half rise=5
meas tran clock_sixth when v(clk)=$&half rise=6
let clock = clock_sixth - clock_fifth
let lo_period = 4*clock
meas tran clock_fall when v(clk)=$&half fall=5
let clock_high = clock_fall - clock_fifth

* ---------------------------------------------------------------------------
* Release: count, enable timing against clk, first gated pulse
* ---------------------------------------------------------------------------
meas tran pd_fall when v(pd)=$&half fall=1
meas tran enable_start when v(xwake.enable)=$&low rise=1 td=$&pd_fall
meas tran enable_end when v(xwake.enable)=$&high rise=1 td=$&pd_fall
* clk phase of the enable edge, with the clk rising edges at k*clock + clock_fifth
let start_phase = (enable_start - clock_fifth)/clock - floor((enable_start - clock_fifth)/clock)
let end_cycles = floor((enable_start - clock_fifth)/clock)
let end_phase = (enable_end - clock_fifth)/clock - end_cycles
* time from the clk fall to the enable start, and from the enable end to the next clk rise
let enable_after_fall_ps = 1e12*clock*start_phase - 1e12*clock_high
let enable_before_rise_ps = 1e12*clock*(1 - end_phase)
let enable_margin_ps = min(enable_after_fall_ps, enable_before_rise_ps)
meas tran gated_rise when v(clk_gated)=$&half rise=1 td=$&pd_fall
meas tran gated_fall when v(clk_gated)=$&half fall=1 td=$&gated_rise
meas tran gated_next when v(clk_gated)=$&half rise=1 td=$&gated_fall
meas tran gated_next_fall when v(clk_gated)=$&half fall=1 td=$&gated_next
meas tran first_clock when v(clk)=$&half rise=1 td=$&pd_fall
let release_edges = 1 + floor((gated_rise - first_clock)/clock + 0.5)
let first_pulse_pct = 100*(gated_fall - gated_rise)/(gated_next_fall - gated_next)
meas tran first_edge when v(xcore.clk_reg)=$&half rise=1 td=$&pd_fall
meas tran reg_fall when v(xcore.clk_reg)=$&half fall=1 td=$&first_edge
meas tran reg_second when v(xcore.clk_reg)=$&half rise=1 td=$&reg_fall
meas tran reg_second_fall when v(xcore.clk_reg)=$&half fall=1 td=$&reg_second
let first_reg_pulse_pct = 100*(reg_fall - first_edge)/(reg_second_fall - reg_second)
let first_edge_ns = 1e9*(first_edge - pd_fall)

* ---------------------------------------------------------------------------
* One-hot sequence, one LO cycle at a time from the first rise of I
* ---------------------------------------------------------------------------
meas tran start when v(lo_i)=$&half rise=1 td=$&first_edge
let cycles = floor((stop - start)/lo_period) - 2
let good_cycles = 0
let cycle = 0
let rise_i = start
while cycle < cycles
  meas tran fall_i when v(lo_i)=$&half  fall=1 td=$&rise_i
  meas tran rise_q when v(lo_q)=$&half  rise=1 td=$&rise_i
  meas tran fall_q when v(lo_q)=$&half  fall=1 td=$&rise_q
  meas tran rise_ib when v(lo_ib)=$&half rise=1 td=$&rise_q
  meas tran fall_ib when v(lo_ib)=$&half fall=1 td=$&rise_ib
  meas tran rise_qb when v(lo_qb)=$&half rise=1 td=$&rise_ib
  meas tran fall_qb when v(lo_qb)=$&half fall=1 td=$&rise_qb
  meas tran rise_next when v(lo_i)=$&half rise=1 td=$&rise_qb
  let steps = vector(4)
  let steps[0] = rise_q - rise_i
  let steps[1] = rise_ib - rise_q
  let steps[2] = rise_qb - rise_ib
  let steps[3] = rise_next - rise_qb
  let highs = vector(4)
  let highs[0] = fall_i - rise_i
  let highs[1] = fall_q - rise_q
  let highs[2] = fall_ib - rise_ib
  let highs[3] = fall_qb - rise_qb
  if (vecmin(steps) > 0.75*clock) & (vecmax(steps) < 1.25*clock) & (vecmin(highs) > 0.6*clock) & (vecmax(highs) < 1.4*clock)
    let good_cycles = good_cycles + 1
  end
  let rise_i = rise_next
  let cycle = cycle + 1
end

* ---------------------------------------------------------------------------
* Steady cycle figures, the last full cycle
* ---------------------------------------------------------------------------
let last_i = rise_i - lo_period
meas tran r_i  when v(lo_i)=$&half  rise=1 td=$&last_i
meas tran f_i  when v(lo_i)=$&half  fall=1 td=$&r_i
meas tran r_q  when v(lo_q)=$&half  rise=1 td=$&r_i
meas tran f_q  when v(lo_q)=$&half  fall=1 td=$&r_q
meas tran r_ib when v(lo_ib)=$&half rise=1 td=$&r_q
meas tran f_ib when v(lo_ib)=$&half fall=1 td=$&r_ib
meas tran r_qb when v(lo_qb)=$&half rise=1 td=$&r_ib
meas tran f_qb when v(lo_qb)=$&half fall=1 td=$&r_qb
meas tran r_n  when v(lo_i)=$&half  rise=1 td=$&r_qb
let lo_cycle = r_n - r_i
let freq_i_mhz = 1e-6/lo_cycle
let duties = vector(4)
let duties[0] = 100*(f_i - r_i)/lo_cycle
let duties[1] = 100*(f_q - r_q)/lo_cycle
let duties[2] = 100*(f_ib - r_ib)/lo_cycle
let duties[3] = 100*(f_qb - r_qb)/lo_cycle
let duty_i_pct = duties[0]
let duty_min_pct = vecmin(duties)
let duty_max_pct = vecmax(duties)
* fall-to-rise gap of adjacent phases at VDD/2, negative for an overlap
let gaps = vector(4)
let gaps[0] = 1e12*(r_q - f_i)
let gaps[1] = 1e12*(r_ib - f_q)
let gaps[2] = 1e12*(r_qb - f_ib)
let gaps[3] = 1e12*(r_n - f_qb)
let gap_ps = mean(gaps)
let gap_min_ps = vecmin(gaps)
let overlap_ps = max(0, -gap_min_ps)
let phase_skew_deg = 360*(r_q - r_i)/lo_cycle - 90
let phase_error_deg = abs(phase_skew_deg)

* 10 to 90% edges of lo_i in the same cycle
let edge_from = last_i - clock/2
meas tran rise_low  when v(lo_i)=$&low  rise=1 td=$&edge_from
meas tran rise_high when v(lo_i)=$&high rise=1 td=$&edge_from
meas tran fall_high when v(lo_i)=$&high fall=1 td=$&rise_high
meas tran fall_low  when v(lo_i)=$&low  fall=1 td=$&rise_high
let rise_ps = 1e12*(rise_high - rise_low)
let fall_ps = 1e12*(fall_low - fall_high)

* tap duty, one cycle earlier so that the next tap edge is in the run
let tap_from = r_i - lo_period
meas tran tap_rise when v(tap_i)=$&half rise=1 td=$&tap_from
meas tran tap_fall when v(tap_i)=$&half fall=1 td=$&tap_rise
meas tran tap_next when v(tap_i)=$&half rise=1 td=$&tap_fall
let tap_duty_pct = 100*(tap_fall - tap_rise)/(tap_next - tap_rise)
let tap_freq_mhz = 1e-6/(tap_next - tap_rise)

* core and wake power over the last four LO cycles
let from = r_n - 4*lo_period
meas tran core_current avg vdd#branch from=$&from to=$&r_n
meas tran wake_current avg vwake#branch from=$&from to=$&r_n
let power_mw = -1e3*core_current*supply
let wake_power_mw = -1e3*wake_current*supply
let clock_ghz = 1e-9/clock

echo "clock_ghz = $&clock_ghz"
echo "cycles = $&cycles"
echo "good_cycles = $&good_cycles"
echo "release_edges = $&release_edges"
echo "enable_after_fall_ps = $&enable_after_fall_ps"
echo "enable_before_rise_ps = $&enable_before_rise_ps"
echo "enable_margin_ps = $&enable_margin_ps"
echo "first_pulse_pct = $&first_pulse_pct"
echo "first_reg_pulse_pct = $&first_reg_pulse_pct"
echo "first_edge_ns = $&first_edge_ns"
echo "freq_i_mhz = $&freq_i_mhz"
echo "duty_i_pct = $&duty_i_pct"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "gap_ps = $&gap_ps"
echo "gap_min_ps = $&gap_min_ps"
echo "overlap_ps = $&overlap_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "phase_skew_deg = $&phase_skew_deg"
echo "phase_error_deg = $&phase_error_deg"
echo "tap_duty_pct = $&tap_duty_pct"
echo "tap_freq_mhz = $&tap_freq_mhz"
echo "power_mw = $&power_mw"
echo "wake_power_mw = $&wake_power_mw"
.endc

.end
