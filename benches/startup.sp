Gabrix start-up from power-down release
* ---------------------------------------------------------------------------
* startup.sp : whole generator, pd released at 2 ns
* ---------------------------------------------------------------------------
.include $ROOT/spice/gabrix.spice
.include $ROOT/benches/fixture.spice

* typical trim code 27
Vdd    vdd    0  {vdd}
Vbench vbench 0  {vdd}
Xref   iref 0  gabrix_reference
Xpd    pd vbench 0  gabrix_pd_control release_ns=2
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_word bit0=1 bit1=1 bit2=0 bit3=1 bit4=1
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

.tran 2p 90n 0 5p
.control
save v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc
.end
