Gabrix bias current settling after power-down release
* ---------------------------------------------------------------------------
* bias_release.sp : bias current settling after pd release
* ---------------------------------------------------------------------------

.param bit = 1 hold = 1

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
Vtrim  trim_src 0   {vdd*bit}
Xt0    trim0    trim_src vdd vss sg13g2_buf_1
Xt1    trim1    trim_src vdd vss sg13g2_buf_1
Xt2    trim2    trim_src vdd vss sg13g2_buf_1
Xt3    trim3    trim_src vdd vss sg13g2_buf_1
Xt4    trim4    trim_src vdd vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Bias block into the running ring
* ---------------------------------------------------------------------------

Xbias  iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd_bias vss gabrix_bias
Xring  bias_p bias_n pd tap vdd vss gabrix_ring
Xload  tap_out tap vdd vss sg13g2_inv_1

.control
save i(Vbias) v(xbias.gate) v(iref) v(vdd)
let settle_worst = 0
let kick_worst   = 0
foreach level 1 0
  alterparam bit = $level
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
* settled mirror leg and pin, from an operating point with pd low
foreach level 1 0
  alterparam bit  = $level
  alterparam hold = 0
  reset
  op
  let leg_ua    = @n.xbias.xdp.nsg13_lv_pmos[ids]*1e6
  let leg_error = 100*(leg_ua/((32 + 31*$level)*10/15) - 1)
  let pin_v     = v(iref)
  echo "leg_ua_code$level = $&leg_ua"
  echo "leg_error_pct_code$level = $&leg_error"
  echo "pin_v_code$level = $&pin_v"
  destroy op1
end

let settle_ns = settle_worst
let kick_mv   = kick_worst
echo "settle_ns = $&settle_ns"
echo "kick_mv = $&kick_mv"
.endc

.end
