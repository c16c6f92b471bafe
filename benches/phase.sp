Gabrix I-to-Q phase of the restorer and core over 10 LO cycles
* ---------------------------------------------------------------------------
* phase.sp : restorer and core phases for the mismatch run
* ---------------------------------------------------------------------------

.param period = 277.78p

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd     vdd       0 {vdd}
Vbench  vdd_bench 0 {vdd}
Vss     vss       0 0

* ---------------------------------------------------------------------------
* Power-down and 3.6 GHz source
* ---------------------------------------------------------------------------
* A kit inverter gives the ring tap real edges into the AC-coupled
* restorer input. The source runs from the start, as the ring does once
* its clamp lets go.
Vpd     pd_source  0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Xpd     pd         pd_source vdd_bench vss sg13g2_buf_2
Vring   ring_source 0 pulse(0 {vdd} 1.1n 30p 30p {period/2-30p} {period})
Xtap    ring_tap   ring_source vdd_bench vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Restorer, core and loads
* ---------------------------------------------------------------------------
Xrestorer ring_tap pd clk clkb vdd vss gabrix_restorer
Xcore   clk clkb pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss gabrix_core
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
* Phases for the post script
* ---------------------------------------------------------------------------
* The run stops 10 LO cycles after the release at tt, about 19.5 ns.
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(pd) v(xcore.clk_reg) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
tran 5p 32.5n

meas tran supply find v(vdd) at=0.5n
let half = supply/2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran first_edge when v(xcore.clk_reg)=$&half rise=1 td=$&pd_fall
let first_edge_ns = 1e9*(first_edge - pd_fall)
echo "first_edge_ns = $&first_edge_ns"

wrdata lo.dat v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc

.end
