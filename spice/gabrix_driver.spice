* ---------------------------------------------------------------------------
* gabrix_driver.spice : tapered mixer gate driver with a fixed fall lead
* ---------------------------------------------------------------------------
* The rising edge sets the I-to-Q phase, so its path is built for matching.
* Its NMOS are wide, because their spread is threshold mismatch and falls
* with area. Its PMOS are split into separate equal devices, because the
* kit draws one gate-length error per device whatever its width, and a PMOS
* at 0.13 um loses 2.4% of its current for 2 nm. Keep the split devices
* as separate devices in the layout. The falling path is a little faster,
* so each phase falls about 11 ps at tt before the next one rises.
.subckt gabrix_driver in out vdd vss

* ---------------------------------------------------------------------------
* Taper
* ---------------------------------------------------------------------------
XMN1   first  in     vss vss sg13_lv_nmos w=2.4u  l=0.13u ng=2  ; rise path, area for threshold matching
XMP1   first  in     vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2  ; fall path
XMN2   second first  vss vss sg13_lv_nmos w=3.0u  l=0.13u ng=2  ; fall path
XMP2A  second first  vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1  ; rise path, one of six
XMP2B  second first  vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1  ; rise path, one of six
XMP2C  second first  vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1  ; rise path, one of six
XMP2D  second first  vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1  ; rise path, one of six
XMP2E  second first  vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1  ; rise path, one of six
XMP2F  second first  vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1  ; rise path, one of six

* ---------------------------------------------------------------------------
* Split gate drivers
* ---------------------------------------------------------------------------
XMN3N  gate_n second vss vss sg13_lv_nmos w=3.0u  l=0.13u ng=2  ; turns the pull-down off before the pull-up pulls
XMP3N  gate_n second vdd vdd sg13_lv_pmos w=5.0u  l=0.13u ng=2  ; pull-down turn-on, the fall lead
XMN3P  gate_p second vss vss sg13_lv_nmos w=2.9u  l=0.13u ng=2  ; pull-up turn-on, rise path
XMP3P  gate_p second vdd vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2  ; turns the pull-up off early

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XMN4   out    gate_n vss vss sg13_lv_nmos w=7.5u  l=0.13u ng=4  ; 120 fF mixer gate and wire, fall near 42 ps at tt
XMP4A  out    gate_p vdd vdd sg13_lv_pmos w=3.7u  l=0.13u ng=2  ; one of four, rise near 58 ps at tt with 15 fF of wire
XMP4B  out    gate_p vdd vdd sg13_lv_pmos w=3.7u  l=0.13u ng=2  ; one of four
XMP4C  out    gate_p vdd vdd sg13_lv_pmos w=3.7u  l=0.13u ng=2  ; one of four
XMP4D  out    gate_p vdd vdd sg13_lv_pmos w=3.7u  l=0.13u ng=2  ; one of four

.ends gabrix_driver
