Gabrix reference removed while enabled, then a power-down cycle
* ---------------------------------------------------------------------------
* absent_reference.sp : iref lost and restored, register restarted by pd
* ---------------------------------------------------------------------------
.include $ROOT/spice/gabrix.spice
.include $ROOT/benches/fixture.spice

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
.param release_ns  = 26
.param lost_ns     = 56
.param restored_ns = 71
.param pd_high_ns  = 81
.param restart_ns  = 96

* ---------------------------------------------------------------------------
* Supplies, reference and power-down
* ---------------------------------------------------------------------------
* Power-up as in the startup bench. The reference current falls to zero and
* returns with 1 ns edges behind the usual 10 MOhm and 1 pF, and pd is
* raised after it returns and released again through a kit buffer.
Vdd    vdd    0  pwl(0 0 1n {vdd})
Vbench vbench 0  pwl(0 0 1n {vdd})
Iref   0 iref pwl(0 10u {lost_ns*1n} 10u {lost_ns*1n+1n} 0 {restored_ns*1n} 0 {restored_ns*1n+1n} 10u)
Rsrc   iref 0 10Meg
Xcap   iref 0 gabrix_pin_capacitance join_ns=25
Vpd    pd_source 0 pwl(0 {vdd} {release_ns*1n} {vdd} {release_ns*1n+50p} 0
+                      {pd_high_ns*1n} 0 {pd_high_ns*1n+50p} {vdd}
+                      {restart_ns*1n} {vdd} {restart_ns*1n+50p} 0)
Xpd    pd pd_source vbench 0  sg13g2_buf_1
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_typical
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

* The restart and its sequence are read to the nanosecond, so a 10 ps
* largest step serves. The run stops 64 ns after the restart where the
* clock gate opened again within 50 ns of it, and goes on to 92 ns
* otherwise, so that a restart up to the 80 ns limit can still be read.
.tran 2p 188n 0 10p uic
.control
save v(vdd) v(pd) v(iref) v(xdut.xwake.enable) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb)
let opened = 1
stop when time > 160n
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran opened when v(xdut.xwake.enable)=$&half rise=2
if opened > 146n
  delete all
  resume
end
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata absent.dat v(pd) v(iref) v(lo_i) v(lo_q) v(lo_ib) v(lo_qb)
.endc
.end
