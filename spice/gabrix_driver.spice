* ---------------------------------------------------------------------------
* gabrix_driver.spice : tapered mixer gate driver with a fixed fall lead
* ---------------------------------------------------------------------------
* The output pull-down and pull-up have gate drivers of their own. Both
* output edges are sharp (10 to 90% under 60 ps at tt into the 120 fF mixer
* gate), and the pull-up's gate driver switches a little later than the
* pull-down's, so each phase falls a small fixed time before the next one
* rises: about 12 ps at tt, 9 ps at the fast corners. It also turns one
* output device off before the other turns on.
.subckt gabrix_driver in out vdd vss

* ---------------------------------------------------------------------------
* Taper
* ---------------------------------------------------------------------------
XMN1  first  in     vss vss sg13_lv_nmos w=0.7u  l=0.13u ng=1  ; light load on the flop q, which is in the register loop
XMP1  first  in     vdd vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1  ; 2x n
XMN2  second first  vss vss sg13_lv_nmos w=2.0u  l=0.13u ng=2  ; fanout 1.8
XMP2  second first  vdd vdd sg13_lv_pmos w=3.7u  l=0.13u ng=2  ; 1.85x n, the rise path's share of the lead

* ---------------------------------------------------------------------------
* Split gate drivers
* ---------------------------------------------------------------------------
XMN3N gate_n second vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=2  ; turns the pull-down off early
XMP3N gate_n second vdd vdd sg13_lv_pmos w=6.0u  l=0.13u ng=2  ; quick pull-down turn-on, the fall lead
XMN3P gate_p second vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=2  ; pull-up turn-on, a little after the pull-down's
XMP3P gate_p second vdd vdd sg13_lv_pmos w=7.0u  l=0.13u ng=2  ; turns the pull-up off early

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XMN4  out    gate_n vss vss sg13_lv_nmos w=6.5u  l=0.13u ng=4  ; 120 fF mixer gate and wire, fall under 50 ps at tt
XMP4  out    gate_p vdd vdd sg13_lv_pmos w=20u   l=0.13u ng=4  ; rise under 60 ps at tt

.ends gabrix_driver
