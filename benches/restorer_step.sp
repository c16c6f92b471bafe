Gabrix restorer duty loop step response
* ---------------------------------------------------------------------------
* restorer_step.sp : duty loop response to a trip-point step
* ---------------------------------------------------------------------------

* The restorer runs from a clean 3.6 GHz clock through a copy of the tap
* buffer (2.5 GHz on 1.08 V), so its figures are those of clean edges. At
* 100 ns, once the duty loop has settled, a 0.6 uA current
* is drawn from the stage input, a trip-point offset of about 36 mV through
* the feedback resistor, which moves the clk duty at once; the duty loop
* then brings it back. The clk duty is read from a bench low-pass of clk
* (two 1 ns sections). The bench prints the duty before the step, the
* peak excursion, the final duty, the overshoot past the final value as a
* share of the excursion, and the settling time to within 0.5% of duty.
*
* The restorer's top level is repeated here with the step source; its
* sub-blocks are the cell's own. Keep the connections equal to
* gabrix_restorer.

* ---------------------------------------------------------------------------
* Supplies, controls and the 3.6 GHz input
* ---------------------------------------------------------------------------

Vdd    vdd      0   {vdd}
Vss    vss      0   0
Vpd    pd_src   0   PWL(0 {vdd} 1n {vdd} 1.05n 0)
Xpd    pd       pd_src vdd vss sg13g2_buf_1
XIP    pd_bar   pd     vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN    pd_bar   pd     vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* A clean clock at 3.6 GHz, or at 2.5 GHz on 1.08 V, where the ring tops
* out near 2.6 GHz (both multiples of 5 MHz), is shaped by a kit inverter
* and drives a copy of the ring's tap buffer.
.param tper = {vdd < 1.1 ? 400p : 277.777p}
Vclk   ck_src   0   PULSE(0 {vdd} 0 40p 40p {tper/2-40p} {tper})
Xck    ck       ck_src vdd vss sg13g2_inv_1
XTAP   t1       ck     vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1
XTAN   t1       ck     vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1
XTBP   tap      t1     vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1
XTBN   tap      t1     vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
Ct1    t1       0   0.5f   ; the ring's tap wire loads
Ctap   tap      0   5f

* ---------------------------------------------------------------------------
* Restorer with a trip-point step
* ---------------------------------------------------------------------------

XCC    tap      gate     cap_cmim w=3.7u l=3.7u
XRF    x        gate     vss rhigh w=0.5u l=20u
XAMP   gate     x        pd pd_bar vdd vss gabrix_restorer_amp
XOUT   x        clk      clkb vdd vss gabrix_restorer_out
XBIAS  pd_bar   bp       vdd vss gabrix_restorer_bias
XSNS   clk      clkb     pd pd_bar bp dl d1 vdd vss gabrix_restorer_sense
XGM    dl       d1       bp dj vdd vss gabrix_restorer_gm
XCJ    dj       vss      cap_cmim w=1.8u l=1.8u
XRI    dj       gate     vss rhigh w=0.5u l=36u
Cwg    gate     vss      1f
Cwx    x        vss      1f
Cwdl   dl       vss      0.5f
Cwd1   d1       vss      0.5f
Cwdj   dj       vss      0.5f

Istep  gate     vss      PWL(0 0 100n 0 100.2n 0.6u)

* duty read-out: clk over vdd through two 1 ns low-passes
Ed     m_d      0        clk   0  1
Rd1    m_d      m_d1     1k
Cd1    m_d1     0        1p
Rd2    m_d1     m_d2     1k
Cd2    m_d2     0        1p

* A powered-down whole restorer is instantiated because signoff includes
* the cell file, and with it the sub-blocks, only for a listed cell.
Vhigh  high_src 0        {vdd}
Xkeep  vss      high_src keep_clk keep_clkb vdd vss gabrix_restorer

Cclk   clk      0        10f    ; estimated wire load, release counter and clock gate
Cclkb  clkb     0        10f    ; estimated wire load, release counter and clock gate

.control
save v(m_d2) v(vdd)
tran 2p 260n 50n
let vdd_v = v(vdd)[0]
let duty = 100*v(m_d2)/vdd_v
meas tran duty_before_pct avg duty from=90n to=100n
meas tran duty_final_pct avg duty from=250n to=260n
meas tran duty_max_pct max duty from=100n to=260n
meas tran duty_min_pct min duty from=100n to=260n
* the step's sign from the final offset left by its excursion
let up = duty_max_pct - duty_before_pct
let dn = duty_before_pct - duty_min_pct
if up > dn
  let excursion_pct = duty_max_pct - duty_final_pct
  let overshoot_pct = 100*(duty_final_pct - duty_min_pct)/excursion_pct
else
  let excursion_pct = duty_final_pct - duty_min_pct
  let overshoot_pct = 100*(duty_max_pct - duty_final_pct)/excursion_pct
end
if overshoot_pct < 0
  let overshoot_pct = 0
end
* settling: the last sample more than 0.5% of duty from the final value
let off = abs(duty - duty_final_pct) gt 0.5
let after = time gt 100.2n
let idx = vector(length(time))
let last = vecmax(off*after*idx)
let settle_ns = (time[last] - 100n)*1e9
echo "duty_before_pct = $&duty_before_pct"
echo "duty_excursion_pct = $&excursion_pct"
echo "duty_final_pct = $&duty_final_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc

.end
