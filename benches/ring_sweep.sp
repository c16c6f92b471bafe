Gabrix ring frequency against starving current
* ---------------------------------------------------------------------------
* ring_sweep.sp : ring frequency against starving current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and power-down
* ---------------------------------------------------------------------------

.param iset = 20u

Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vpd    pd_src 0      PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
Xpdb   pd_bar pd_src vdd vss sg13g2_inv_1
Xpd    pd     pd_bar vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Starved ring on stand-in mirror diodes
* ---------------------------------------------------------------------------

* The diodes are the bias block's output diodes, 1/8 of a starving device,
* so iset is the mirror leg current that the trim sets.
Xdn    bias_n bias_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xdp    bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
In     vdd    bias_n PULSE(0 {iset} 0.3n 50p 50p 1 2)
Ip     bias_p vss    PULSE(0 {iset} 0.3n 50p 50p 1 2)
Xring  bias_p bias_n pd tap vdd vss gabrix_ring
Xload  tap_out tap vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Fully-on ring
* ---------------------------------------------------------------------------

Xon_n  on_n   pd_bar vdd vss sg13g2_buf_1
Xon_p  on_p   pd     vdd vss sg13g2_buf_1
Xon    on_p   on_n   pd on_tap vdd vss gabrix_ring
Xon_l  on_out on_tap vdd vss sg13g2_inv_1

.control
save v(tap) v(on_tap) v(vdd)
let current = vector(3)
let period  = vector(3)
let current[0] = 30
let current[1] = 45
let current[2] = 70

* sweep, fully-on ring read on the first run
let k = 0
while k < 3
  let amps = current[k]*1e-6
  alterparam iset = $&amps
  reset
  tran 1p 6n
  let mid = v(vdd)[0]/2
  meas tran tp_sweep trig v(tap) val=$&mid td=3n rise=1 targ v(tap) val=$&mid td=3n rise=5
  let period[k] = tp_sweep/4
  if k = 0
    meas tran tp_on trig v(on_tap) val=$&mid td=3n rise=1 targ v(on_tap) val=$&mid td=3n rise=5
    let fon_ghz = 4/tp_on/1e9
    echo "fon_ghz = $&fon_ghz"
  end
  let fsweep = 1/period[k]/1e9
  echo "fsweep_$&k = $&fsweep"
  destroy tran1
  let k = k + 1
end

* least-squares fit of period = a/I + b
let x    = 1/current
let y    = period*1e12
let sx   = 3*mean(x)
let sy   = 3*mean(y)
let sxx  = 3*mean(x*x)
let sxy  = 3*mean(x*y)
let a_ps_ua = (3*sxy - sx*sy)/(3*sxx - sx*sx)
let b_ps    = (sy - a_ps_ua*sx)/3
echo "a_ps_ua = $&a_ps_ua"
echo "b_ps = $&b_ps"
.endc

.end
