* ---------------------------------------------------------------------------
* gabrix_restorer.spice : self-biased restorer to complementary clocks
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Self-biased stage
* ---------------------------------------------------------------------------

.subckt gabrix_restorer_amp gate x pd pd_bar vdd vss
XMP   x     gate   head vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ; 2x nmos, trip point near mid-rail
XMN   x     gate   foot vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ; gain at 3.6 GHz into the driver
XHP   head  pd     vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 ; pd cut-off, 2x so the trip point barely moves
XFN   foot  pd_bar vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 ; pd cut-off, 2x so the trip point barely moves

* x is held high in power-down, which parks clk low and clkb high
XCL   x     pd_bar vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ; clamp, stage is already cut off
.ends gabrix_restorer_amp

* ---------------------------------------------------------------------------
* Matched clk and clkb paths
* ---------------------------------------------------------------------------

.subckt gabrix_restorer_out x clk clkb vdd vss
XDP   y     x      vdd  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2 ; squares the stage output
XDN   y     x      vss  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ; squares the stage output

* clk path, two inverters
XAP   a     y      vdd  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2 ; matches the pass gate delay
XAN   a     y      vss  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ; matches the pass gate delay
XBP   clk   a      vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 ; drives the register core
XBN   clk   a      vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 ; drives the register core

* clkb path, an always-on pass gate and one inverter
XTN   y     vdd    b    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ; pass gate, delay of one inverter
XTP   y     vss    b    vdd  sg13_lv_pmos w=3u   l=0.13u ng=2 ; pass gate, delay of one inverter
XCP   clkb  b      vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 ; drives the register core
XCN   clkb  b      vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 ; drives the register core

* weak cross-coupling pulls the clk and clkb crossings together
XXP1  a     b      vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ; 1/5 of the path
XXN1  a     b      vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 1/5 of the path
XXP2  b     a      vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ; 1/5 of the path
XXN2  b     a      vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 1/5 of the path
.ends gabrix_restorer_out

* ---------------------------------------------------------------------------
* Restorer
* ---------------------------------------------------------------------------

.subckt gabrix_restorer in pd clk clkb vdd vss
XIP   pd_bar pd    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ; drives two gates
XIN   pd_bar pd    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives two gates

XCC   in    gate   cap_cmim w=5u l=5u                          ; about 37 fF, 10x the stage input
XRF   x     gate   vss  rhigh w=0.5u l=20u                     ; about 50k, high-pass corner near 90 MHz
XAMP  gate  x      pd   pd_bar vdd vss gabrix_restorer_amp
XOUT  x     clk    clkb vdd  vss  gabrix_restorer_out
.ends gabrix_restorer
