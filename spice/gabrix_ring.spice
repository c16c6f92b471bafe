* ---------------------------------------------------------------------------
* gabrix_ring.spice : current-starved three-stage ring
* ---------------------------------------------------------------------------
.subckt gabrix_ring bias_p bias_n pd tap vdd vss

* ---------------------------------------------------------------------------
* Starved stages
* ---------------------------------------------------------------------------

* stage 1, n3 to n1
XMP1  n1   n3     p1   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  ; 2x nmos, wide against the fixed tap and wire load
XMN1  n1   n3     s1   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  ; wide against the fixed tap and wire load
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
* drive. Every node is clamped to the level that its own stage drives:
* n1 low, n2 high (stage 2 from n1 low) and n3 low (stage 3 from n2 high).
* Only stage 1 disagrees with its clamp, and it is starved off, so no node
* floats and no tap inverter sits at mid-rail. At release stage 1 pulls n1
* up with a full edge. One clamp on each node keeps the node loads equal.
XCN1  n1   pd     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, stopped bias needs no strength
XCP2  n2   pdb    vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, stopped bias needs no strength
XCN3  n3   pd     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, n3 floated at 0.50 V without it
XIP   pdb  pd     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; minimum pd inverter
XIN   pdb  pd     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum pd inverter

* ---------------------------------------------------------------------------
* Tap buffers
* ---------------------------------------------------------------------------

* Each ring node drives an equal two-inverter buffer, the one on n1 being
* the tap and the other two dummies. The small first inverter keeps the
* ring node load light, and the second drives the restorer's 20 fF
* coupling capacitor and its wire rail to rail at every corner, where a
* single minimum inverter gave only 0.07 to 0.80 V at ss_hot.
XTAP1 t1   n1     vdd  vdd  sg13_lv_pmos w=0.44u l=0.13u ng=1 ; light load on the ring node
XTAN1 t1   n1     vss  vss  sg13_lv_nmos w=0.22u l=0.13u ng=1 ; light load on the ring node
XTBP1 tap  t1     vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; drives the coupling capacitor
XTBN1 tap  t1     vss  vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 ; drives the coupling capacitor

XTAP2 t2   n2     vdd  vdd  sg13_lv_pmos w=0.44u l=0.13u ng=1 ; dummy, equal node loads
XTAN2 t2   n2     vss  vss  sg13_lv_nmos w=0.22u l=0.13u ng=1 ; dummy, equal node loads
XTBP2 dum2 t2     vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; dummy, equal load on t2
XTBN2 dum2 t2     vss  vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 ; dummy, equal load on t2

XTAP3 t3   n3     vdd  vdd  sg13_lv_pmos w=0.44u l=0.13u ng=1 ; dummy, equal node loads
XTAN3 t3   n3     vss  vss  sg13_lv_nmos w=0.22u l=0.13u ng=1 ; dummy, equal node loads
XTBP3 dum3 t3     vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; dummy, equal load on t3
XTBN3 dum3 t3     vss  vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 ; dummy, equal load on t3

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* About 10 um of metal 2 on each ring node (a folded ring that gives the
* n3 return the same length as n1 and n2), short buffer nodes, and about
* 30 um to the restorer plus the coupling capacitor's bottom plate on tap.
Cw1   n1   vss  1f    ; estimated wire load
Cw2   n2   vss  1f    ; estimated wire load
Cw3   n3   vss  1f    ; estimated wire load
Cwt1  t1   vss  0.5f  ; estimated wire load
Cwt2  t2   vss  0.5f  ; estimated wire load
Cwt3  t3   vss  0.5f  ; estimated wire load
Cwtap tap  vss  5f    ; estimated wire load and capacitor bottom plate

.ends gabrix_ring
