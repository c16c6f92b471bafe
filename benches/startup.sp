Gabrix start-up from power-down release
* ---------------------------------------------------------------------------
* startup.sp : whole generator from pd release
* ---------------------------------------------------------------------------
.include $ROOT/spice/gabrix.spice
.include $ROOT/benches/fixture.spice

.param release_ns = 100

* The supplies ramp up from zero with pd high, as at power-up, because the
* power-down operating point does not converge at tt and ss_cold. pd falls
* once the reference pin has settled: it starts at its tt level, and its
* 1 pF settles through about 32 kOhm, so 100 ns leave under 0.01 V at any
* corner.
Vdd    vdd    0  pwl(0 0 1n {vdd})
Vbench vbench 0  pwl(0 0 1n {vdd})
Xref   iref 0  gabrix_reference
.ic v(iref)=0.62
Xpd    pd vbench 0  gabrix_pd_control release_ns={release_ns}
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_typical
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

* The restorer clock and the gate enable give the clk duty at the moment the
* register clock starts.
.tran 2p 192n 0 5p uic
.control
save v(pd) v(xdut.clk) v(xdut.xwake.enable) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.dat v(pd) v(xdut.clk) v(xdut.xwake.enable) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc
.end
