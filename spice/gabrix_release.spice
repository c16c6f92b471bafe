* ---------------------------------------------------------------------------
* gabrix_release.spice : 64-edge release counter and retimed gate enable
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* True single-phase divide-by-two first stage
* ---------------------------------------------------------------------------
* The loop sees one gate per clock half, so it keeps up with the full-rate
* clock at ss_hot. Its nodes are dynamic only for a half period while
* running, and pd holds every one of them at a rail in power-down, where
* its clock rests high.
* Hold stops the stage with bit low, which stops the ripple stages.
.subckt gabrix_release_divider clk pd hold bit bitb vdd vss

* input stage, sense = nor(toggle, hold) while clk is low
XMP1   n1      hold    vdd     vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; static input, top of the three-high stack
XMP2   n2      toggle  n1      vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; three-high stack, sense must rise within clk low
XMP3   sense   clk     n2      vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; clock device at the node
XMN1   sense   toggle  vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; discharges sense while clk is high
XMN2   sense   hold    vss     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; static input, minimum

* precharge stage, charge = not sense while clk is high
XMP4   charge  clk     vdd     vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; precharge, one gate load
XMN3   charge  sense   n3      vss sg13_lv_nmos w=1.0u  l=0.13u ng=1 ; evaluate stack, 2x the single nmos
XMN4   n3      clk     vss     vss sg13_lv_nmos w=1.0u  l=0.13u ng=1 ; evaluate stack

* output stage, toggle = not charge while clk is high
XMP5   toggle  charge  vdd     vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; drives the loop and the buffer
XMN5   toggle  clk     n4      vss sg13_lv_nmos w=1.0u  l=0.13u ng=1 ; two-high stack
XMN6   n4      charge  vss     vss sg13_lv_nmos w=1.0u  l=0.13u ng=1 ; two-high stack
XMN7   toggle  pd      vss     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; pd clears toggle

* clkb rests high in power-down, which leaves sense and charge floating, and
* charge drifting low turned XMP5 on against XMN7 (75 to 225 uA, pd_current)
XMN8   sense   pd      vss     vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; holds sense low, XMP3 is off
XMP6   charge  pd_bar  vdd     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; holds charge high, so XMP5 is off
XMP7   pd_bar  pd      vdd     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ; static control, minimum
XMN9   pd_bar  pd      vss     vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; static control, minimum

* ripple stage clocks
XMNB   bitb    toggle  vss     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; light load on the loop node
XMPB   bitb    toggle  vdd     vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; 2x n
XMNC   bit     bitb    vss     vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; one flop clock pin, 1.8 GHz
XMPC   bit     bitb    vdd     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1 ; 2x n
.ends gabrix_release_divider

* ---------------------------------------------------------------------------
* Release counter and enable
* ---------------------------------------------------------------------------
.subckt gabrix_release clk clkb pd enable vdd vss

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* It counts clkb edges, so that clk (clock gate) and clkb (divider) carry
* about equal loads from the restorer.
Xbit0 clkb pd done bit0 bitb0 vdd vss gabrix_release_divider

* ---------------------------------------------------------------------------
* Ripple stages
* ---------------------------------------------------------------------------
* Stage k toggles when stage k-1 falls, clocked by the q of stage k-1 and
* an inverted copy. These stages run at 1.8 GHz and below.
Xbit1 bitb1 bitb0 bit0 vss pd bit1 vdd vss gabrix_flop
XMNB1 bitb1 bit1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB1 bitb1 bit1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n
Xbit2 bitb2 bitb1 bit1 vss pd bit2 vdd vss gabrix_flop
XMNB2 bitb2 bit2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB2 bitb2 bit2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n
Xbit3 bitb3 bitb2 bit2 vss pd bit3 vdd vss gabrix_flop
XMNB3 bitb3 bit3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB3 bitb3 bit3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n
Xbit4 bitb4 bitb3 bit3 vss pd bit4 vdd vss gabrix_flop
XMNB4 bitb4 bit4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB4 bitb4 bit4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n
Xbit5 bitb5 bitb4 bit4 vss pd bit5 vdd vss gabrix_flop
XMNB5 bitb5 bit5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB5 bitb5 bit5 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n

* ---------------------------------------------------------------------------
* Done flag
* ---------------------------------------------------------------------------
* The done flop samples a constant high on the 64th edge, when bit 5 falls,
* and keeps it until pd whatever the stopped counter does.
Xdone vdd bitb5 bit5 vss pd done vdd vss gabrix_flop

* ---------------------------------------------------------------------------
* Retiming of the terminal count
* ---------------------------------------------------------------------------
* The flop takes clk's falling edge (clk and clkb swapped on its pins) and
* resolves the done flag, which rises at any phase of clk. Its output
* changes one clock-to-q after a fall, late in clk low at the slow corners,
* so two latches pass it on: the first while clk is high, and the second,
* the gate's latch, from the next fall on. The enable then changes one
* latch delay after that fall. Taken from the slave of a second flop, it
* came 153 ps after the fall at ss_cold, 31 ps before the next rise, and
* the short first pulse lost the token (lo, ss_cold, code 31).
Xsync   done   clkb clk vss pd synced vdd vss gabrix_flop
Xhold   synced clkb clk pd held   vdd vss gabrix_enable_latch
Xlatch  held   clk  clkb pd enable vdd vss gabrix_enable_latch

.ends gabrix_release
