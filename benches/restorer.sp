Gabrix ring and restorer start-up
* ---------------------------------------------------------------------------
* restorer.sp : ring and restorer start-up from pd release
* ---------------------------------------------------------------------------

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
Xt0    trim0    high_src vdd vss sg13g2_buf_1
Xt1    trim1    high_src vdd vss sg13g2_buf_1
Xt2    trim2    high_src vdd vss sg13g2_buf_1
Xt3    trim3    low_src  vdd vss sg13g2_buf_1
Xt4    trim4    low_src  vdd vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Bias at code 7, ring and restorer
* ---------------------------------------------------------------------------

Xbias  iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd vss gabrix_bias
Xring  bias_p bias_n pd tap vdd vss gabrix_ring
Xrest  tap pd clk clkb vdd vss gabrix_restorer
Cclk   clk      0   10f    ; estimated wire load, release counter and clock gate
Cclkb  clkb     0   10f    ; estimated wire load, release counter and clock gate

.control
save v(clk) v(clkb) v(vdd)
tran 2p 25n
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* Every 0.7 ns window must see both clocks below 10% and above 90%. The
* window is longer than the slowest period, so the last window that fails
* marks the start of rail-to-rail clocks.
let last_bad = 2.05n
let k = 0
while k < 222
  let start = 2.05n + k*0.1n
  let stop  = start + 0.7n
  meas tran clk_min  min v(clk)  from=$&start to=$&stop
  meas tran clk_max  max v(clk)  from=$&start to=$&stop
  meas tran clkb_min min v(clkb) from=$&start to=$&stop
  meas tran clkb_max max v(clkb) from=$&start to=$&stop
  if (clk_min > low) | (clk_max < high) | (clkb_min > low) | (clkb_max < high)
    let last_bad = stop
  end
  let k = k + 1
end
let startup_ns = (last_bad - 2n)*1e9
echo "startup_ns = $&startup_ns"

meas tran period trig v(clk) val=0.6 td=20n rise=1 targ v(clk) val=0.6 td=20n rise=4
let f_ghz = 3/period/1e9
echo "f_ghz = $&f_ghz"
.endc

.end
