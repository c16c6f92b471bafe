* ---------------------------------------------------------------------------
* gabrix_tap.spice : NOR set-reset latch for the 50% test tap
* ---------------------------------------------------------------------------
.subckt gabrix_tap set reset out vdd vss

* ---------------------------------------------------------------------------
* Set-reset latch
* ---------------------------------------------------------------------------
* high = nor(reset, low), low = nor(set, high)
XMNH1 high  reset vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; one phase input, light load
XMNH2 high  low   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; latch feedback
XMPH1 ph    reset vdd   vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ; stacked pull-up, 3x n
XMPH2 high  low   ph    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ; stacked pull-up, 3x n
XMNL1 low   set   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; one phase input, light load
XMNL2 low   high  vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; latch feedback
XMPL1 pl    set   vdd   vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ; stacked pull-up, 3x n
XMPL2 low   high  pl    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ; stacked pull-up, 3x n

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
XMNO  out   low   vss   vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  ; one prescaler clock pin, about 5 fF
XMPO  out   low   vdd   vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ; 1.5x n
XMND  dummy high  vss   vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  ; equal load on both latch nodes
XMPD  dummy high  vdd   vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ; equal load on both latch nodes

.ends gabrix_tap
