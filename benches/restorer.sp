Gabrix ring and restorer start-up
* ---------------------------------------------------------------------------
* restorer.sp : ring and restorer start-up from pd release
* ---------------------------------------------------------------------------

* Start-up (startup_ns) counts from the pd release at 2 ns until clk and
* clkb swing rail to rail and every clk cycle after it has a duty within
* 45 to 55%; swing_ns and duty_ns give the two parts. The settled figures
* are taken over the last 4 ns: the clk duty (clk_duty_pct), the clk/clkb
* crossing skew (skew_ps), the frequency, and the power of the ring and of
* the restorer on their own supplies (ring_mw, restorer_mw, the latter
* with the 10 fF loads on clk and clkb).

* ---------------------------------------------------------------------------
* Supplies, reference and controls
* ---------------------------------------------------------------------------

Vdd    vdd      0   {vdd}
Vss    vss      0   0

Iref   0        iref 10u
Rref   iref     0    10Meg
Cref   iref     0    1p

Vpd    pd_src   0   PWL(0 {vdd} 2n {vdd} 2.05n 0)
Xpd    pd       pd_src vdd vss sg13g2_buf_1
Vhigh  high_src 0   {vdd}
Vlow   low_src  0   0
Xt0    trim0    low_src  vdd vss sg13g2_buf_1
Xt1    trim1    low_src  vdd vss sg13g2_buf_1
Xt2    trim2    low_src  vdd vss sg13g2_buf_1
Xt3    trim3    low_src  vdd vss sg13g2_buf_1
Xt4    trim4    high_src vdd vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Bias at code 16, the middle of the range, ring and restorer
* ---------------------------------------------------------------------------

Xbias  iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd vss gabrix_bias
Xring  bias_p bias_n pd tap vdd_ring vss gabrix_ring
Xrest  tap pd clk clkb vdd_rest vss gabrix_restorer
Vring  vdd_ring 0   {vdd}  ; ring supply, for its power
Vrest  vdd_rest 0   {vdd}  ; restorer supply, for its power
Cclk   clk      0   10f    ; estimated wire load, release counter and clock gate
Cclkb  clkb     0   10f    ; estimated wire load, release counter and clock gate

.control
save v(clk) v(clkb) v(vdd) i(Vdd) i(Vring) i(Vrest)
tran 2p 30n
let vdd_v = v(vdd)[0]
let low  = 0.1*vdd_v
let mid  = 0.5*vdd_v
let high = 0.9*vdd_v

* Rail to rail: every 0.7 ns window must see both clocks below 10% and
* above 90%. The window is longer than the slowest period, so the last
* window that fails marks the start of rail-to-rail clocks.
let last_swing = 2.05n
let k = 0
while k < 272
  let start = 2.05n + k*0.1n
  let stop  = start + 0.7n
  meas tran clk_min  min v(clk)  from=$&start to=$&stop
  meas tran clk_max  max v(clk)  from=$&start to=$&stop
  meas tran clkb_min min v(clkb) from=$&start to=$&stop
  meas tran clkb_max max v(clkb) from=$&start to=$&stop
  if (clk_min > low) | (clk_max < high) | (clkb_min > low) | (clkb_max < high)
    let last_swing = stop
  end
  let k = k + 1
end

* Duty of every clk cycle from its mid-rail crossings after release: a
* cycle outside 45 to 55% marks the clocks as not started until its end.
* The rising crossings are counted first, so that no measure runs past the
* end of the run.
let clk_hi = v(clk) gt $&mid
let npts = length(clk_hi)
let n_1 = npts - 1
let n_2 = npts - 2
let step_up = (clk_hi[1,$&n_1] - clk_hi[0,$&n_2]) gt 0.5
let t_up = time[1,$&n_1]
let up_all  = step_up * (t_up gt 2.05n)
let up_late = step_up * (t_up gt 25.5n)
let n_rise = mean(up_all)*length(up_all)
let n_late = mean(up_late)*length(up_late)

let last_duty = 2.05n
let duty_worst_pct = 50
let rise = 1
while rise < n_rise
  let r2 = rise + 1
  meas tran t_r1 when v(clk)=$&mid rise=$&rise td=2.05n
  meas tran t_r2 when v(clk)=$&mid rise=$&r2 td=2.05n
  meas tran t_f1 when v(clk)=$&mid fall=1 td=$&t_r1
  let duty_k = 100*(t_f1 - t_r1)/(t_r2 - t_r1)
  if (duty_k < 45) | (duty_k > 55)
    let last_duty = t_r2
  end
  let rise = rise + 1
end

let last_bad = last_swing
if last_duty > last_bad
  let last_bad = last_duty
end
let startup_ns = (last_bad - 2n)*1e9
let swing_ns = (last_swing - 2n)*1e9
let duty_ns = (last_duty - 2n)*1e9

* Settled figures over the last 4 ns: clk duty over four cycles, the
* clk/clkb crossing skew (each clk edge against the nearest opposite clkb
* edge, the larger of the two), frequency, and the supply power of bias,
* ring and restorer together and of the ring and the restorer alone. A clock that stopped gives start-up at the run's end.
if n_late < 6
  let startup_ns = 30
  echo "startup_ns = $&startup_ns"
  echo "clk_stopped = 1"
else
  echo "startup_ns = $&startup_ns"
  echo "swing_ns = $&swing_ns"
  echo "duty_ns = $&duty_ns"
  meas tran c_r1 when v(clk)=$&mid rise=1 td=25.5n
  meas tran c_r2 when v(clk)=$&mid rise=2 td=25.5n
  meas tran c_r3 when v(clk)=$&mid rise=3 td=25.5n
  meas tran c_r4 when v(clk)=$&mid rise=4 td=25.5n
  meas tran c_r5 when v(clk)=$&mid rise=5 td=25.5n
  meas tran c_f1 when v(clk)=$&mid fall=1 td=$&c_r1
  meas tran c_f2 when v(clk)=$&mid fall=2 td=$&c_r1
  meas tran c_f3 when v(clk)=$&mid fall=3 td=$&c_r1
  meas tran c_f4 when v(clk)=$&mid fall=4 td=$&c_r1
  let period = (c_r5 - c_r1)/4
  let clk_duty_pct = 100*(c_f1 + c_f2 + c_f3 + c_f4 - c_r1 - c_r2 - c_r3 - c_r4)/(c_r5 - c_r1)
  meas tran b_fa when v(clkb)=$&mid fall=1 td=$&c_r1
  meas tran b_fb when v(clkb)=$&mid fall=1 td=25.5n
  meas tran b_ra when v(clkb)=$&mid rise=1 td=$&c_f1
  meas tran b_rb when v(clkb)=$&mid rise=1 td=$&c_r1
  let sk_r = c_r2 - b_fa
  if abs(c_r2 - b_fb) < abs(sk_r)
    let sk_r = c_r2 - b_fb
  end
  if abs(c_r1 - b_fb) < abs(sk_r)
    let sk_r = c_r1 - b_fb
  end
  let sk_f = c_f1 - b_ra
  if abs(c_f1 - b_rb) < abs(sk_f)
    let sk_f = c_f1 - b_rb
  end
  let skew_rise_ps = sk_r*1e12
  let skew_fall_ps = sk_f*1e12
  let skew_ps = abs(skew_rise_ps)
  if abs(skew_fall_ps) > skew_ps
    let skew_ps = abs(skew_fall_ps)
  end
  let f_ghz = 1/period/1e9
  meas tran idd_avg avg i(Vdd) from=25.5n to=29.5n
  meas tran iring_avg avg i(Vring) from=25.5n to=29.5n
  meas tran irest_avg avg i(Vrest) from=25.5n to=29.5n
  let power_mw = -(idd_avg + iring_avg + irest_avg)*vdd_v*1e3
  let ring_mw = -iring_avg*vdd_v*1e3
  let restorer_mw = -irest_avg*vdd_v*1e3
  echo "clk_duty_pct = $&clk_duty_pct"
  echo "skew_ps = $&skew_ps"
  echo "skew_rise_ps = $&skew_rise_ps"
  echo "skew_fall_ps = $&skew_fall_ps"
  echo "f_ghz = $&f_ghz"
  echo "power_mw = $&power_mw"
  echo "ring_mw = $&ring_mw"
  echo "restorer_mw = $&restorer_mw"
end
.endc

.end
