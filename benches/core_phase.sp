Gabrix core I-to-Q phase from a bench clock, 3.6 GHz unless set
* ---------------------------------------------------------------------------
* core_phase.sp : I-to-Q phase of the core alone, bench clock
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

.param clock_ghz = 3.6
.param period = {1n/clock_ghz}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd       vdd       0 {vdd}
Vbench    vdd_bench 0 {vdd}

* ---------------------------------------------------------------------------
* Power-down and bench clock
* ---------------------------------------------------------------------------
* Two kit inverters give the gated clock real edges. The clock starts low
* after pd falls, as the clock gate would pass it. --at clock_ghz=X runs a
* corner at the clock that its ring reaches.
Xpd       pd           vdd_bench 0 gabrix_pd_control release_ns=0.5
Vclock    clock_source 0 pulse({vdd} 0 1n 30p 30p {period/2-30p} {period})
Xfirst    clock_first  clock_source vdd_bench 0 sg13g2_inv_1
Xsecond   clk_gated    clock_first  vdd_bench 0 sg13g2_inv_4

* ---------------------------------------------------------------------------
* Core and receiver loads
* ---------------------------------------------------------------------------
Xcore     clk_gated pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0 gabrix_core
Xloads    lo_i lo_q lo_ib lo_qb tap_i tap_q pd vdd_bench 0 gabrix_loads

* about 13 LO cycles after the clock starts
.tran 5p {1n + 52n/clock_ghz}

* ---------------------------------------------------------------------------
* Phases for the post script
* ---------------------------------------------------------------------------
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
run
wrdata lo.dat v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc

.end
