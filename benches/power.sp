Gabrix enabled power
* ---------------------------------------------------------------------------
* power.sp : whole generator enabled at the typical code
* ---------------------------------------------------------------------------
.include $ROOT/spice/gabrix.spice
.include $ROOT/benches/fixture.spice

* bench cells run from vbench, so vdd carries the generator alone
* The supplies ramp up with pd high and pd falls at 26 ns, as in the
* startup bench, because the power-down operating point does not converge.
Vdd    vdd    0  pwl(0 0 1n {vdd})
Vbench vbench 0  pwl(0 0 1n {vdd})
Xref   iref 0  gabrix_reference_joined join_ns=25
Xpd    pd vbench 0  gabrix_pd_control release_ns=26
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_typical
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

.tran 2p 74n 0 5p uic
.control
save v(lo_i) v(vdd) i(Vdd)
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran window_start when v(lo_i)=$&half rise=1 td=62n
meas tran window_stop  when v(lo_i)=$&half rise=9 td=62n
meas tran idd_mean avg i(Vdd) from=window_start to=window_stop
let power_mw = -idd_mean*2*half*1e3
print power_mw
.endc
.end
