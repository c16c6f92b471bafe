* ---------------------------------------------------------------------------
* gabrix_release.spice : 64-edge release counter and gate enable latch
* ---------------------------------------------------------------------------
.subckt gabrix_release clk clkb pd enable vdd vss

* ---------------------------------------------------------------------------
* Ripple counter
* ---------------------------------------------------------------------------
* Stage k toggles when stage k-1 falls, clocked by the q of stage k-1 and
* an inverted copy. These stages run at 1.8 GHz and below.
* The first stage runs on the balanced input clocks and stops by its data,
* toggle0 = nor(bit0, done). A gated counter clock made of a nand and an
* inverter skewed its two phases enough for the toggle loop to race through.
Xbit0 toggle0 clk clkb vss pd bit0 vdd vss gabrix_flop
XMNT1 toggle0 bit0 vss  vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback
XMNT2 toggle0 done vss  vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; done holds bit0 low
XMPT1 pt1     done vdd  vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; stacked pull-up, 2x n
XMPT2 toggle0 bit0 pt1  vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; stacked pull-up, 2x n
XMNB0 bitb0 bit0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; next stage clock
XMPB0 bitb0 bit0 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1  ; 1.5x n
Xbit1 bitb1 bitb0 bit0 vss pd bit1 vdd vss gabrix_flop
XMNB1 bitb1 bit1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB1 bitb1 bit1 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1  ; 1.5x n
Xbit2 bitb2 bitb1 bit1 vss pd bit2 vdd vss gabrix_flop
XMNB2 bitb2 bit2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB2 bitb2 bit2 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1  ; 1.5x n
Xbit3 bitb3 bitb2 bit2 vss pd bit3 vdd vss gabrix_flop
XMNB3 bitb3 bit3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB3 bitb3 bit3 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1  ; 1.5x n
Xbit4 bitb4 bitb3 bit3 vss pd bit4 vdd vss gabrix_flop
XMNB4 bitb4 bit4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB4 bitb4 bit4 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1  ; 1.5x n
Xbit5 bitb5 bitb4 bit4 vss pd bit5 vdd vss gabrix_flop
XMNB5 bitb5 bit5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; toggle feedback and next clock
XMPB5 bitb5 bit5 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1  ; 1.5x n

* ---------------------------------------------------------------------------
* Done flag
* ---------------------------------------------------------------------------
* The done flop samples a constant high on the 64th edge, when bit 5 falls,
* and keeps sampling it, so the flag holds until pd however the stopped
* counter settles.
Xdone vdd bitb5 bit5 vss pd done vdd vss gabrix_flop

* ---------------------------------------------------------------------------
* Synchroniser
* ---------------------------------------------------------------------------
* The done flag rises a ripple delay after the 64th edge, at any clock
* phase. One flop on clk moves that change to just after a rising edge, so
* the enable latch below never opens on a changing input.
Xsync done clk clkb vss pd synced vdd vss gabrix_flop

* ---------------------------------------------------------------------------
* Enable latch, transparent while clk is low
* ---------------------------------------------------------------------------
XMNTL synced clkb latched vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; pass gate, off the fast path
XMPTL synced clk  latched vdd sg13_lv_pmos w=0.42u l=0.13u ng=1  ; pass gate
XMNIL latchedb latched vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; forward inverter
XMPIL latchedb latched vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1 ; 1.5x n

* clocked feedback, latched = nor(latchedb, pd)
XMNFL1 latched clk     nfl  vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper, clock device at the node
XMNFL2 nfl     latchedb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper
XMNFL3 latched pd      vss  vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; pd clears the latch at any clock level
XMPFL1 latched clkb    pfl1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper, clock device at the node
XMPFL2 pfl1    latchedb pfl2 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper
XMPFL3 pfl2    pd      vdd  vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; pd opens the pull-up

XMNE  enable latchedb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ; drives the core clock gate
XMPE  enable latchedb vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 ; 1.5x n

.ends gabrix_release
