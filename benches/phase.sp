Gabrix I-to-Q phase of the restorer, clock gate and core over 10 LO cycles
* ---------------------------------------------------------------------------
* phase.sp : restorer, gate and core phases for the mismatch run
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

.param period = 277.78p

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The supplies ramp up from zero with pd high, because the power-down
* operating point with the prescaler loads does not converge at tt.
Vdd       vdd       0 pwl(0 0 1n {vdd})
Vbench    vdd_bench 0 pwl(0 0 1n {vdd})

* ---------------------------------------------------------------------------
* Power-down and 3.6 GHz source
* ---------------------------------------------------------------------------
* A kit inverter gives the ring tap real edges into the AC-coupled
* restorer input. The source starts just after pd falls, as the ring does
* once its clamp lets go.
Xpd       pd          vdd_bench 0 gabrix_pd_control release_ns=3
Vring     ring_source 0 pulse(0 {vdd} 3.1n 30p 30p {period/2-30p} {period})
Xring     ring_tap    ring_source vdd_bench 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Restorer, clock gate, core and loads
* ---------------------------------------------------------------------------
* The release counter only decides when the gate opens, so a bench flag
* stands in for its count, 10 ns after release, once the restorer has
* settled at tt (restorer bench). A flop and two latches retime it, as in
* the wake block, and the gate is the wake block's.
Vdone     done_source 0 pwl(0 0 13n 0 13.05n {vdd})
Xdone     done        done_source vdd_bench 0 sg13g2_buf_1
Xsync     done   clkb clk 0 pd synced vdd 0 gabrix_flop
Xhold     synced clkb clk pd held   vdd 0 gabrix_enable_latch
Xlatch    held  clk clkb pd enable vdd 0 gabrix_enable_latch
Xrestorer ring_tap pd clk clkb vdd 0 gabrix_restorer
Xgate     clk enable clk_gated vdd 0 gabrix_clock_gate
Xcore     clk_gated pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0 gabrix_core
Xloads    lo_i lo_q lo_ib lo_qb tap_i tap_q pd vdd_bench 0 gabrix_loads

* ---------------------------------------------------------------------------
* Phases for the post script
* ---------------------------------------------------------------------------
* The run stops about 14 LO cycles after the register clock starts, and
* the post script reads the last 10.
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vdd) v(pd) v(xcore.clk_reg) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
tran 5p 30n uic

meas tran supply find v(vdd) at=2n
let half = supply/2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran first_edge when v(xcore.clk_reg)=$&half rise=1 td=$&pd_fall
let first_edge_ns = 1e9*(first_edge - pd_fall)
echo "first_edge_ns = $&first_edge_ns"

wrdata lo.dat v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc

.end
