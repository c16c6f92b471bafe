* ---------------------------------------------------------------------------
* gabrix_release.spice : 64-edge release counter and gate enable latch
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Divide-by-two first stage
* ---------------------------------------------------------------------------
* The toggle data is a buffered copy of the slave, so the loop runs on the ungated
* clocks with no gate outside the cell. A gated clock pair skews by a gate
* delay and lets the loop race. The master is fed from a driven node,
* because the slave alone is held only by its keeper and charge sharing
* with the master left both near mid-rail.
* Hold forces masterb low, which parks q high and stops the next stages.
.subckt gabrix_release_toggle clk clkb pd hold q vdd vss
XMNR   pdb     pd      vss     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; static control, minimum
XMPR   pdb     pd      vdd     vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; static control, minimum

* master, transparent while clk is low
XMNTM  toggle  clkb    master  vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 ; loop pass gate into the nor
XMPTM  toggle  clk     master  vdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 ; 2x n

* masterb = nor(master, hold)
XMNIM  masterb master  vss     vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; drives one pass gate
XMNHM  masterb hold    vss     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; static input, minimum
XMPHM  pm      hold    vdd     vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 ; stacked pull-up, 4x n
XMPIM  masterb master  pm      vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 ; stacked pull-up, 4x n, at the output
XMNFM1 master  clk     mfn     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper
XMNFM2 mfn     masterb vss     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper
XMPFM1 master  clkb    mfp     vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper
XMPFM2 mfp     masterb vdd     vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper

* slave, transparent while clk is high, slave = nand(loop, pdb) when held
XMNTS  masterb clk     slave   vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; loop pass gate
XMPTS  masterb clkb    slave   vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1 ; 2x n
XMNFS1 slave   clkb    sfn1    vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper
XMNFS2 sfn1    loop    sfn2    vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper
XMNFS3 sfn2    pdb     vss     vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; pd opens the pull-down
XMPFS1 slave   clk     sfp     vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper
XMPFS2 sfp     loop    vdd     vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper
XMPFS3 sfp     pdb     vdd     vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; pd pulls slave high

* The loop has its own light inverter, off the heavy ripple clock load on q.
XMNL   loop    slave   vss     vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; keeper and one inverter
XMPL   loop    slave   vdd     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1 ; 2x n
XMNQ   q       slave   vss     vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 ; next stage clocks, 1.8 GHz only
XMPQ   q       slave   vdd     vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1 ; 2x n
XMNT   toggle  loop    vss     vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 ; drives the master through its pass gate
XMPT   toggle  loop    vdd     vdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 ; 2x n
.ends gabrix_release_toggle

* ---------------------------------------------------------------------------
* Release counter and enable
* ---------------------------------------------------------------------------
.subckt gabrix_release clk clkb pd enable vdd vss

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
Xbit0  clk clkb pd done bit0 vdd vss gabrix_release_toggle

* ---------------------------------------------------------------------------
* Ripple stages
* ---------------------------------------------------------------------------
* Stage k toggles when stage k-1 falls, clocked by the q of stage k-1 and
* an inverted copy. These stages run at 1.8 GHz and below.
XMNB0 bitb0 bit0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ; next stage clock
XMPB0 bitb0 bit0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n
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
XMPTL synced clk  latched vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  ; 2x n
XMNIL latchedb latched vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; forward inverter
XMPIL latchedb latched vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; 2x n

* clocked feedback, latched = nor(latchedb, pd)
XMNFL1 latched clk      nfl  vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper, clock device at the node
XMNFL2 nfl     latchedb vss  vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; weak keeper
XMNFL3 latched pd       vss  vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; pd clears the latch at any clock level
XMPFL1 latched clkb     pfl1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper, clock device at the node
XMPFL2 pfl1    latchedb pfl2 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak keeper
XMPFL3 pfl2    pd       vdd  vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; pd opens the pull-up

XMNE  enable latchedb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1  ; drives the core clock gate
XMPE  enable latchedb vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1  ; 2x n

.ends gabrix_release
