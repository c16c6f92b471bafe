Gabrix register flop timing on the real clock buffer
* ---------------------------------------------------------------------------
* flop.sp : flop clk-to-q, setup and clock skew, run at --at clock_ghz=X
* The crossing skew of clk_reg and clkb_reg is bounded at 15 ps: the deck
* reports an error over that.
* ---------------------------------------------------------------------------

.param clock_ghz = 3.6

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Vss     vss 0 0

* ---------------------------------------------------------------------------
* Bench clock into the clock buffer
* ---------------------------------------------------------------------------
Vclk    clk_source 0 pulse(0 {vdd} 1n 20p 20p {0.5n/clock_ghz-20p} {1n/clock_ghz})
Xclk1   clk_bar    clk_source vdd vss sg13g2_inv_2
Xclk2   clk_gated  clk_bar    vdd vss sg13g2_inv_4
Xbuffer clk_gated  clk_reg clkb_reg vdd vss gabrix_clock_buffer
Cclk    clk_reg    vss 8f   ; estimated wire load
Cclkb   clkb_reg   vss 8f   ; estimated wire load

* ---------------------------------------------------------------------------
* Data
* ---------------------------------------------------------------------------
* The data period is four clock periods plus 12 ps, so each window of four
* clock cycles moves both data edges 12 ps closer to their clock edge.
Vdata   data_source 0 pulse(0 {vdd} {1n+1n/clock_ghz-48p} 20p 20p {2n/clock_ghz-20p} {4n/clock_ghz+12p})
Xdata   d data_source vdd vss sg13g2_buf_2
Cd      d vss 3f   ; estimated wire load

* ---------------------------------------------------------------------------
* Flop under test and its loads
* ---------------------------------------------------------------------------
Xflop   d   clk_reg clkb_reg vss vss q  vdd vss gabrix_flop
Cq      q   vss 3f   ; estimated wire load
Xnext   q   clk_reg clkb_reg vss vss q2 vdd vss gabrix_flop
Xload2  vss clk_reg clkb_reg vss vss q3 vdd vss gabrix_flop
Xload3  vss clk_reg clkb_reg vss vss q4 vdd vss gabrix_flop
Xdriver q   lo vdd vss gabrix_driver
Xmixer  vss lo vss vss sg13_lv_nmos w=40u l=0.13u ng=8
Clo     lo  vss 20f  ; estimated wire load

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.tran 2p {1n + 74n/clock_ghz}

.control
set noaskquit
save v(vdd) v(clk_source) v(clk_reg) v(clkb_reg) v(d) v(q)
run

meas tran supply find v(vdd) at=1.1n
let half = supply/2
meas tran src_third when v(clk_source)=$&half rise=3
meas tran src_fourth when v(clk_source)=$&half rise=4
let period = src_fourth - src_third

* crossing skew of the register clocks
let edge = 1n + 10p + 4*period
meas tran skew_rise_clk  when v(clk_reg)=$&half  rise=1 td=$&edge
meas tran skew_rise_clkb when v(clkb_reg)=$&half fall=1 td=$&edge
let edge = edge + period/2
meas tran skew_fall_clk  when v(clk_reg)=$&half  fall=1 td=$&edge
meas tran skew_fall_clkb when v(clkb_reg)=$&half rise=1 td=$&edge
let skew_ps = 1e12*max(abs(skew_rise_clk - skew_rise_clkb), abs(skew_fall_clk - skew_fall_clkb))

* one window of four clock cycles per data offset
* Window 0 is left out because the flop starts from an unknown state.
let windows = 17
let setup_found = 0
let window = 1
let clk_to_q = 0
let setup_ps = 0
let tcq_at_setup = 0
while window < windows
  let edge = 1n + 10p + (4*window + 1)*period
  let early = edge - period/2
  meas tran d_rise when v(d)=$&half rise=1 td=$&early
  meas tran c_rise when v(clk_reg)=$&half rise=1 td=$&edge
  meas tran q_rise when v(q)=$&half rise=1 td=$&c_rise
  let edge = edge + 2*period
  let early = edge - period/2
  meas tran d_fall when v(d)=$&half fall=1 td=$&early
  meas tran c_fall when v(clk_reg)=$&half rise=1 td=$&edge
  meas tran q_fall when v(q)=$&half fall=1 td=$&c_fall
  let setup_now = 1e12*min(c_rise - d_rise, c_fall - d_fall)
  let tcq_now = 1e12*max(q_rise - c_rise, q_fall - c_fall)
  echo "window $&window setup $&setup_now ps clk-to-q $&tcq_now ps"
  if window = 1
    let clk_to_q = tcq_now
  end
  if setup_found = 0
    if tcq_now > 1.1*clk_to_q
      let setup_found = 1
    else
      let setup_ps = setup_now
      let tcq_at_setup = tcq_now
    end
  end
  let window = window + 1
end

let clk_to_q_ps = clk_to_q
let budget_ps = clk_to_q_ps + setup_ps + skew_ps
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "setup_ps = $&setup_ps"
echo "skew_ps = $&skew_ps"
echo "budget_ps = $&budget_ps"
echo "setup_limit_reached = $&setup_found"
* the register clocks must cross within 15 ps at the flops
if skew_ps > 15
  echo "Error: register clock crossing skew $&skew_ps ps is over the 15 ps bound"
end
.endc

.end
