* ---------------------------------------------------------------------------
* gabrix_driver.spice : tapered mixer gate driver, fast fall
* ---------------------------------------------------------------------------
.subckt gabrix_driver in out vdd vss

* ---------------------------------------------------------------------------
* Taper
* ---------------------------------------------------------------------------
XMN1  first  in     vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; light load on the flop q buffer
XMP1  first  in     vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n
XMN2  second first  vss vss sg13_lv_nmos w=1.0u  l=0.13u ng=1  ; fanout 2.4
XMP2  second first  vdd vdd sg13_lv_pmos w=2.0u  l=0.13u ng=2  ; 2x n
XMN3  third  second vss vss sg13_lv_nmos w=2.4u  l=0.13u ng=2  ; fanout 2.4
XMP3  third  second vdd vdd sg13_lv_pmos w=4.8u  l=0.13u ng=4  ; 2x n, quick output fall

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XMN4  out    third  vss vss sg13_lv_nmos w=6.0u  l=0.13u ng=4  ; 120 fF mixer gate and wire, fast fall
XMP4  out    third  vdd vdd sg13_lv_pmos w=5.0u  l=0.13u ng=4  ; 0.83x n, slow rise sets the 10 ps gap

.ends gabrix_driver
