* ---------------------------------------------------------------------------
* gabrix_flop.spice : static TG master-slave flop with set and reset
* ---------------------------------------------------------------------------
* Each latch's forward path is one transmission gate and one inverter, and
* the token must cross one of them in every clock half, 147 ps at ss_hot
* with the 3.4 GHz bench clock, about 1.5 fanout-of-four delays there. So
* every forward device but the split Q pull-ups has two fingers, which
* halves the drain area on the storage nodes, the gates drain into the
* storage nodes, and the clocked keepers are near minimum. Q rises through
* four separate small PMOS and falls through one wide NMOS, so Q falls
* first, which sets most of the LO fall-to-rise gap. The PMOS are split
* because the kit draws one gate-length error per device, and they must stay
* separate in the layout.
.subckt gabrix_flop d clk clkb set reset q vdd vss

* ---------------------------------------------------------------------------
* Set and reset complements
* ---------------------------------------------------------------------------
XMNS  setb   set    vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1  ; static control, minimum
XMPS  setb   set    vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1  ; static control, minimum
XMNR  resetb reset  vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1  ; static control, minimum
XMPR  resetb reset  vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1  ; static control, minimum

* ---------------------------------------------------------------------------
* Master latch, transparent while clk is low
* ---------------------------------------------------------------------------
XMNTM master clkb   d      vss  sg13_lv_nmos w=1.2u  l=0.13u ng=2  ; input gate, drain on the storage node
XMPTM master clk    d      vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=2  ; 2x n
XMNIM masterb master vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=2  ; drives the slave node through the slave gate
XMPIM masterb master vdd   vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=2  ; 2x n

* clocked feedback, master = not((masterb or reset) and setb)
XMNFM1 master clk    mfn1  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; weak keeper, clock device at the node
XMNFM2 mfn1  masterb mfn2  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; weak keeper
XMNFM3 mfn1  reset   mfn2  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; reset pulls master low
XMNFM4 mfn2  setb    vss   vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; set opens the pull-down
XMPFM1 master clkb   mfp1  vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; weak keeper, clock device at the node
XMPFM2 mfp1  masterb mfp2  vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; weak keeper
XMPFM3 mfp2  reset   vdd   vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; reset opens the pull-up
XMPFM4 mfp1  setb    vdd   vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; set pulls master high

* ---------------------------------------------------------------------------
* Slave latch, transparent while clk is high
* ---------------------------------------------------------------------------
XMNTS slave  clk    masterb vss sg13_lv_nmos w=2.2u  l=0.13u ng=2  ; clk-to-q gate, area for threshold matching
XMPTS slave  clkb   masterb vdd sg13_lv_pmos w=3.0u  l=0.13u ng=2  ; 2x n

* clocked feedback, slave = not((q or set) and resetb)
XMNFS1 slave  clkb   sfn1  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; weak keeper, clock device at the node
XMNFS2 sfn1  q       sfn2  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; weak keeper fed from q, no slave inverter load
XMNFS3 sfn1  set     sfn2  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; set pulls slave low
XMNFS4 sfn2  resetb  vss   vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1  ; reset opens the pull-down
XMPFS1 slave  clk    sfp1  vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; weak keeper, clock device at the node
XMPFS2 sfp1  q       sfp2  vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; weak keeper fed from q
XMPFS3 sfp2  set     vdd   vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; set opens the pull-up
XMPFS4 sfp1  resetb  vdd   vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1  ; reset pulls slave high

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
XMNQ  q      slave  vss    vss  sg13_lv_nmos w=3.4u  l=0.13u ng=2  ; driver input, next d and wire, early Q fall
XMPQA q      slave  vdd    vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; one of four, late Q rise
XMPQB q      slave  vdd    vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; one of four
XMPQC q      slave  vdd    vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; one of four
XMPQD q      slave  vdd    vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; one of four

.ends gabrix_flop
