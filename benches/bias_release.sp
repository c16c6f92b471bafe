Gabrix bias current settling after power-down release
* ---------------------------------------------------------------------------
* bias_release.sp : bias current settling after pd release, replica error
* and headroom of the bias
* ---------------------------------------------------------------------------
.include $ROOT/benches/trim_law.param
.csparam law_base = {trim_base}
.csparam law_lsb  = {trim_lsb_ua}

.param code = 31 hold = 1 force = 0 nin = 0

* ---------------------------------------------------------------------------
* Supplies, reference and controls
* ---------------------------------------------------------------------------

Vdd    vdd      0   {vdd}
Vbias  vdd_bias 0   {vdd}
Vss    vss      0   0

Iref   0        iref 10u
Rref   iref     0    10Meg
Cref   iref     0    1p

Vpd    pd_src   0   PWL(0 {vdd*hold} 2n {vdd*hold} 2.05n 0)
Xpd    pd       pd_src vdd vss sg13g2_buf_1
Vtrim0 trim_src0 0  {vdd*(floor(code/1)  - 2*floor(code/2))}
Vtrim1 trim_src1 0  {vdd*(floor(code/2)  - 2*floor(code/4))}
Vtrim2 trim_src2 0  {vdd*(floor(code/4)  - 2*floor(code/8))}
Vtrim3 trim_src3 0  {vdd*(floor(code/8)  - 2*floor(code/16))}
Vtrim4 trim_src4 0  {vdd*(floor(code/16) - 2*floor(code/32))}
Xt0    trim0    trim_src0 vdd vss sg13g2_buf_1
Xt1    trim1    trim_src1 vdd vss sg13g2_buf_1
Xt2    trim2    trim_src2 vdd vss sg13g2_buf_1
Xt3    trim3    trim_src3 vdd vss sg13g2_buf_1
Xt4    trim4    trim_src4 vdd vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Bias block into the running ring
* ---------------------------------------------------------------------------

Xbias  iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd_bias vss gabrix_bias
Xring  bias_p bias_n pd tap vdd vss gabrix_ring
Xload  tap_out tap vdd vss sg13g2_inv_1

* Starving headroom: with force = 1, an operating point holds stage 1's
* input at a rail and its output n1 at mid-rail, where its starving device
* must still be saturated. With force = 0 the ring runs free.
Rforce_in  xring.n3 force_in  {1/(force + 1e-12)}
Rforce_out xring.n1 force_out {1/(force + 1e-12)}
Vforce_in  force_in  0 {vdd*nin}
Vforce_out force_out 0 {vdd/2}

.control
save i(Vbias) v(xbias.gate) v(iref) v(vdd)
let settle_worst = 0
let kick_worst   = 0
foreach level 31 0
  alterparam code = $level
  reset
  tran 5p 32n
  let current = -i(Vbias)
  meas tran i_final avg current from=28n to=32n
  meas tran v_final avg v(xbias.gate) from=28n to=32n
  meas tran v_low min v(xbias.gate) from=2n to=32n
  meas tran v_high max v(xbias.gate) from=2n to=32n
  meas tran pin_final avg v(iref) from=28n to=32n

  * ring ripple averaged over at least four periods of the slowest ring
  let settle = 0
  let k = 0
  while k < 49
    let start = 2n + k*0.5n
    let stop  = start + 2n
    meas tran i_window avg current from=$&start to=$&stop
    if abs(i_window - i_final) > 0.005*i_final
      let settle = (stop - 2n)*1e9
    end
    let k = k + 1
  end

  let kick = max(abs(v_low - v_final), abs(v_high - v_final))*1e3
  echo "code_$level settle $&settle ns, kick $&kick mV"
  if settle > settle_worst
    let settle_worst = settle
  end
  if kick > kick_worst
    let kick_worst = kick
  end
  destroy tran1
end

* settled mirror leg, replica and pin, from an operating point with pd low
* figures kept in the const plot, which outlives each analysis
alterparam hold = 0
setplot const
let pin_low  = 10
let pin_high = 0
let replica_error_pct  = 0
let headroom_mv        = 0
let mirror_headroom_mv = 0
let starve_p = 0
let starve_n = 0
foreach level 31 16 0
  alterparam code = $level
  reset
  op
  let leg_ua    = @n.xbias.xdp.nsg13_lv_pmos[ids]*1e6
  let rep_ua    = @n.xbias.xdn.nsg13_lv_nmos[ids]*1e6
  let leg_error = 100*(leg_ua/((law_base + $level)*law_lsb) - 1)
  let rep_error = 100*(rep_ua/leg_ua - 1)
  let pin_v     = v(iref)
  echo "leg_ua_code$level = $&leg_ua"
  echo "leg_error_pct_code$level = $&leg_error"
  echo "replica_error_pct_code$level = $&rep_error"
  echo "pin_v_code$level = $&pin_v"
  if pin_v < pin_low
    let pin_low = pin_v
  end
  if pin_v > pin_high
    let pin_high = pin_v
  end
  if $level = 16
    let const.replica_error_pct = rep_error
  end
  if $level = 31
    * Vds - Vdsat of every cascode of the bias at the top code. The budget
    * (50 mV) is set at ss_cold; at ff_hot the reference cascode XC0 sits in
    * weak inversion under the model's Vdsat, as it did before.
    let headroom = 1e3
    let h = @n.xbias.xc0.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xc0 = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xcb.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xcb = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xcl0.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xcl0 = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xcl1.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xcl1 = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xcl2.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xcl2 = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xcl3.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xcl3 = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xcl4.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xcl4 = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xdk.nsg13_lv_pmos[vsat]*1e3
    echo "headroom_mv_xdk = $&h"
    if h < headroom
      let headroom = h
    end
    let h = @n.xbias.xrk.nsg13_lv_pmos[vsat]*1e3
    echo "headroom_mv_xrk = $&h"
    if h < headroom
      let headroom = h
    end
    let const.headroom_mv = headroom
    let mirror_headroom = 1e3
    let h = @n.xbias.xm0.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xm0 = $&h"
    if h < mirror_headroom
      let mirror_headroom = h
    end
    let h = @n.xbias.xmb.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xmb = $&h"
    if h < mirror_headroom
      let mirror_headroom = h
    end
    let h = @n.xbias.xml0.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xml0 = $&h"
    if h < mirror_headroom
      let mirror_headroom = h
    end
    let h = @n.xbias.xml4.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xml4 = $&h"
    if h < mirror_headroom
      let mirror_headroom = h
    end
    let h = @n.xbias.xmg.nsg13_lv_nmos[vsat]*1e3
    echo "headroom_mv_xmg = $&h"
    if h < mirror_headroom
      let mirror_headroom = h
    end
    let const.mirror_headroom_mv = mirror_headroom
  end
  destroy op1
end

* starving devices of stage 1 at mid-rail output, top code: the ring's
* devices, set by the ring's inverter on-resistance at the top current
alterparam code  = 31
alterparam force = 1
alterparam nin   = 0
reset
op
let const.starve_p = @n.xring.xsp1.nsg13_lv_pmos[vsat]*1e3
destroy op1
alterparam nin = 1
reset
op
let const.starve_n = @n.xring.xsn1.nsg13_lv_nmos[vsat]*1e3
destroy op1

setplot const
let settle_ns = settle_worst
let kick_mv   = kick_worst
echo "settle_ns = $&settle_ns"
echo "kick_mv = $&kick_mv"
echo "pin_low_v = $&pin_low"
echo "pin_high_v = $&pin_high"
echo "replica_error_pct = $&replica_error_pct"
echo "headroom_mv = $&headroom_mv"
echo "mirror_headroom_mv = $&mirror_headroom_mv"
echo "starve_headroom_p_mv = $&starve_p"
echo "starve_headroom_n_mv = $&starve_n"
.endc

.end
