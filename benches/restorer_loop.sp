Gabrix restorer loop gains at the running operating point
* ---------------------------------------------------------------------------
* restorer_loop.sp : self-bias and duty loop gains of the restorer
* ---------------------------------------------------------------------------

* Both loops of the restorer act on averages of a 3.6 GHz switching
* waveform, so a plain .ac at a DC operating point would see neither: with
* no clock the duty integrator sits at a rail and the stage has its
* small-signal gain, not its averaged one. Each loop is therefore opened
* by a Middlebrook voltage injection in series with the loop while the
* restorer runs from a 3.6 GHz input, so the loop stays closed for DC and
* is measured at its own closed-loop operating point. Each injection is a
* voltage in series where a low impedance drives a high one: the stage
* output x into the feedback resistor, and the integrator output dl (held
* by its 150 fF capacitor) into the transconductor's gate (about 16 fF),
* which reads dl against d1. Each injection is a
* sum of small tones, all multiples of 5 MHz (the 3.6 GHz input is one
* too), and the loop gain at each tone comes from a discrete Fourier
* transform of both sides of the injection over a 200 ns window that
* starts 100 ns after release, when the duty loop has settled. The two loops take disjoint tone sets, so
* one run serves both: by superposition each loop's gain is read at its
* own tones with the other loop closed.
*
* The restorer's top level is repeated here with the two injections; its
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
* Restorer with the two injections
* ---------------------------------------------------------------------------

.param asb = 3m
.param adl = 1.5m

XCC    tap      gate     cap_cmim w=3.7u l=3.7u
XRF    x_fb     gate     vss rhigh w=0.5u l=20u
XAMP   gate     x        pd pd_bar vdd vss gabrix_restorer_amp
XOUT   x        clk      clkb vdd vss gabrix_restorer_out
XBIAS  pd_bar   bp       vdd vss gabrix_restorer_bias
XSNS   clk      clkb     pd pd_bar bp dl d1 vdd vss gabrix_restorer_sense
XGM    dl_fw    d1       bp dj vdd vss gabrix_restorer_gm
XCJ    dj       vss      cap_cmim w=1.8u l=1.8u
XRI    dj       gate     vss rhigh w=0.5u l=36u
Cwg    gate     vss      1f
Cwx    x        vss      1f
Cwdl   dl       vss      0.5f
Cwd1   d1       vss      0.5f
Cwdj   dj       vss      0.5f

* self-bias loop: from the stage output x towards the feedback resistor
Vsb1   x        sb1      SIN(0 {asb} 20meg)
Vsb2   sb1      sb2      SIN(0 {asb} 40meg)
Vsb3   sb2      sb3      SIN(0 {asb} 60meg)
Vsb4   sb3      sb4      SIN(0 {asb} 90meg)
Vsb5   sb4      sb5      SIN(0 {asb} 130meg)
Vsb6   sb5      sb6      SIN(0 {asb} 180meg)
Vsb7   sb6      sb7      SIN(0 {asb} 250meg)
Vsb8   sb7      sb8      SIN(0 {asb} 350meg)
Vsb9   sb8      sb9      SIN(0 {asb} 500meg)
Vsb10  sb9      sb10     SIN(0 {asb} 700meg)
Vsb11  sb10     sb11     SIN(0 {asb} 1000meg)
Vsb12  sb11     x_fb     SIN(0 {asb} 1400meg)

* duty loop: from the integrator output dl towards the transconductor
Vdl1   dl       dl1      SIN(0 {adl} 5meg)
Vdl2   dl1      dl2      SIN(0 {adl} 10meg)
Vdl3   dl2      dl3      SIN(0 {adl} 15meg)
Vdl4   dl3      dl4      SIN(0 {adl} 25meg)
Vdl5   dl4      dl5      SIN(0 {adl} 35meg)
Vdl6   dl5      dl6      SIN(0 {adl} 50meg)
Vdl7   dl6      dl7      SIN(0 {adl} 70meg)
Vdl8   dl7      dl8      SIN(0 {adl} 100meg)
Vdl9   dl8      dl9      SIN(0 {adl} 140meg)
Vdl10  dl9      dl10     SIN(0 {adl} 200meg)
Vdl11  dl10     dl11     SIN(0 {adl} 280meg)
Vdl12  dl11     dl_fw    SIN(0 {adl} 400meg)

* Measurement filters: the 3.6 GHz ripple on both sides of each injection
* is taken off by equal RC low-passes in the bench (0.2 ns for the
* self-bias tones up to 1.4 GHz, 1 ns for the duty tones), so that it does
* not leak into the tone bins. Equal filters on the forward and the return
* side cancel in their ratio.
Esr    m_sbr    0        x     0  1
Rsr    m_sbr    m_sbr_f  1k
Csr    m_sbr_f  0        0.2p
Esf    m_sbf    0        x_fb  0  1
Rsf    m_sbf    m_sbf_f  1k
Csf    m_sbf_f  0        0.2p
Edr    m_dlr    0        dl    d1  1
Rdr    m_dlr    m_dlr_f  1k
Cdr    m_dlr_f  0        1p
Edf    m_dlf    0        dl_fw d1  1
Rdf    m_dlf    m_dlf_f  1k
Cdf    m_dlf_f  0        1p

* A powered-down whole restorer is instantiated because signoff includes
* the cell file, and with it the sub-blocks, only for a listed cell.
Vhigh  high_src 0        {vdd}
Xkeep  vss      high_src keep_clk keep_clkb vdd vss gabrix_restorer

Cclk   clk      0        10f    ; estimated wire load, release counter and clock gate
Cclkb  clkb     0        10f    ; estimated wire load, release counter and clock gate

.control
save v(m_sbr_f) v(m_sbf_f) v(m_dlr_f) v(m_dlf_f)
tran 2p 300n 100n
linearize v(m_sbr_f) v(m_sbf_f) v(m_dlr_f) v(m_dlf_f)
let tt_ = time - time[0]

* loop gain T = -(return)/(forward) at each tone, magnitude and phase
let f_sb = vector(12)
let f_sb[0] = 20e6
let f_sb[1] = 40e6
let f_sb[2] = 60e6
let f_sb[3] = 90e6
let f_sb[4] = 130e6
let f_sb[5] = 180e6
let f_sb[6] = 250e6
let f_sb[7] = 350e6
let f_sb[8] = 500e6
let f_sb[9] = 700e6
let f_sb[10] = 1000e6
let f_sb[11] = 1400e6
let f_dl = vector(12)
let f_dl[0] = 5e6
let f_dl[1] = 10e6
let f_dl[2] = 15e6
let f_dl[3] = 25e6
let f_dl[4] = 35e6
let f_dl[5] = 50e6
let f_dl[6] = 70e6
let f_dl[7] = 100e6
let f_dl[8] = 140e6
let f_dl[9] = 200e6
let f_dl[10] = 280e6
let f_dl[11] = 400e6

* signals less their mean
let ret_sb = v(m_sbr_f) - mean(v(m_sbr_f))
let fw_sb  = v(m_sbf_f) - mean(v(m_sbf_f))
let ret_dl = v(m_dlr_f) - mean(v(m_dlr_f))
let fw_dl  = v(m_dlf_f) - mean(v(m_dlf_f))

let mag_sb = vector(12)
let ph_sb  = vector(12)
let mag_dl = vector(12)
let ph_dl  = vector(12)
let k = 0
while k < 12
  let w = 2*pi*f_sb[k]
  let c = cos(w*tt_)
  let s = sin(w*tt_)
  let ar = mean(ret_sb*c)
  let ai = -mean(ret_sb*s)
  let br = mean(fw_sb*c)
  let bi = -mean(fw_sb*s)
  let den = br*br + bi*bi
  let tr = -(ar*br + ai*bi)/den
  let ti = -(ai*br - ar*bi)/den
  let mag_sb[k] = sqrt(tr*tr + ti*ti)
  let ph_sb[k] = 180*ph(tr + j(ti))/pi
  let w = 2*pi*f_dl[k]
  let c = cos(w*tt_)
  let s = sin(w*tt_)
  let ar = mean(ret_dl*c)
  let ai = -mean(ret_dl*s)
  let br = mean(fw_dl*c)
  let bi = -mean(fw_dl*s)
  let den = br*br + bi*bi
  let tr = -(ar*br + ai*bi)/den
  let ti = -(ai*br - ar*bi)/den
  let mag_dl[k] = sqrt(tr*tr + ti*ti)
  let ph_dl[k] = 180*ph(tr + j(ti))/pi
  let k = k + 1
end
print f_sb mag_sb ph_sb
print f_dl mag_dl ph_dl

* Crossover by log interpolation between the tones around |T| = 1, and the
* phase there; the margin is 180 degrees plus that phase. A loop whose
* gain is already under 1 at its lowest tone crosses below it: its
* crossover is extrapolated at -20 dB per decade, and its margin is taken
* from the phase at the lowest tone, a lower bound for a loop whose phase
* lag grows with frequency (the duty loop at ff_hot, where the stage's
* sharp edges leave the correction little authority, and the self-bias
* loop at the fast corners).
let pm_selfbias_deg = 180
let ugf_selfbias_mhz = 0
let pm_duty_deg = 180
let ugf_duty_mhz = 0
let found_sb = 0
let found_dl = 0
let k = 0
while k < 11
  let k1 = k + 1
  if (found_sb = 0) & (mag_sb[k] >= 1) & (mag_sb[k1] < 1)
    let u = ln(mag_sb[k])/(ln(mag_sb[k]) - ln(mag_sb[k1]))
    let fc = exp(ln(f_sb[k]) + u*(ln(f_sb[k1]) - ln(f_sb[k])))
    let pc = ph_sb[k] + u*(ph_sb[k1] - ph_sb[k])
    let pm_selfbias_deg = 180 + pc
    let ugf_selfbias_mhz = fc/1e6
    let found_sb = 1
  end
  if (found_dl = 0) & (mag_dl[k] >= 1) & (mag_dl[k1] < 1)
    let u = ln(mag_dl[k])/(ln(mag_dl[k]) - ln(mag_dl[k1]))
    let fc = exp(ln(f_dl[k]) + u*(ln(f_dl[k1]) - ln(f_dl[k])))
    let pc = ph_dl[k] + u*(ph_dl[k1] - ph_dl[k])
    let pm_duty_deg = 180 + pc
    let ugf_duty_mhz = fc/1e6
    let found_dl = 1
  end
  let k = k + 1
end
if (found_sb = 0) & (mag_sb[0] < 1)
  let pm_selfbias_deg = 180 + ph_sb[0]
  let ugf_selfbias_mhz = f_sb[0]*mag_sb[0]/1e6
end
if (found_dl = 0) & (mag_dl[0] < 1)
  let pm_duty_deg = 180 + ph_dl[0]
  let ugf_duty_mhz = f_dl[0]*mag_dl[0]/1e6
end
if pm_selfbias_deg > 180
  let pm_selfbias_deg = 180
end
if pm_duty_deg > 180
  let pm_duty_deg = 180
end
let dc_gain_duty_db = 20*log10(mag_dl[0])
let dc_gain_selfbias_db = 20*log10(mag_sb[0])
let phase_margin_deg = pm_selfbias_deg
if pm_duty_deg < phase_margin_deg
  let phase_margin_deg = pm_duty_deg
end
echo "pm_selfbias_deg = $&pm_selfbias_deg"
echo "ugf_selfbias_mhz = $&ugf_selfbias_mhz"
echo "gain_selfbias_20mhz_db = $&dc_gain_selfbias_db"
echo "pm_duty_deg = $&pm_duty_deg"
echo "ugf_duty_mhz = $&ugf_duty_mhz"
echo "gain_duty_5mhz_db = $&dc_gain_duty_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
