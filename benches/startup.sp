Gabrix start-up from power-down release
* ---------------------------------------------------------------------------
* startup.sp : whole generator from pd release
* ---------------------------------------------------------------------------
.include $ROOT/spice/gabrix.spice
.include $ROOT/benches/fixture.spice

.param release_ns = 26
.param code       = 26

* The supplies ramp up from zero with pd high, as at power-up, because the
* power-down operating point does not converge at tt and ss_cold. The
* reference pin settles bare and gets its 1 pF at 25 ns, within 1 mV of
* its level at tt, ss_cold and ff_hot, and pd falls 1 ns later.
Vdd    vdd    0  pwl(0 0 1n {vdd})
Vbench vbench 0  pwl(0 0 1n {vdd})
Xref   iref 0  gabrix_reference_joined join_ns=25
Xpd    pd vbench 0  gabrix_pd_control release_ns={release_ns}
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_code code={code}
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

* The run stops 55 ns after release where the clock gate opened in the
* first 40 ns, which leaves at least 10 LO cycles at the slow corners for
* the settled period. Otherwise it goes on to 92 ns, so that a start-up
* up to the 80 ns limit can still be measured.
.tran 2p 118n 0 5p uic
.control
save v(vdd) v(pd) v(xdut.clk) v(xdut.xwake.enable) v(xdut.xcore.clk_reg) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
let opened = 1
stop when time > 81n
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran opened when v(xdut.xwake.enable)=$&half rise=1
if opened > 66n
  delete all
  resume
end
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.dat v(pd) v(xdut.clk) v(xdut.xwake.enable) v(xdut.xcore.clk_reg) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc
.end
