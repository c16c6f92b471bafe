* ---------------------------------------------------------------------------
* gabrix_driver.spice : tapered mixer gate driver, fast fall
* ---------------------------------------------------------------------------
.subckt gabrix_driver in out vdd vss

* ---------------------------------------------------------------------------
* Pre-driver
* ---------------------------------------------------------------------------
XMN1  middle in     vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2  ; light load on the flop q buffer
XMP1  middle in     vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2  ; 2x n, quick output fall

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XMN2  out    middle vss vss sg13_lv_nmos w=6.0u l=0.13u ng=4  ; 120 fF mixer gate and wire, fast fall
XMP2  out    middle vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4  ; 1.33x n, slower rise sets the gap

.ends gabrix_driver
