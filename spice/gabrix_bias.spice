* ---------------------------------------------------------------------------
* gabrix_bias.spice : cascoded trim mirror for the ring
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Leg enable, trim high and pd low
* ---------------------------------------------------------------------------

.subckt gabrix_bias_enable trim pd enable enable_bar vdd vss
XIP   trim_bar trim   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; minimum logic
XIN   trim_bar trim   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum logic
XNP1  mid      pd     vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; series pair, 2x
XNP2  enable   trim_bar mid vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; series pair, 2x
XNN1  enable   pd     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum logic
XNN2  enable   trim_bar vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum logic
XOP   enable_bar enable vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; drives a kick capacitor
XON   enable_bar enable vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; drives a kick capacitor
.ends gabrix_bias_enable

.subckt gabrix_bias iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd vss

* ---------------------------------------------------------------------------
* Power-down logic
* ---------------------------------------------------------------------------

XPIP  pd_bar   pd     vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; drives six gates
XPIN  pd_bar   pd     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; drives six gates
XPBP  pd_buf   pd_bar vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; drives the kick capacitor
XPBN  pd_buf   pd_bar vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; drives the kick capacitor

XE0   trim0 pd en0 en0_bar vdd vss gabrix_bias_enable
XE1   trim1 pd en1 en1_bar vdd vss gabrix_bias_enable
XE2   trim2 pd en2 en2_bar vdd vss gabrix_bias_enable
XE3   trim3 pd en3 en3_bar vdd vss gabrix_bias_enable
XE4   trim4 pd en4 en4_bar vdd vss gabrix_bias_enable

* ---------------------------------------------------------------------------
* Reference branch
* ---------------------------------------------------------------------------

* iref sits one IR drop above the mirror gate and biases every cascode gate,
* so the mirror devices keep their Vds without a second branch. The drop is
* rppd, because rhigh moves 2.2:1 over the corners and left the reference
* cascode in triode at ff_hot. The cascodes are minimum length, whose higher
* Vgs lifts the pin at ff_hot, and the drop is sized with them so that every
* cascode keeps 50 mV over Vdsat at ss_cold at the top code. The drain
* switches are wide for the same reason (under 20 mV at ss_cold).
XRC   iref     gate   vss  rppd  w=0.5u l=52u                    ; 24k to 29k, IR 0.24 to 0.29 V, pin 0.50 to 0.75 V
XM0   source0  gate   vss  vss  sg13_lv_nmos w=4.2u  l=0.6u  ng=14 ; trim_ref_units = 14, 0.71 uA each, long against DIBL at ff_hot
XC0   gate     iref   source0 vss sg13_lv_nmos w=9.8u  l=0.13u ng=14 ; cascode, as the leg cascodes

* The leg cascodes return channel charge to iref when their sources rise at
* release, and the 1 pF on that pin bleeds it back through the resistor and
* the diode in about 28 ns as a reference-current error. Each large leg gets
* a capacitor driven by its own falling enable, so the charge taken away
* tracks the code. The capacitors were scaled by 0.65 with the move to
* minimum-length cascodes, whose channel charge is that much smaller.
XKB   iref     pd_buf  cap_cmim w=2.10u l=2.10u                   ; base leg kick, pin error under 1 mV 8 ns after release
XK4   iref     en4_bar cap_cmim w=1.60u l=1.60u                   ; 16 LSB kick, also covers the three small legs
XK3   iref     en3_bar cap_cmim w=1.13u l=1.13u                   ; 8 LSB kick, also covers the three small legs

* ---------------------------------------------------------------------------
* Mirror legs, unit 0.3u/0.6u at 0.71 uA
* ---------------------------------------------------------------------------

XMB   sb    gate  vss  vss  sg13_lv_nmos w=9.6u  l=0.6u  ng=32 ; base leg, trim_base = 32
XCB   db    iref  sb   vss  sg13_lv_nmos w=22.4u l=0.13u ng=32 ; cascode
XSB   bias_p pd_bar db vss  sg13_lv_nmos w=6u    l=0.13u ng=2  ; drain switch, 2x the binary 16

XML0  s0    gate  vss  vss  sg13_lv_nmos w=0.3u  l=0.6u  ng=1  ; 1 LSB
XCL0  d0    iref  s0   vss  sg13_lv_nmos w=0.7u  l=0.13u ng=1  ; cascode
XSL0  bias_p en0  d0   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1  ; drain switch

XML1  s1    gate  vss  vss  sg13_lv_nmos w=0.6u  l=0.6u  ng=2  ; 2 LSB
XCL1  d1    iref  s1   vss  sg13_lv_nmos w=1.4u  l=0.13u ng=2  ; cascode
XSL1  bias_p en1  d1   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1  ; drain switch

XML2  s2    gate  vss  vss  sg13_lv_nmos w=1.2u  l=0.6u  ng=4  ; 4 LSB
XCL2  d2    iref  s2   vss  sg13_lv_nmos w=2.8u  l=0.13u ng=4  ; cascode
XSL2  bias_p en2  d2   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1  ; drain switch

XML3  s3    gate  vss  vss  sg13_lv_nmos w=2.4u  l=0.6u  ng=8  ; 8 LSB
XCL3  d3    iref  s3   vss  sg13_lv_nmos w=5.6u  l=0.13u ng=8  ; cascode
XSL3  bias_p en3  d3   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  ; drain switch

XML4  s4    gate  vss  vss  sg13_lv_nmos w=4.8u  l=0.6u  ng=16 ; 16 LSB
XCL4  d4    iref  s4   vss  sg13_lv_nmos w=11.2u l=0.13u ng=16 ; cascode
XSL4  bias_p en4  d4   vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1  ; drain switch

* ---------------------------------------------------------------------------
* Output diode and replica, cascoded to equal drain voltages
* ---------------------------------------------------------------------------

* The PMOS diode and its replica share one cascode gate, so both drains sit
* at the same voltage whatever bias_p and bias_n do, and the replica carries
* the diode's current within about 1% at every corner. Uncascoded, the
* replica saw up to 0.3 V more Vds than the diode (+29% at ff_hot, -17% at
* ss_cold). Both drains sit about 0.18 to 0.26 V below vdd, which leaves the
* replica cascode 70 mV over Vdsat above bias_n at ss_cold, top code.
XDP   y      bias_p vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ; 1/8 of a starving pmos
XDK   bias_p g_casc y   y   sg13_lv_pmos w=24u  l=0.3u  ng=12 ; cascode, own well, weak inversion
XRP   x      bias_p vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ; replica of the diode
XRK   bias_n g_casc x   x   sg13_lv_pmos w=24u  l=0.3u  ng=12 ; cascode, as XDK
XDN   bias_n bias_n vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 ; 1/8 of a starving nmos

* Cascode gate: a diode at the cascodes' current density plus an IR drop
* from an 8-unit leg, so the drop sets the diode's Vds (0.18 to 0.27 V) and
* tracks the reference current rather than the corner. In power-down XGS
* opens the diode and the leg pulls the cascode gate to vss, so no current
* flows, and at release the diode lifts the gate into place in about 3 ns
* (from vdd, the 6 uA leg took 10 ns to pull it down).
XGS   g_src  pd     vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 ; pd switch, opens the diode in power-down
XG    m_casc m_casc g_src vdd sg13_lv_pmos w=4u    l=0.3u  ng=1 ; the cascodes' density at mid code
XRG   m_casc g_casc vss rppd w=0.5u l=48u                    ; 22k to 27k, drop near 0.15 V
XMG   g_casc gate   vss vss sg13_lv_nmos w=2.4u  l=0.6u  ng=8 ; 8 units, 5.7 uA, no cascode: g_casc sits near 0.34 V at ss_cold

XUP   bias_p pd_bar vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1 ; pd pull-up, starving pmos off
XDD   bias_n pd     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd pull-down, starving nmos off

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* bias_p and bias_n run about 60 um to the ring and along its six starving
* gates, the gate line about 40 um along the mirror array, iref about 40 um
* from the pin to the resistor and the cascode gates.
Cwbp  bias_p vss 10f ; estimated wire load
Cwbn  bias_n vss 10f ; estimated wire load
Cwg   gate   vss 5f  ; estimated wire load
Cwi   iref   vss 6f  ; estimated wire load

.ends gabrix_bias
