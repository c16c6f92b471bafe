* ---------------------------------------------------------------------------
* gabrix_enable_latch.spice : clock gate enable latch, open while clk is low
* ---------------------------------------------------------------------------
* With clk and clkb swapped on its pins it is open while clk is high. The
* gate's latch opens on the fall with its input settled half a period
* before, and the enable rises one gate and two inverters after the fall.
* The output stage drives the gate's two enable inputs alone, so its
* pull-up is wide.
.subckt gabrix_enable_latch d clk clkb pd q vdd vss

* ---------------------------------------------------------------------------
* Input gate, open while clk is low
* ---------------------------------------------------------------------------
XMNT  x      clkb   d      vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1  ; passes the closing low
XMPT  x      clk    d      vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1  ; passes the opening high, on as clk falls

* ---------------------------------------------------------------------------
* Storage and output
* ---------------------------------------------------------------------------
XMNI  xb     x      vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  ; opening edge, one output load
XMPI  xb     x      vdd    vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; closing edge
XMNO  q      xb     vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  ; closing edge
XMPO  q      xb     vdd    vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=2  ; opening edge into the gate's 3 um

* clocked keeper while clk is high, x = not xb
XMNK1 x      clk    kn     vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; weak keeper, clock device at the node
XMNK2 kn     xb     vss    vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; weak keeper
XMPK1 x      clkb   kp     vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; weak keeper, clock device at the node
XMPK2 kp     xb     vdd    vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; weak keeper

* pd clears the latch whatever clk does
XMNC  x      pd     vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1  ; static control, over the keeper

.ends gabrix_enable_latch
