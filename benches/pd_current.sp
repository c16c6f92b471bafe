Gabrix power-down supply current
* ---------------------------------------------------------------------------
* pd_current.sp : whole generator held in power-down
* ---------------------------------------------------------------------------
.include $ROOT/spice/gabrix.spice
.include $ROOT/benches/fixture.spice

* pd never falls, and the 10 uA reference returns through vss, not vdd
Vdd    vdd    0  {vdd}
Vbench vbench 0  {vdd}
Xref   iref 0  gabrix_reference
Xpd    pd vbench 0  gabrix_pd_control release_ns=1e6
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_word bit0=1 bit1=1 bit2=0 bit3=1 bit4=1
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

.tran 10p 20n 0 100p
.control
save i(Vdd)
run
meas tran idd_mean avg i(Vdd) from=10n to=20n
let idd_ua = -idd_mean*1e6
print idd_ua
.endc
.end
