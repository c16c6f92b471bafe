Gabrix core I-to-Q phase from a bench clock at 1.15 times the top ring frequency
* ---------------------------------------------------------------------------
* core_phase.sp : I-to-Q phase of the core alone, bench clock
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

.param clock_ghz = {vdd < 1.1 ? 3.22 : 4.14}
.param period    = {1n/clock_ghz}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd       vdd       0 {vdd}
Vbench    vdd_bench 0 {vdd}

* ---------------------------------------------------------------------------
* Power-down and bench clock
* ---------------------------------------------------------------------------
* The clock is 1.15 times the top ring frequency of the corner: 3.6 GHz
* where the trim reaches it, 2.8 GHz at the low supply on slow silicon.
* One large kit inverter from a 20 ps source gives it real edges. A small
* inverter ahead of it cut the low half to a runt at ss_hot.
Xpd       pd           vdd_bench 0 gabrix_pd_control release_ns=0.5
Vclock    clock_source 0 pulse({vdd} 0 1n 20p 20p {period/2-20p} {period})
Xclock    clk_gated    clock_source vdd_bench 0 sg13g2_inv_16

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
