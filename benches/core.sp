Gabrix core from a bench clock, release and one-hot sequence
* ---------------------------------------------------------------------------
* core.sp : core release, sequence, gap, duty and phase
* ---------------------------------------------------------------------------

.param period = 277.78p

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The core has its own supply so that its power is measured alone.
Vdd     vdd       0 {vdd}
Vbench  vdd_bench 0 {vdd}
Vss     vss       0 0

* ---------------------------------------------------------------------------
* Power-down and clocks
* ---------------------------------------------------------------------------
* The clock starts after pd falls, as the restorer does, and rests with clk
* low and clkb high before that.
Vpd     pd_source  0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Xpd     pd         pd_source vdd_bench vss sg13g2_buf_2
Vclk    clk_source 0 pulse(0 {vdd} 2.2n 20p 20p {period/2-20p} {period})
Xclkb   clkb       clk_source vdd_bench vss sg13g2_inv_4
Xclk    clk        clkb       vdd_bench vss sg13g2_inv_4

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
Xcore   clk clkb pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss gabrix_core

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
Xmix_i  vss lo_i  vss vss sg13_lv_nmos w=40u l=0.13u ng=8
Xmix_q  vss lo_q  vss vss sg13_lv_nmos w=40u l=0.13u ng=8
Xmix_ib vss lo_ib vss vss sg13_lv_nmos w=40u l=0.13u ng=8
Xmix_qb vss lo_qb vss vss sg13_lv_nmos w=40u l=0.13u ng=8
Cw_i    lo_i  vss 20f  ; estimated wire load
Cw_q    lo_q  vss 20f  ; estimated wire load
Cw_ib   lo_ib vss 20f  ; estimated wire load
Cw_qb   lo_qb vss 20f  ; estimated wire load
Xpre_i  pre_i pre_ib tap_i vss vdd_bench vdd_bench vss sg13g2_dfrbp_1
Xpre_q  pre_q pre_qb tap_q vss vdd_bench vdd_bench vss sg13g2_dfrbp_1

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set noaskquit
save v(vdd) v(pd) v(clk) v(xcore.clk_reg) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i) vdd#branch
tran 5p 34n

meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran clock_fifth when v(clk)=$&half rise=5
meas tran clock_sixth when v(clk)=$&half rise=6
let clock = clock_sixth - clock_fifth
let lo_period = 4*clock

* release to the first register edge
meas tran pd_fall when v(pd)=$&half fall=1
meas tran first_edge when v(xcore.clk_reg)=$&half rise=1 td=$&pd_fall
let first_edge_ns = 1e9*(first_edge - pd_fall)

* one-hot sequence, one LO cycle at a time from the first rise of I
meas tran start when v(lo_i)=$&half rise=1 td=$&first_edge
let stop = 34n
let cycles = floor((stop - start)/lo_period) - 1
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

* steady cycle figures, the last full cycle
let last_i = rise_i - lo_period
meas tran r_i  when v(lo_i)=$&half  rise=1 td=$&last_i
meas tran f_i  when v(lo_i)=$&half  fall=1 td=$&r_i
meas tran r_q  when v(lo_q)=$&half  rise=1 td=$&r_i
meas tran f_q  when v(lo_q)=$&half  fall=1 td=$&r_q
meas tran r_ib when v(lo_ib)=$&half rise=1 td=$&r_q
meas tran f_ib when v(lo_ib)=$&half fall=1 td=$&r_ib
meas tran r_qb when v(lo_qb)=$&half rise=1 td=$&r_ib
meas tran r_n  when v(lo_i)=$&half  rise=1 td=$&r_qb
let lo_cycle = r_n - r_i
let freq_i_mhz = 1e-6/lo_cycle
let duty_i_pct = 100*(f_i - r_i)/lo_cycle
let gap_iq_ps = 1e12*(r_q - f_i)
let gap_qib_ps = 1e12*(r_ib - f_q)
let gap_ibqb_ps = 1e12*(r_qb - f_ib)
let gap_ps = (gap_iq_ps + gap_qib_ps + gap_ibqb_ps)/3
let phase_error_deg = abs(360*(r_q - r_i)/lo_cycle - 90)

* tap duty, one cycle earlier so that the next tap edge is in the run
let tap_from = r_i - lo_period
meas tran tap_rise when v(tap_i)=$&half rise=1 td=$&tap_from
meas tran tap_fall when v(tap_i)=$&half fall=1 td=$&tap_rise
meas tran tap_next when v(tap_i)=$&half rise=1 td=$&tap_fall
let tap_duty_pct = 100*(tap_fall - tap_rise)/(tap_next - tap_rise)
let tap_freq_mhz = 1e-6/(tap_next - tap_rise)

* core power over the last four LO cycles
let from = r_n - 4*lo_period
meas tran core_current avg vdd#branch from=$&from to=$&r_n
let power_mw = -1e3*core_current*supply

echo "good_cycles = $&good_cycles"
echo "first_edge_ns = $&first_edge_ns"
echo "freq_i_mhz = $&freq_i_mhz"
echo "duty_i_pct = $&duty_i_pct"
echo "gap_ps = $&gap_ps"
echo "gap_iq_ps = $&gap_iq_ps"
echo "gap_qib_ps = $&gap_qib_ps"
echo "gap_ibqb_ps = $&gap_ibqb_ps"
echo "phase_error_deg = $&phase_error_deg"
echo "tap_duty_pct = $&tap_duty_pct"
echo "tap_freq_mhz = $&tap_freq_mhz"
echo "power_mw = $&power_mw"
.endc

.end
