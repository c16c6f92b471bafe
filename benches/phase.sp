Gabrix I-to-Q phase of the core over 20 LO cycles
* ---------------------------------------------------------------------------
* phase.sp : I-to-Q phase error for the mismatch run
* ---------------------------------------------------------------------------

.param period = 277.78p

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd     vdd       0 {vdd}
Vbench  vdd_bench 0 {vdd}
Vss     vss       0 0

* ---------------------------------------------------------------------------
* Power-down and clocks
* ---------------------------------------------------------------------------
* The core is clocked straight from kit inverters until the restorer is in
* the library.
Vpd     pd_source  0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Xpd     pd         pd_source vdd_bench vss sg13g2_buf_2
Vclk    clk_source 0 pulse(0 {vdd} 1.2n 20p 20p {period/2-20p} {period})
Xclkb   clkb       clk_source vdd_bench vss sg13g2_inv_4
Xclk    clk        clkb       vdd_bench vss sg13g2_inv_4

* ---------------------------------------------------------------------------
* Core and loads
* ---------------------------------------------------------------------------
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
* Measurements
* ---------------------------------------------------------------------------
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vdd) v(xcore.clk_reg) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
tran 5p 43n

meas tran supply find v(vdd) at=0.5n
let half = supply/2

* average Q lag over 20 LO cycles, from the second rise of I
meas tran first_edge when v(xcore.clk_reg)=$&half rise=1 td=1n
meas tran rise_i when v(lo_i)=$&half rise=2 td=$&first_edge
let cycles = 20
let cycle = 0
let lag_sum = 0
while cycle < cycles
  meas tran rise_q when v(lo_q)=$&half rise=1 td=$&rise_i
  meas tran rise_next when v(lo_i)=$&half rise=1 td=$&rise_q
  let lag_sum = lag_sum + 360*(rise_q - rise_i)/(rise_next - rise_i)
  let rise_i = rise_next
  let cycle = cycle + 1
end
let phase_error_deg = abs(lag_sum/cycles - 90)
echo "phase_error_deg = $&phase_error_deg"

wrdata lo.dat v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc

.end
