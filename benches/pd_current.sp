Gabrix power-down supply current
* ---------------------------------------------------------------------------
* pd_current.sp : whole generator held in power-down
* ---------------------------------------------------------------------------
.include $ROOT/spice/gabrix.spice
.include $ROOT/benches/fixture.spice

* The supplies ramp up from zero with pd held high, as at power-up,
* because the operating point in power-down does not converge at the iref
* node. The reference pin takes about 200 ns to charge its 1 pF, so the
* current is read at the end. pd never falls, and the 10 uA reference
* returns through vss, not vdd.
Vdd    vdd    0  pwl(0 0 2n {vdd})
Vbench vbench 0  pwl(0 0 2n {vdd})
Xref   iref 0  gabrix_reference
Xpd    pd vbench 0  gabrix_pd_control release_ns=1e6
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_typical
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

.tran 10p 300n 0 200p uic
.control
save i(Vdd) v(iref)
run
meas tran idd_mean avg i(Vdd) from=280n to=300n
meas tran iref_v find v(iref) at=300n
let idd_ua = -idd_mean*1e6
print idd_ua
print iref_v
.endc
.end
