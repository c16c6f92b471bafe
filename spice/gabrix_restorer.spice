* ---------------------------------------------------------------------------
* gabrix_restorer.spice : self-biased restorer to complementary clocks
* ---------------------------------------------------------------------------

* The ring tap reaches the stage input through a MIM capacitor. A poly
* resistor from the stage output holds the input at the stage's own trip
* point (the self-bias loop). Four inverters square and taper the stage
* output, and a split into an inverter and a pass gate gives matched clk and
* clkb. No stage has positive feedback around it. A duty loop compares the
* averages of clk and clkb and moves the self-bias point through a bounded
* current.
*
* In power-down the stage output x is held low, so clk is low and clkb
* high, every node sits at a rail, and the duty loop's integrator is held
* at its mid-point.

* ---------------------------------------------------------------------------
* Self-biased stage
* ---------------------------------------------------------------------------

.subckt gabrix_restorer_amp gate x pd pd_bar vdd vss
XMP   x     gate   head vdd  sg13_lv_pmos w=2.5u  l=0.13u ng=2 ; 2x nmos, trip point near mid-rail
XMN   x     gate   vss  vss  sg13_lv_nmos w=1.25u l=0.13u ng=1 ; gain at 3.6 GHz into the squaring inverter
XHP   head  pd     vdd  vdd  sg13_lv_pmos w=5u    l=0.13u ng=3 ; pd cut-off, 2x so the trip point barely moves

* x is held low in power-down, which parks clk low and clkb high; the
* input follows x through the feedback resistor, so the nmos is off too
XCL   x     pd     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; clamp, stage is already cut off
.ends gabrix_restorer_amp

* ---------------------------------------------------------------------------
* Squaring inverters and matched clk and clkb paths
* ---------------------------------------------------------------------------

.subckt gabrix_restorer_out x clk clkb vdd vss
* a small first inverter keeps the stage output light, so x swings nearly
* rail to rail at ss_hot; its ratio puts its trip point on the stage's. The
* taper after it keeps every node near 70 ps at ss_cold: with fanouts of
* three to six, edges of 100 to 150 ps narrowed the shorter half of each
* period from stage to stage, and a mismatch of a few points at y grew to a
* stopped clock at the top code.
XYP   y     x      vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ; light load on x, trip point matched to the stage
XYN   y     x      vss  vss  sg13_lv_nmos w=0.62u l=0.13u ng=1 ; light load on x
XWP   w     y      vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=2 ; taper, fanout two
XWN   w     y      vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ; taper, fanout two
XVP   v     w      vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 ; taper, fanout two
XVN   v     w      vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ; taper, fanout two
XZP   z     v      vdd  vdd  sg13_lv_pmos w=8u    l=0.13u ng=4 ; drives both paths
XZN   z     v      vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=2 ; drives both paths

* clk path, two inverters
XAP   a     z      vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 ; strong pull-up, clk falls with clkb rising
XAN   a     z      vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ; matches the pass gate delay
XBP   clk   a      vdd  vdd  sg13_lv_pmos w=8u    l=0.13u ng=4 ; about 20 fF of wake block and wire
XBN   clk   a      vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=2 ; about 20 fF of wake block and wire

* clkb path, an always-on pass gate and one inverter
XTN   z     vdd    b    vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ; pass gate, delay of one inverter
XTP   z     vss    b    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 ; pass gate, delay of one inverter
XCP   clkb  b      vdd  vdd  sg13_lv_pmos w=8u    l=0.13u ng=4 ; as clk
XCN   clkb  b      vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=2 ; as clk

Cwy   y     vss  1f    ; estimated wire load
Cww   w     vss  1f    ; estimated wire load
Cwv   v     vss  1f    ; estimated wire load
Cwz   z     vss  1f    ; estimated wire load
Cwa   a     vss  1f    ; estimated wire load
Cwb   b     vss  1f    ; estimated wire load
Cwc   clk   vss  4f    ; estimated wire load to the wake block
Cwcb  clkb  vss  4f    ; estimated wire load to the wake block
.ends gabrix_restorer_out

* ---------------------------------------------------------------------------
* Duty loop: bias
* ---------------------------------------------------------------------------

* A poly resistor into a pmos diode, switched off in power-down. The
* current falls at the slow corners, where the duty reacts most to the
* correction current, which keeps the loop gain within a narrow range.
.subckt gabrix_restorer_bias pd_bar bp vdd vss
XBS   nbp   pd_bar vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; pd switch
XBU   bp    pd_bar vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; holds the bias line at vdd in pd, tails off
XRB   bp    nbp    vss  rhigh w=0.5u l=68u                     ; about 200k, 3.2 uA at tt
XBD   bp    bp     vdd  vdd  sg13_lv_pmos w=4u    l=1u    ng=1 ; bias diode
.ends gabrix_restorer_bias

* ---------------------------------------------------------------------------
* Duty loop: sense and integrator
* ---------------------------------------------------------------------------

* Two equal NOR gates copy the clocks (sc follows clk, scb follows clkb)
* and hold both low in power-down. A rise-fall asymmetry of the NORs moves
* both duties alike and cancels in their difference. Each copy is halved
* and averaged by poly resistors and a MIM capacitor (about 1 ns), which
* puts the averages near a quarter of the supply for the pmos pair.
.subckt gabrix_restorer_sense clk clkb pd pd_bar bp dl d1 vdd vss
XSP1  sm1   clkb   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; nor, series pmos
XSP2  sc    pd     sm1  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; nor, series pmos
XSN1  sc    clkb   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; nor
XSN2  sc    pd     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; nor, holds sc low in pd
XTP1  tm1   clk    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; as sc
XTP2  scb   pd     tm1  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; as sc
XTN1  scb   clk    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; as sc
XTN2  scb   pd     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; as sc

XRS1  sc    fc     vss  rhigh w=0.5u l=20u                     ; about 60k
XRS2  fc    vss    vss  rhigh w=0.5u l=20u                     ; about 60k, halves the copy
XCS   fc    vss    cap_cmim w=4.7u l=4.7u                      ; about 33 fF
XRT1  scb   fcb    vss  rhigh w=0.5u l=20u                     ; as fc
XRT2  fcb   vss    vss  rhigh w=0.5u l=20u                     ; as fc
XCT   fcb   vss    cap_cmim w=4.7u l=4.7u                      ; as fc

* integrator: a pmos pair into an nmos mirror, its capacitor from dl to
* the mirror node d1. The next stage reads dl against d1, so the
* capacitor holds the correction, and shorting it holds the mid-point.
* Its gain is an eighth of what a clean 2.5 GHz input allows: the ring's
* own tap at ss_cold and the top code has slow edges, which raise the
* duty's sensitivity to the stage input. At four times this gain the loop
* oscillated there with the clk duty between 40 and 54%, and at twice it
* the loop kept only 37 degrees of margin.
XAT   ta    bp     vdd  vdd  sg13_lv_pmos w=0.4u  l=1u    ng=1 ; tail, about 0.3 uA at tt
XA1   d1    fcb    ta   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2 ; pair, weak inversion
XA2   dl    fc     ta   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2 ; pair, clk duty high lowers dl
XAL1  d1    d1     vss  vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1 ; mirror, small so its pole stays far out
XAL2  dl    d1     vss  vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1 ; mirror
XCI   dl    d1     cap_cmim w=14.1u l=14.1u                    ; about 300 fF, integrator
XHN   dl    pd     d1   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; holds the mid-point in pd
XHP   dl    pd_bar d1   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; holds the mid-point in pd

Cwsc  sc    vss  0.5f  ; estimated wire load
Cwscb scb   vss  0.5f  ; estimated wire load
.ends gabrix_restorer_sense

* ---------------------------------------------------------------------------
* Duty loop: bounded transconductor
* ---------------------------------------------------------------------------

* dl against d1 steers at most the tail current, about 1.7 uA at tt, into
* dj, which feeds the stage input through a poly resistor. That bounds the
* correction to about +-4% of duty at ff_hot and +-10% at ss_hot. dj sits at the
* stage input's level, so the output devices stay in saturation, and its
* capacitor (in the top level) keeps the stage input's swing off the pair.
.subckt gabrix_restorer_gm dl d1 bp dj vdd vss
XST   ts    bp     vdd  vdd  sg13_lv_pmos w=2u    l=1u    ng=1 ; tail, bounds the correction
XS1   d2    d1     ts   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2 ; pair
XS2   dj    dl     ts   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2 ; pair, dl low pushes current into the input
XSL1  d2    d2     vss  vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1 ; mirror, small so its pole stays far out
XSL2  dj    d2     vss  vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1 ; mirror
.ends gabrix_restorer_gm

* ---------------------------------------------------------------------------
* Restorer
* ---------------------------------------------------------------------------

.subckt gabrix_restorer in pd clk clkb vdd vss
XIP   pd_bar pd    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 ; drives the pd switches
XIN   pd_bar pd    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; drives the pd switches

XCC   in    gate   cap_cmim w=3.7u l=3.7u                      ; about 20 fF, 3x the stage input with its Miller part
XRF   x     gate   vss  rhigh w=0.5u l=20u                     ; about 60k, self-bias loop
XAMP  gate  x      pd   pd_bar vdd vss gabrix_restorer_amp
XOUT  x     clk    clkb vdd  vss  gabrix_restorer_out

XBIAS pd_bar bp    vdd  vss  gabrix_restorer_bias
XSNS  clk   clkb   pd   pd_bar bp dl d1 vdd vss gabrix_restorer_sense
XGM   dl    d1     bp   dj   vdd vss gabrix_restorer_gm
XCJ   dj    vss    cap_cmim w=1.8u l=1.8u                      ; about 5 fF, filters the stage input's swing
XRI   dj    gate   vss  rhigh w=0.5u l=36u                     ; about 100k, duty correction into the self-bias point

Cwg   gate  vss  1f    ; estimated wire load
Cwx   x     vss  1f    ; estimated wire load
Cwdl  dl    vss  0.5f  ; estimated wire load
Cwd1  d1    vss  0.5f  ; estimated wire load
Cwdj  dj    vss  0.5f  ; estimated wire load
.ends gabrix_restorer
