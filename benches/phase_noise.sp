Gabrix phase-noise estimate from .noise
* ---------------------------------------------------------------------------
* phase_noise.sp : starving-current noise and df/dI of the ring
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* ngspice has no periodic noise analysis, so the starving devices' current
* noise is taken by .noise at the operating point and turned into frequency
* noise through the ring's own df/dI (post_phase_noise.py)

Vdd    vdd    0  {vdd}
Vnoise noise_in 0  dc 0 ac 1
Rnoise noise_in 0  1k
Vbench vbench 0  {vdd}
Vpd    pd_source 0  dc 0
Xpd    pd pd_source vbench 0  sg13g2_buf_1
Xpdr   pd_ring vbench 0  gabrix_pd_control release_ns=0.1

* ---------------------------------------------------------------------------
* Copy A at the typical code with its current senses
* ---------------------------------------------------------------------------
Xref_a  iref_a 0  gabrix_reference
Xtrim_a trim0_a trim1_a trim2_a trim3_a trim4_a vbench 0  gabrix_trim_typical
Xbias_a iref_a pd trim0_a trim1_a trim2_a trim3_a trim4_a bias_p_a bias_n_a vdd 0  gabrix_bias
Xring_a bias_p_a bias_n_a pd_ring tap_a vdd 0  gabrix_ring
Xrest_a tap_a pd clk_a clkb_a vdd 0  gabrix_restorer
Cclk_a  clk_a  0  10f  ; estimated core clock input
Cclkb_a clkb_a 0  10f  ; estimated core clock input

* replicas of one starving nmos and pmos, drains held at mid-supply
XSN_a   sense_n bias_n_a 0 0  sg13_lv_nmos w=16u l=0.13u ng=8
Vsn_a   mid sense_n  dc 0
XSP_a   sense_p bias_p_a vdd vdd  sg13_lv_pmos w=32u l=0.13u ng=16
Vsp_a   sense_p mid  dc 0
Vmid    mid 0  dc {vdd/2}
Hn_a    noise_n 0  Vsn_a 1
Hp_a    noise_p 0  Vsp_a 1

* the same replicas on quiet gates, for the devices' own channel noise
Rqn     bias_n_a quiet_n  1G
Cqn     quiet_n 0  1u
Rqp     bias_p_a quiet_p  1G
Cqp     quiet_p vdd  1u
XQN     quiet_sense_n quiet_n 0 0  sg13_lv_nmos w=16u l=0.13u ng=8
Vqn     mid quiet_sense_n  dc 0
XQP     quiet_sense_p quiet_p vdd vdd  sg13_lv_pmos w=32u l=0.13u ng=16
Vqp     quiet_sense_p mid  dc 0
Hqn     own_n 0  Vqn 1
Hqp     own_p 0  Vqp 1

* ---------------------------------------------------------------------------
* Copy B one code higher, for df/dI
* ---------------------------------------------------------------------------
Xref_b  iref_b 0  gabrix_reference
Xtrim_b trim0_b trim1_b trim2_b trim3_b trim4_b vbench 0  gabrix_trim_next
Xbias_b iref_b pd trim0_b trim1_b trim2_b trim3_b trim4_b bias_p_b bias_n_b vdd 0  gabrix_bias
Xring_b bias_p_b bias_n_b pd_ring tap_b vdd 0  gabrix_ring
Xrest_b tap_b pd clk_b clkb_b vdd 0  gabrix_restorer
Cclk_b  clk_b  0  10f  ; estimated core clock input
Cclkb_b clkb_b 0  10f  ; estimated core clock input
XSN_b   sense_n_b bias_n_b 0 0  sg13_lv_nmos w=16u l=0.13u ng=8
Vsn_b   mid sense_n_b  dc 0

.control
op
let current_a = i(Vsn_a)
let current_b = i(Vsn_b)
let current_p = i(Vsp_a)
print current_a current_b current_p

noise v(noise_n) Vnoise lin 1 1meg 1meg
let total_n = onoise_spectrum
print total_n
noise v(noise_p) Vnoise lin 1 1meg 1meg
let total_p = onoise_spectrum
print total_p
noise v(own_n) Vnoise lin 1 1meg 1meg
let channel_n = onoise_spectrum
print channel_n
noise v(own_p) Vnoise lin 1 1meg 1meg
let channel_p = onoise_spectrum
print channel_p

* ring periods on a ring node, after the ring's release from its clamp
tran 2p 5n 0 10p
let half = v(vdd)[0]/2
meas tran first_a when v(xring_a.n1)=$&half rise=1 td=1n
meas tran last_a  when v(xring_a.n1)=$&half rise=9 td=1n
meas tran first_b when v(xring_b.n1)=$&half rise=1 td=1n
meas tran last_b  when v(xring_b.n1)=$&half rise=9 td=1n
let freq_a = 8/(last_a - first_a)
let freq_b = 8/(last_b - first_b)
print freq_a freq_b
.endc
.end
