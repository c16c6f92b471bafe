* ---------------------------------------------------------------------------
* gabrix_ring.spice : current-starved three-stage ring
* ---------------------------------------------------------------------------
.subckt gabrix_ring bias_p bias_n pd tap vdd vss

* ---------------------------------------------------------------------------
* Starved stages
* ---------------------------------------------------------------------------

* stage 1, n3 to n1
XMP1  n1   n3     p1   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  ; 2x nmos, wide against the fixed tap load
XMN1  n1   n3     s1   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  ; wide against the fixed tap load
XSP1  p1   bias_p vdd  vdd  sg13_lv_pmos w=32u  l=0.13u ng=16 ; 8x inverter, fully-on b small
XSN1  s1   bias_n vss  vss  sg13_lv_nmos w=16u  l=0.13u ng=8  ; 8x inverter, fully-on b small

* stage 2, n1 to n2
XMP2  n2   n1     p2   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  ; as stage 1
XMN2  n2   n1     s2   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  ; as stage 1
XSP2  p2   bias_p vdd  vdd  sg13_lv_pmos w=32u  l=0.13u ng=16 ; as stage 1
XSN2  s2   bias_n vss  vss  sg13_lv_nmos w=16u  l=0.13u ng=8  ; as stage 1

* stage 3, n2 to n3
XMP3  n3   n2     p3   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  ; as stage 1
XMN3  n3   n2     s3   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  ; as stage 1
XSP3  p3   bias_p vdd  vdd  sg13_lv_pmos w=32u  l=0.13u ng=16 ; as stage 1
XSN3  s3   bias_n vss  vss  sg13_lv_nmos w=16u  l=0.13u ng=8  ; as stage 1

* ---------------------------------------------------------------------------
* Power-down clamp
* ---------------------------------------------------------------------------

* The starving devices are off in power-down, so minimum clamps meet no
* drive. n1 low with n2 high is consistent for stage 2, and at release
* stage 1 pulls n1 up with a full edge.
XCN   n1   pd     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, stopped bias needs no strength
XCP   n2   pdb    vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, stopped bias needs no strength
XIP   pdb  pd     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; minimum pd inverter
XIN   pdb  pd     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum pd inverter

* ---------------------------------------------------------------------------
* Tap inverters
* ---------------------------------------------------------------------------

XTP1  tap  n1     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; minimum load on the ring node
XTN1  tap  n1     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum load on the ring node
XTP2  dum2 n2     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; dummy, equal node loads
XTN2  dum2 n2     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; dummy, equal node loads
XTP3  dum3 n3     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; dummy, equal node loads
XTN3  dum3 n3     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; dummy, equal node loads

.ends gabrix_ring
