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
* cascode in triode at ff_hot.
XRC   iref     gate   vss  rppd  w=0.5u l=46u                    ; about 24k, IR near 0.24 V, pin 0.45 to 0.70 V
XM0   source0  gate   vss  vss  sg13_lv_nmos w=4.5u  l=0.6u ng=15 ; 15 units, 0.67 uA each, long against DIBL at ff_hot
XC0   gate     iref   source0 vss sg13_lv_nmos w=10.5u l=0.2u ng=15 ; cascode, as the leg cascodes

* The leg cascodes return channel charge to iref when their sources rise at
* release, and the 1 pF on that pin bleeds it back through the resistor and
* the diode in about 28 ns as a reference-current error. Each large leg gets
* a capacitor driven by its own falling enable, so the charge taken away
* tracks the code.
XKB   iref     pd_buf  cap_cmim w=2.61u l=2.61u                   ; base leg kick, pin error under 0.5 mV at tt and ss_cold
XK4   iref     en4_bar cap_cmim w=1.99u l=1.99u                   ; 16 LSB kick, also covers the three small legs
XK3   iref     en3_bar cap_cmim w=1.40u l=1.40u                   ; 8 LSB kick, also covers the three small legs

* ---------------------------------------------------------------------------
* Mirror legs, unit 0.3u/0.6u at 0.67 uA
* ---------------------------------------------------------------------------

XMB   sb    gate  vss  vss  sg13_lv_nmos w=9.6u  l=0.6u  ng=32 ; base leg, N = 32
XCB   db    iref  sb   vss  sg13_lv_nmos w=22.4u l=0.2u  ng=32 ; cascode
XSB   bias_p pd_bar db vss  sg13_lv_nmos w=2.4u  l=0.13u ng=2  ; drain switch, 2x the binary 16

XML0  s0    gate  vss  vss  sg13_lv_nmos w=0.3u  l=0.6u  ng=1  ; 1 LSB
XCL0  d0    iref  s0   vss  sg13_lv_nmos w=0.7u  l=0.2u  ng=1  ; cascode
XSL0  bias_p en0  d0   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; drain switch

XML1  s1    gate  vss  vss  sg13_lv_nmos w=0.6u  l=0.6u  ng=2  ; 2 LSB
XCL1  d1    iref  s1   vss  sg13_lv_nmos w=1.4u  l=0.2u  ng=2  ; cascode
XSL1  bias_p en1  d1   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; drain switch

XML2  s2    gate  vss  vss  sg13_lv_nmos w=1.2u  l=0.6u  ng=4  ; 4 LSB
XCL2  d2    iref  s2   vss  sg13_lv_nmos w=2.8u  l=0.2u  ng=4  ; cascode
XSL2  bias_p en2  d2   vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1  ; drain switch

XML3  s3    gate  vss  vss  sg13_lv_nmos w=2.4u  l=0.6u  ng=8  ; 8 LSB
XCL3  d3    iref  s3   vss  sg13_lv_nmos w=5.6u  l=0.2u  ng=8  ; cascode
XSL3  bias_p en3  d3   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; drain switch

XML4  s4    gate  vss  vss  sg13_lv_nmos w=4.8u  l=0.6u  ng=16 ; 16 LSB
XCL4  d4    iref  s4   vss  sg13_lv_nmos w=11.2u l=0.2u  ng=16 ; cascode
XSL4  bias_p en4  d4   vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1  ; drain switch

* ---------------------------------------------------------------------------
* Output diodes
* ---------------------------------------------------------------------------

XDP   bias_p bias_p vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2 ; 1/8 of a starving pmos
XRP   bias_n bias_p vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2 ; replica of the diode, short to keep the ring ratio
XDN   bias_n bias_n vss vss sg13_lv_nmos w=2u  l=0.13u ng=1 ; 1/8 of a starving nmos

XUP   bias_p pd_bar vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1 ; pd pull-up, starving pmos off
XDD   bias_n pd     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd pull-down, starving nmos off

.ends gabrix_bias
