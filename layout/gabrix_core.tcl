# ---------------------------------------------------------------------------
# gabrix_core.tcl : Magic layout of the Gabrix register core
# ---------------------------------------------------------------------------

set root      [pwd]
set build_dir $root/build/layout
file mkdir $build_dir
foreach stale [glob -nocomplain $build_dir/*.mag] { file delete $stale }
cd $build_dir
drc off
snap internal

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# wire through a list of corners, each end grown by half the width
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc m1 {points} { wire metal1 0.16 $points }

# vertical metal1 as wide as a stripe, between two heights
proc strap {x y1 y2} { rect metal1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# contact pad; off the middle row, where a wire joins it, it is wide
# enough for the minimum metal1 area
proc poly_contact {x y} {
    set half [expr {abs($y - $::middle) < 0.01 ? 0.15 : 0.18}]
    rect poly     [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1   [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
}

proc poly_bar {y x1 x2} { rect poly $x1 [expr {$y - 0.065}] $x2 [expr {$y + 0.065}] }

# A via of 0.2 um, written as one 0.19 um cut. The upper pad is given; a
# pad alone needs 0.144 um2 on metal2 and above.
proc via {n x y {width 0.2} {height 0.72} {lower {0.26 0.30}}} {
    lassign $lower lower_w lower_h
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal$n [expr {$x - $lower_w / 2}] [expr {$y - $lower_h / 2}] \
                 [expr {$x + $lower_w / 2}] [expr {$y + $lower_h / 2}]
    rect metal[expr {$n + 1}] [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
                              [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# vias from one metal up to another; a metal1 pad is 0.26 um across and
# 0.3 um along, the others take the given size
proc stack {x y from to {width 0.2} {height 0.72} {along y}} {
    set lower [expr {$along eq "y" ? {0.26 0.30} : {0.30 0.26}}]
    for {set n $from} {$n < $to} {incr n} {
        if {$n > 1} { set lower [list $width $height] }
        via $n $x $y $width $height $lower
    }
}

proc pin {name layer x y} {
    set ::at($::current,$name) [list $x $y]
    box [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Every leaf has its vss rail at y = 0, an nmos row hanging from nmos_top,
# a gap of 1.5 um with three wiring rows (low, middle, high) and a pmos row
# standing on pmos_bottom. Gates leave into the gap. The kit's devices are
# drawn without gate contacts, so a complementary pair shares one poly line
# across the gap.
proc frame {top rail} {
    global nmos_top pmos_bottom low middle high vdd_rail
    set nmos_top    $top
    set low         [expr {$top + 0.30}]
    set middle      [expr {$top + 0.75}]
    set high        [expr {$top + 1.20}]
    set pmos_bottom [expr {$top + 1.50}]
    set vdd_rail    $rail
}

proc schematic_sizes {file} {
    set handle [open $file]
    set sizes {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^X(M\S*)\s.*\sw=([0-9.]+)u.*\sng=([0-9]+)} $line -> name width fingers]} {
            lappend sizes $name [list $width $fingers]
        }
    }
    close $handle
    return $sizes
}

# One device centred on x, its stripes and fingers noted for the wiring.
# Narrow fingers get the kit's dogbone, wider stripe spacing. The kit's
# metal1 on each stripe is 0.26 um wide; it is drawn here 0.16 um wide
# instead, which cuts the coupling between neighbouring stripes by a third.
proc device {name type x} {
    global size nmos_top pmos_bottom stripes fingers contact
    lassign $size($name) width count
    set finger [expr {$width / $count}]
    set height [expr {max($finger, 0.3)}]
    set centre_y [expr {$type eq "n" ? $nmos_top - $height / 2 : $pmos_bottom + $height / 2}]
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$model $name w $finger l 0.13 nf $count guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 metal_surround 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2}]]um [snap [expr {$centre_y - ($y2 - $y1) / 2}]]um
    select clear

    set stripes($name) {}
    set fingers($name) {}
    if {$count == 1} {
        set reach [expr {$finger < 0.3 ? 0.285 : 0.255}]
        set stripes($name) [list [expr {$x - $reach}] [expr {$x + $reach}]]
        set fingers($name) [list $x]
    } else {
        for {set k 0} {$k <= $count} {incr k} {
            lappend stripes($name) [expr {$x + ($k - $count / 2.0) * 0.51}]
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend fingers($name) [expr {$x + ($k - ($count - 1) / 2.0) * 0.51}]
        }
    }
    set reach [expr {$finger < 0.3 ? 0.08 : $finger / 2 - 0.07}]
    set contact($name) [list [expr {$centre_y - $reach}] [expr {$centre_y + $reach}]]
    foreach x $stripes($name) {
        rect metal1 [expr {$x - 0.08}] [expr {$centre_y - $reach - 0.05}] \
                    [expr {$x + 0.08}] [expr {$centre_y + $reach + 0.05}]
    }
}

proc stripe {name k} { return [lindex $::stripes($name) $k] }
proc finger {name k} { return [lindex $::fingers($name) $k] }
proc bottom {name}   { return [lindex $::contact($name) 0] }
proc top {name}      { return [lindex $::contact($name) 1] }

# stripe of an nmos down to vss, of a pmos up to vdd
proc supply {name k} {
    set x [stripe $name $k]
    if {[string index $name 1] eq "N"} {
        strap $x 0 [top $name]
    } else {
        strap $x [bottom $name] $::vdd_rail
    }
}

# drain stripe of an nmos up to the pmos stripe above it
proc drains {nmos k pmos j} {
    strap [stripe $nmos $k] [bottom $nmos] [top $pmos]
}

# metal1 across two neighbouring dogbone stripes of the same net
proc bridge {name k other j} {
    rect metal1 [expr {[stripe $name $k] - 0.08}] [expr {[bottom $name] - 0.05}] \
                [expr {[stripe $other $j] + 0.08}] [expr {[top $name] + 0.05}]
}

# stripe down (nmos) or up (pmos) to a metal3 track
proc to_track {name k y} {
    set x [stripe $name $k]
    strap $x [expr {min($y, [bottom $name])}] [expr {max($y, [top $name])}]
    stack $x $y 1 3 0.72 0.2
}

# poly of a pair across the gap, nmos finger under pmos finger
proc pair {nmos pmos} {
    foreach x_n $::fingers($nmos) x_p $::fingers($pmos) {
        if {$x_n ne ""} {
            rect poly [expr {$x_n - 0.065}] $::nmos_top [expr {$x_n + 0.065}] $::pmos_bottom
        }
    }
}

# fingers of one device into the gap up to a row, joined there
proc into_gap {name y} {
    set xs $::fingers($name)
    foreach x $xs {
        if {[string index $name 1] eq "N"} {
            rect poly [expr {$x - 0.065}] $::nmos_top [expr {$x + 0.065}] [expr {$y + 0.065}]
        } else {
            rect poly [expr {$x - 0.065}] [expr {$y - 0.065}] [expr {$x + 0.065}] $::pmos_bottom
        }
    }
    poly_bar $y [expr {[lindex $xs 0] - 0.065}] [expr {[lindex $xs end] + 0.065}]
}

# gate contact on a row, tied by a poly bar to the nearest finger
proc gate_contact {name x y} {
    set near [lindex $::fingers($name) 0]
    foreach finger $::fingers($name) {
        if {abs($finger - $x) < abs($near - $x)} { set near $finger }
    }
    rect poly [expr {min($x, $near - 0.065)}] [expr {$y - 0.15}] \
              [expr {max($x, $near + 0.065)}] [expr {$y + 0.15}]
    poly_contact $x $y
}

# gate contact under an nmos, left of its single finger
proc below {name x y} {
    set finger [finger $name 0]
    rect poly [expr {$finger - 0.065}] $y [expr {$finger + 0.065}] $::nmos_top
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$finger + 0.065}] [expr {$y + 0.15}]
    poly_contact $x $y
}

# Supply rails, taps and the well of a leaf. The leaves of the outer band
# share the flop's vdd rail and its well tap, so their well stops at the
# rail. The flop's vss rail stops short of its right end, which meets the
# next quadrant's vdd rail.
proc rails {width {kind leaf}} {
    global vdd_rail nmos_top
    set vss_end [expr {$kind eq "flop" ? $width - 0.5 : $width}]
    rect psubdiff     0.25 -0.15 [expr {$vss_end - 0.25}] 0.15
    rect psubdiffcont 0.35 -0.08 [expr {$vss_end - 0.35}] 0.08
    rect metal1       0    -0.13 $vss_end 0.13
    rect metal1       0    [expr {$vdd_rail - 0.13}] $width [expr {$vdd_rail + 0.13}]
    if {$kind eq "band"} {
        rect nwell 0 [expr {$nmos_top + 0.65}] $width $vdd_rail
    } else {
        rect nsubdiff     0.25 [expr {$vdd_rail - 0.15}] [expr {$width - 0.25}] [expr {$vdd_rail + 0.15}]
        rect nsubdiffcont 0.35 [expr {$vdd_rail - 0.08}] [expr {$width - 0.35}] [expr {$vdd_rail + 0.08}]
        rect nwell        0    [expr {$nmos_top + 0.65}] $width [expr {$vdd_rail + 0.45}]
    }
    pin vss metal1 [expr {$width / 2}] 0
    pin vdd metal1 [expr {$width / 2}] $vdd_rail
}

proc begin_leaf {cell schematic} {
    global size root current
    set current $cell
    array unset size
    array set size [schematic_sizes $root/spice/$schematic.spice]
    load $cell
    select top cell
}

proc end_leaf {cell width {kind leaf}} {
    global leaf_width leaf_height vdd_rail
    rails $width $kind
    set leaf_width($cell)  $width
    set leaf_height($cell) $vdd_rail
    save $cell
}

# ---------------------------------------------------------------------------
# Flop
# ---------------------------------------------------------------------------
# One nmos row under one pmos row, in signal order: set inverter, master
# keeper's static half, master gate, clocked master keeper, master
# inverter, masterb keeper, slave gate, clocked slave keeper, Q buffer,
# slave keeper's static half, reset inverter. Master, masterb and slave run
# on the middle row of the gap, and each gate's inner stripe is the storage
# node, so the outer stripes join under the nmos and over the pmos.
# clk runs on metal2 over the nmos row and clkb over the pmos row; the
# keepers' inner nodes, set and reset run on metal3 tracks.
begin_leaf gabrix_flop gabrix_flop
frame 2.2 6.0

set clk_y      1.95
set clkb_y     4.00
set track_n1   0.50
set track_n2   0.95
set track_n3   1.45
set track_p1   4.45
set track_p2   4.875
set track_p3   5.30

# columns
set set_x      0.755
set keep4_x    1.895
set keep3_x    3.065
set master_x   4.74
set keep1_x    6.045
set inv_x      7.35
set keep2_x    8.655
set slave_x    9.96
set keep1s_x   11.265
set buffer_x   13.07
set keep2s_x   15.395
set keep3s_x   16.565
set keep4s_x   17.735
set reset_x    18.785
set flop_width 19.55

device MNS   n $set_x
device MPS   p $set_x
device MNFM4 n $keep4_x
device MPFM4 p $keep4_x
device MNFM3 n $keep3_x
device MPFM3 p $keep3_x
device MNTM  n $master_x
device MPTM  p $master_x
device MNFM1 n $keep1_x
device MPFM1 p $keep1_x
device MNIM  n $inv_x
device MPIM  p $inv_x
device MNFM2 n $keep2_x
device MPFM2 p $keep2_x
device MNTS  n $slave_x
device MPTS  p $slave_x
device MNFS1 n $keep1s_x
device MPFS1 p $keep1s_x
device MNQ   n $buffer_x
device MPQA  p [expr {$buffer_x - 0.255}]
device MPQB  p [expr {$buffer_x + 0.255}]
device MPQC  p [expr {$buffer_x + 0.765}]
device MPQD  p [expr {$buffer_x + 1.275}]
device MNFS2 n $keep2s_x
device MPFS2 p $keep2s_x
device MNFS3 n $keep3s_x
device MPFS3 p $keep3s_x
device MNFS4 n $keep4s_x
device MPFS4 p $keep4s_x
device MNR   n $reset_x
device MPR   p $reset_x

# pairs on one poly line; the Q buffer's two nmos fingers carry on into
# the first two of its four split pull-ups
foreach {n p} {MNS MPS MNFM4 MPFM4 MNFM3 MPFM3 MNIM MPIM MNFM2 MPFM2
               MNFS2 MPFS2 MNFS3 MPFS3 MNFS4 MPFS4 MNR MPR} {
    pair $n $p
}
foreach x $fingers(MNQ) {
    rect poly [expr {$x - 0.065}] $nmos_top [expr {$x + 0.065}] $pmos_bottom
}

# supplies
foreach {name k} {MNS 0 MPS 0 MNFM4 0 MPFM4 0 MPFM3 0 MNIM 0 MNIM 2 MPIM 0 MPIM 2
                  MNQ 0 MNQ 2 MPQA 0 MPQB 1 MPQD 1 MPFS3 1 MPFS4 0 MNFS4 1 MNR 1 MPR 1} {
    supply $name $k
}

# set inverter to the master keeper's setb gate
drains MNS 1 MPS 1
m1 [list [stripe MNS 1] $middle $keep4_x $middle]
poly_contact $keep4_x $middle
gate_contact MNS [expr {$set_x - 0.22}] $high
stack [expr {$set_x - 0.22}] $high 1 3 0.2 0.72 x
wire metal3 0.2 [list [expr {$set_x - 0.22}] $high [expr {$set_x - 0.22}] $track_p1]

# master keeper's static half: reset gate and inner nodes
gate_contact MNFM3 $keep3_x $low
stack $keep3_x $low 1 3 0.2 0.72 x
wire metal3 0.2 [list $keep3_x $low $keep3_x $track_n3]
bridge MNFM4 1 MNFM3 0
set join_x [expr {([stripe MNFM4 1] + [stripe MNFM3 0]) / 2}]
strap $join_x $track_n1 [expr {$nmos_top - 0.15}]
stack $join_x $track_n1 1 3 0.72 0.2
to_track MNFM3 1 $track_n2
to_track MPFM4 1 $track_p2
to_track MPFM3 1 $track_p3

# master gate: d joins under the nmos, over the pmos and on the left
set d_x    [expr {$master_x - 0.95}]
set d_low  [expr {[bottom MNTM] - 0.31}]
set d_high [expr {[top MPTM] + 0.31}]
foreach k {0 2} {
    strap [stripe MNTM $k] $d_low [bottom MNTM]
    strap [stripe MPTM $k] [top MPTM] $d_high
}
rect metal1 [expr {$d_x - 0.1}] [expr {$d_low - 0.08}] [expr {[stripe MNTM 2] + 0.1}] [expr {$d_low + 0.08}]
rect metal1 [expr {$d_x - 0.1}] [expr {$d_high - 0.08}] [expr {[stripe MPTM 2] + 0.1}] [expr {$d_high + 0.08}]
strap $d_x [expr {$d_low - 0.08}] [expr {$d_high + 0.08}]
drains MNTM 1 MPTM 1
into_gap MNTM $low
gate_contact MNTM [expr {$master_x - 0.46}] $low
into_gap MPTM $high
gate_contact MPTM [expr {$master_x + 0.46}] $high

# clocked master keeper
drains MNFM1 0 MPFM1 0
into_gap MNFM1 $low
gate_contact MNFM1 [expr {[stripe MNFM1 0] + 0.46}] $low
into_gap MPFM1 $high
gate_contact MPFM1 [expr {[stripe MNFM1 0] + 0.46}] $high
to_track MNFM1 1 $track_n2
to_track MPFM1 1 $track_p2

# master
m1 [list $master_x $middle [expr {$inv_x - 0.46}] $middle]
into_gap MNIM $middle
gate_contact MNIM [expr {$inv_x - 0.46}] $middle

# masterb: inverter, keeper gate, slave gate's left stripes
drains MNIM 1 MPIM 1
m1 [list $inv_x $middle [stripe MNTS 0] $middle]
poly_contact $keep2_x $middle
to_track MNFM2 0 $track_n2
to_track MNFM2 1 $track_n1
to_track MPFM2 0 $track_p2
to_track MPFM2 1 $track_p3

# slave gate: masterb joins under the nmos and over the pmos
set b_low  [expr {[bottom MNTS] - 0.31}]
set b_high [expr {[top MPTS] + 0.31}]
foreach k {0 2} {
    strap [stripe MNTS $k] $b_low [bottom MNTS]
    strap [stripe MPTS $k] [top MPTS] $b_high
}
rect metal1 [expr {[stripe MNTS 0] - 0.1}] [expr {$b_low - 0.08}] [expr {[stripe MNTS 2] + 0.1}] [expr {$b_low + 0.08}]
rect metal1 [expr {[stripe MPTS 0] - 0.1}] [expr {$b_high - 0.08}] [expr {[stripe MPTS 2] + 0.1}] [expr {$b_high + 0.08}]
drains MNTS 0 MPTS 0
drains MNTS 1 MPTS 1
into_gap MNTS $low
gate_contact MNTS [expr {$slave_x + 0.46}] $low
into_gap MPTS $high
gate_contact MPTS [expr {$slave_x + 0.46}] $high

# clocked slave keeper, contacts apart because each is fed across the gap
drains MNFS1 0 MPFS1 0
into_gap MNFS1 $low
gate_contact MNFS1 [expr {[stripe MNFS1 0] + 0.46}] $low
into_gap MPFS1 $high
gate_contact MPFS1 [expr {[stripe MNFS1 0] + 1.06}] $high
to_track MNFS1 1 $track_n2
to_track MPFS1 1 $track_p2

# slave to the Q buffer, whose six fingers join on the middle row
m1 [list $slave_x $middle [expr {$buffer_x - 0.55}] $middle]
rect poly [expr {[finger MPQC 0] - 0.065}] $middle [expr {[finger MPQC 0] + 0.065}] $pmos_bottom
rect poly [expr {[finger MPQD 0] - 0.065}] $middle [expr {[finger MPQD 0] + 0.065}] $pmos_bottom
poly_bar $middle [expr {$buffer_x - 0.55}] [expr {[finger MPQD 0] + 0.065}]
gate_contact MNQ [expr {$buffer_x - 0.55}] $middle

# q: buffer drains, slave keeper's q gate
drains MNQ 1 MPQA 1
strap [stripe MPQC 1] [expr {$high - 0.08}] [bottom MPQC]
m1 [list $buffer_x $high $keep2s_x $high]
poly_contact $keep2s_x $high

# slave keeper's static half
bridge MNFS2 1 MNFS3 0
set join_x [expr {([stripe MNFS2 1] + [stripe MNFS3 0]) / 2}]
strap $join_x $track_n2 [expr {$nmos_top - 0.15}]
stack $join_x $track_n2 1 3 0.72 0.2
to_track MNFS2 0 $track_n1
bridge MNFS3 1 MNFS4 0
set join_x [expr {([stripe MNFS3 1] + [stripe MNFS4 0]) / 2}]
strap $join_x $track_n1 [expr {$nmos_top - 0.15}]
stack $join_x $track_n1 1 3 0.72 0.2
bridge MPFS2 1 MPFS3 0
to_track MPFS2 0 $track_p2
to_track MPFS4 1 $track_p2
gate_contact MNFS3 $keep3s_x $high
stack $keep3s_x $high 1 3 0.2 0.72 x
wire metal3 0.2 [list $keep3s_x $high $keep3s_x $track_p1]

# reset inverter to the slave keeper's resetb gate
drains MNR 0 MPR 0
m1 [list [stripe MNR 0] $middle $keep4s_x $middle]
poly_contact $keep4s_x $middle
gate_contact MNR [expr {$reset_x + 0.22}] $low
stack [expr {$reset_x + 0.22}] $low 1 3 0.2 0.72 x
wire metal3 0.2 [list [expr {$reset_x + 0.22}] $low [expr {$reset_x + 0.22}] $track_n3]

# clocks on metal2, each fed across the gap to the other row's contacts
set clk_taps  [list [expr {$master_x + 0.46}] $high [expr {[stripe MNFM1 0] + 0.46}] $low \
                    [expr {$slave_x + 0.46}] $low [expr {[stripe MNFS1 0] + 1.06}] $high]
set clkb_taps [list [expr {$master_x - 0.46}] $low [expr {[stripe MNFM1 0] + 0.46}] $high \
                    [expr {$slave_x + 0.46}] $high [expr {[stripe MNFS1 0] + 0.46}] $low]
foreach {taps y} [list $clk_taps $clk_y $clkb_taps $clkb_y] {
    wire metal2 0.2 [list [lindex $taps 0] $y [lindex $taps end-1] $y]
    foreach {x row} $taps {
        via 1 $x $row 0.2 0.3 {0.30 0.26}
        wire metal2 0.2 [list $x $y $x $row]
    }
}

# metal3 tracks
wire metal3 0.2 [list [stripe MNFM4 1] $track_n1 [stripe MNFM2 1] $track_n1]
wire metal3 0.2 [list [stripe MNFS2 0] $track_n1 [stripe MNFS4 0] $track_n1]
wire metal3 0.2 [list [stripe MNFM3 1] $track_n2 [stripe MNFM2 0] $track_n2]
wire metal3 0.2 [list [stripe MNFS1 1] $track_n2 [stripe MNFS3 0] $track_n2]
wire metal3 0.2 [list 0.6 $track_n3 [expr {$reset_x + 0.22}] $track_n3]
wire metal3 0.2 [list 0.05 $track_p1 $keep3s_x $track_p1]
wire metal3 0.2 [list [stripe MPFM4 1] $track_p2 [stripe MPFM2 0] $track_p2]
wire metal3 0.2 [list [stripe MPFS1 1] $track_p2 [stripe MPFS4 1] $track_p2]
wire metal3 0.2 [list [stripe MPFM3 1] $track_p3 [stripe MPFM2 1] $track_p3]

# pins
pin d     metal1 $d_x $middle
pin q     metal1 $buffer_x $low
pin clk   metal2 [expr {($master_x + $slave_x) / 2}] $clk_y
pin clkb  metal2 [expr {($master_x + $slave_x) / 2}] $clkb_y
pin set   metal3 0.05 $track_p1
pin reset metal3 0.6 $track_n3
end_leaf gabrix_flop $flop_width flop

# ---------------------------------------------------------------------------
# Clock buffer
# ---------------------------------------------------------------------------
# Inverting branch on the left (A, C, E), true branch mirrored on the right
# (F, D, B), so clkb_reg and clk_reg leave from the two middle columns.
begin_leaf gabrix_clock_buffer gabrix_clock_buffer
frame 2.5 8.55

set columns {A 1.01 C 2.63 E 4.25 F 5.87 D 7.49 B 9.11}
foreach {column x} $columns {
    set x_$column $x
    device MN$column n $x
    device MP$column p $x
}
foreach column {A C E F D} {
    pair MN$column MP$column
    supply MN$column 0
    supply MN$column 2
    supply MP$column 0
    supply MP$column 2
    drains MN$column 1 MP$column 1
}

# inputs on the middle row from the column on the outer side
foreach {column from side} {C A -1 E C -1 F D 1 D B 1} {
    set x [set x_$column]
    into_gap MN$column $middle
    gate_contact MN$column [expr {$x + $side * 0.46}] $middle
    m1 [list [expr {$column eq "D" ? [stripe MNB 0] : [set x_$from]}] $middle \
             [expr {$x + $side * 0.46}] $middle]
}
into_gap MNA $middle
gate_contact MNA [expr {$x_A - 0.46}] $middle
m1 [list 0.38 $middle [expr {$x_A - 0.46}] $middle]

# pass gate: passed on the outer stripes, joined on the left and round
# the rows; gates tied to vdd and vss on metal2
set p_low  [expr {[bottom MNB] - 0.31}]
set p_high [expr {[top MPB] + 0.31}]
foreach k {0 2} {
    strap [stripe MNB $k] $p_low [bottom MNB]
    strap [stripe MPB $k] [top MPB] $p_high
}
rect metal1 [expr {[stripe MNB 0] - 0.1}] [expr {$p_low - 0.08}] [expr {[stripe MNB 2] + 0.1}] [expr {$p_low + 0.08}]
rect metal1 [expr {[stripe MPB 0] - 0.1}] [expr {$p_high - 0.08}] [expr {[stripe MPB 2] + 0.1}] [expr {$p_high + 0.08}]
drains MNB 0 MPB 0
drains MNB 1 MPB 1
into_gap MNB $low
gate_contact MNB [expr {$x_B + 0.5}] $low
via 1 [expr {$x_B + 0.5}] $low 0.2 0.3 {0.30 0.26}
wire metal2 0.2 [list [expr {$x_B + 0.5}] $low [expr {$x_B + 0.5}] $vdd_rail]
via 1 [expr {$x_B + 0.5}] $vdd_rail 0.2 0.3 {0.30 0.26}
into_gap MPB $high
gate_contact MPB [expr {$x_B + 1.06}] $high
via 1 [expr {$x_B + 1.06}] $high 0.2 0.3 {0.30 0.26}
wire metal2 0.2 [list [expr {$x_B + 1.06}] $high [expr {$x_B + 1.06}] 0]
via 1 [expr {$x_B + 1.06}] 0 0.2 0.3 {0.30 0.26}

# clk_gated over the nmos row, to the A input and the pass gate
set feed_y 1.2
via 1 [expr {$x_A - 0.46}] $middle 0.2 0.3 {0.30 0.26}
via 1 $x_B $low 0.2 0.3
wire metal2 0.2 [list [expr {$x_A - 0.46}] $middle [expr {$x_A - 0.46}] $feed_y \
                      $x_B $feed_y $x_B $low]

pin clk_gated metal2 [expr {($x_A + $x_B) / 2}] $feed_y
pin clkb_reg  metal1 $x_E $middle
pin clk_reg   metal1 $x_F $middle
end_leaf gabrix_clock_buffer 10.67

# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------
# Input inverter, second stage with its six split pull-ups in one row over
# the nmos, the split gate drivers, and the output stage whose four split
# pull-ups form one row of eight fingers over the four nmos fingers.
begin_leaf gabrix_driver gabrix_driver
frame 2.375 6.95

set in_x     1.01
set second_x 3.65
set gate_n_x 6.29
set gate_p_x 7.91
set out_x    11.06

device MN1  n $in_x
device MP1  p $in_x
device MN2  n $second_x
foreach name {MP2A MP2B MP2C MP2D MP2E MP2F} offset {-1.275 -0.765 -0.255 0.255 0.765 1.275} {
    device $name p [expr {$second_x + $offset}]
}
device MN3N n $gate_n_x
device MP3N p $gate_n_x
device MN3P n $gate_p_x
device MP3P p $gate_p_x
device MN4  n $out_x
foreach name {MP4A MP4B MP4C MP4D} offset {-1.53 -0.51 0.51 1.53} {
    device $name p [expr {$out_x + $offset}]
}

foreach {name k} {MN1 0 MN1 2 MP1 0 MP1 2 MN2 0 MN2 2 MP2A 0 MP2C 0 MP2D 1 MP2F 1
                  MN3N 0 MN3N 2 MP3N 0 MP3N 2 MN3P 0 MN3P 2 MP3P 0 MP3P 2
                  MN4 0 MN4 2 MN4 4 MP4A 0 MP4A 2 MP4B 2 MP4C 2 MP4D 2} {
    supply $name $k
}

# first
pair MN1 MP1
drains MN1 1 MP1 1
into_gap MN1 $middle
gate_contact MN1 [expr {$in_x - 0.46}] $middle
m1 [list 0.38 $middle [expr {$in_x - 0.46}] $middle]
m1 [list $in_x $middle [expr {$second_x - 1.475}] $middle]
foreach x $fingers(MN2) {
    rect poly [expr {$x - 0.065}] $nmos_top [expr {$x + 0.065}] $pmos_bottom
}
foreach name {MP2A MP2B MP2E MP2F} {
    rect poly [expr {[finger $name 0] - 0.065}] [expr {$middle - 0.065}] \
              [expr {[finger $name 0] + 0.065}] $pmos_bottom
}
poly_bar $middle [finger MP2A 0] [finger MP2F 0]
gate_contact MP2A [expr {$second_x - 1.475}] $middle

# second, on to both gate drivers, whose gates join by poly under their drains
drains MN2 1 MP2C 1
foreach name {MP2A MP2E} {
    strap [stripe $name 1] [expr {$high - 0.08}] [bottom $name]
}
m1 [list [stripe MP2A 1] $high [expr {$gate_n_x - 0.46}] $high]
pair MN3N MP3N
pair MN3P MP3P
poly_bar $high [finger MN3N 0] [finger MN3P 1]
gate_contact MN3N [expr {$gate_n_x - 0.46}] $high

# gate_n and gate_p to the output stage on metal2
drains MN3N 1 MP3N 1
drains MN3P 1 MP3P 1
via 1 $gate_n_x $low 0.2 0.3
via 1 $gate_p_x $high 0.2 0.3
wire metal2 0.2 [list $gate_n_x $low $out_x $low]
wire metal2 0.2 [list $gate_p_x $high $out_x $high]
into_gap MN4 $low
rect poly [expr {$out_x - 0.32}] [expr {$low - 0.15}] [expr {$out_x + 0.32}] [expr {$low + 0.15}]
poly_contact $out_x $low
via 1 $out_x $low 0.2 0.3 {0.30 0.26}
into_gap MP4A $high
into_gap MP4D $high
poly_bar $high [finger MP4A 0] [finger MP4D 1]
foreach name {MP4B MP4C} {
    foreach x $fingers($name) {
        rect poly [expr {$x - 0.065}] [expr {$high - 0.065}] [expr {$x + 0.065}] $pmos_bottom
    }
}
rect poly [expr {$out_x - 0.32}] [expr {$high - 0.15}] [expr {$out_x + 0.32}] [expr {$high + 0.15}]
poly_contact $out_x $high
via 1 $out_x $high 0.2 0.3 {0.30 0.26}

# out: two nmos and four pmos drains
drains MN4 1 MP4B 1
drains MN4 3 MP4C 1
foreach name {MP4A MP4D} {
    strap [stripe $name 1] [expr {$middle - 0.08}] [bottom $name]
}
m1 [list [stripe MP4A 1] $middle [stripe MP4D 1] $middle]

pin in  metal1 [expr {$in_x - 0.46}] $middle
pin out metal1 [expr {$out_x + 1.02}] $middle
end_leaf gabrix_driver 13.6 band

# ---------------------------------------------------------------------------
# Tap gates
# ---------------------------------------------------------------------------
# Each half is drawn apart and sits beside the driver of its own phase.
# Both halves open with the same nor, so every phase sees the same input
# device and the same contact.
proc inverter {nmos pmos x from} {
    global middle
    device $nmos n $x
    device $pmos p $x
    pair $nmos $pmos
    supply $nmos 0
    supply $pmos 0
    drains $nmos 1 $pmos 1
    gate_contact $nmos [expr {$x - 0.21}] $middle
    m1 [list $from $middle [expr {$x - 0.21}] $middle]
}

# nor of the phase and a second input, whose contact sits under the nmos;
# the output leaves on the middle row
proc tap_nor {phase n_phase n_second p_phase p_second} {
    global middle low
    set x0 0.5
    device $n_phase  n [expr {$x0 + 0.255}]
    device $n_second n [expr {$x0 + 0.765}]
    device $p_phase  p [expr {$x0 + 0.255}]
    device $p_second p [expr {$x0 + 0.765}]
    pair $n_phase $p_phase
    pair $n_second $p_second
    supply $n_phase 0
    supply $n_second 1
    supply $p_second 1
    strap [expr {$x0 + 0.51}] [expr {$middle - 0.08}] [top $n_phase]
    strap $x0 [expr {$middle - 0.08}] [bottom $p_phase]
    m1 [list $x0 $middle [expr {$x0 + 0.51}] $middle]
    gate_contact $n_phase $x0 $low
    below $n_second [expr {$x0 + 0.51}] 1.3
    pin $phase metal1 $x0 $low
    return [expr {$x0 + 0.51}]
}

begin_leaf gabrix_tap_gates_set gabrix_tap_gates
frame 2.375 6.95
set from [tap_nor set_phase MNS1 MNS2 MPS2 MPS1]
rect metal1 [expr {0.5 + 0.51}] 1.17 [expr {0.5 + 1.02}] 1.43
inverter MNS3 MPS3 2.375 $from
inverter MNS4 MPS4 3.485 [stripe MNS3 1]
inverter MNS5 MPS5 4.595 [stripe MNS4 1]
pin set metal1 [stripe MNS5 1] $middle
end_leaf gabrix_tap_gates_set 5.35 band

begin_leaf gabrix_tap_gates_reset gabrix_tap_gates
frame 2.375 6.95
set from [tap_nor reset_phase MNR1 MNR2 MPR2 MPR1]
pin hold metal1 [expr {0.5 + 0.51}] 1.3
inverter MNR3 MPR3 2.375 $from
pin reset metal1 [stripe MNR3 1] $middle
end_leaf gabrix_tap_gates_reset 3.13 band

# ---------------------------------------------------------------------------
# Tap latch
# ---------------------------------------------------------------------------
# Dummy inverter on high, nor to high, nor to low, output inverter on low.
# high crosses the gap on the low row and low on the high row; low goes
# back to the first nor under the nmos row on metal2.
begin_leaf gabrix_tap gabrix_tap
frame 2.375 6.95
set dummy_x 0.755
set h0      1.61
set l0      3.23
set out_x   5.105

device MND  n $dummy_x
device MPD  p $dummy_x
device MNH1 n [expr {$h0 + 0.255}]
device MNH2 n [expr {$h0 + 0.765}]
device MPH1 p [expr {$h0 + 0.255}]
device MPH2 p [expr {$h0 + 0.765}]
device MNL2 n [expr {$l0 + 0.255}]
device MNL1 n [expr {$l0 + 0.765}]
device MPL2 p [expr {$l0 + 0.255}]
device MPL1 p [expr {$l0 + 0.765}]
device MNO  n $out_x
device MPO  p $out_x
foreach {n p} {MND MPD MNH1 MPH1 MNH2 MPH2 MNL2 MPL2 MNL1 MPL1 MNO MPO} { pair $n $p }
foreach {name k} {MND 1 MPD 1 MNH1 0 MNH2 1 MPH1 0 MNL2 0 MNL1 1 MPL1 1 MNO 0 MPO 0} {
    supply $name $k
}
drains MND 0 MPD 0
drains MNO 1 MPO 1

# high
strap [expr {$h0 + 0.51}] [expr {$low - 0.08}] [top MNH1]
strap [expr {$h0 + 1.02}] [expr {$low - 0.08}] [bottom MPH2]
m1 [list [expr {$dummy_x + 0.21}] $low [expr {$l0 + 0.05}] $low]
gate_contact MND [expr {$dummy_x + 0.21}] $low
gate_contact MNL2 [expr {$l0 + 0.05}] $low

# low
strap $l0 [expr {$high - 0.08}] [bottom MPL2]
strap [expr {$l0 + 0.51}] [top MNL2] [expr {$high + 0.08}]
m1 [list $l0 $high [expr {$out_x - 0.21}] $high]
gate_contact MNO [expr {$out_x - 0.21}] $high
below MNH2 [expr {$h0 + 0.51}] 1.3
strap [expr {$l0 + 0.51}] 1.15 [bottom MNL2]
via 1 [expr {$h0 + 0.51}] 1.3 0.3 0.2 {0.30 0.26}
via 1 [expr {$l0 + 0.51}] 1.3 0.3 0.2
wire metal2 0.2 [list [expr {$h0 + 0.51}] 1.3 [expr {$l0 + 0.51}] 1.3]

# inputs, their pads lengthened to the minimum metal1 area
gate_contact MNH1 [expr {$h0 + 0.14}] $middle
gate_contact MNL1 [expr {$l0 + 0.975}] $middle
m1 [list [expr {$h0 - 0.08}] $middle [expr {$h0 + 0.14}] $middle]
m1 [list [expr {$l0 + 0.975}] $middle [expr {$l0 + 1.24}] $middle]
pin reset metal1 [expr {$h0 + 0.14}] $middle
pin set   metal1 [expr {$l0 + 0.975}] $middle
pin out   metal1 [stripe MNO 1] $middle
end_leaf gabrix_tap 5.86

# ---------------------------------------------------------------------------
# Core helpers
# ---------------------------------------------------------------------------
# The core is drawn for the I quadrant and turned three times by 90 degrees
# clockwise about the core centre, so the I, Q, IB and QB paths are copies.
proc turn {turns x y} {
    for {set step 0} {$step < $turns % 4} {incr step} {
        lassign [list $y [expr {-$x}]] x y
    }
    return [list $x $y]
}

proc turned_rect {layer turns x1 y1 x2 y2} {
    lassign [turn $turns $x1 $y1] ax ay
    lassign [turn $turns $x2 $y2] bx by
    rect $layer $ax $ay $bx $by
}

proc path {layer turns points {width 0.2}} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        turned_rect $layer $turns [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                                  [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc turned_stack {turns x y from to {width 0.2} {height 0.72} {along y}} {
    lassign [turn $turns $x $y] tx ty
    if {$turns % 2} {
        lassign [list $height $width] width height
        set along [expr {$along eq "y" ? "x" : "y"}]
    }
    stack $tx $ty $from $to $width $height $along
}

proc turned_pin {name layer turns x y} {
    lassign [turn $turns $x $y] tx ty
    rect $layer [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
    pin $name $layer $tx $ty
}

# a leaf turned and then moved by x, y
proc place {cell name turns x y} {
    global leaf_box
    lassign $leaf_box($cell) bx1 by1 bx2 by2
    box 0um 0um 0um 0um
    getcell $cell
    identify $name
    select cell $name
    for {set step 0} {$step < $turns % 4} {incr step} { clockwise 90 }
    lassign [turn $turns $bx1 $by1] ax ay
    lassign [turn $turns $bx2 $by2] cx cy
    move to [snap [expr {min($ax, $cx) + $x}]]um [snap [expr {min($ay, $cy) + $y}]]um
    select clear
}

# a leaf's pin in the I frame, for a leaf placed unturned at x, y or
# turned by 180 degrees with its origin at x, y
proc upright {cell name x y} {
    lassign $::at($cell,$name) a b
    return [list [expr {$x + $a}] [expr {$y + $b}]]
}
proc reversed {cell name x y} {
    lassign $::at($cell,$name) a b
    return [list [expr {$x - $a}] [expr {$y - $b}]]
}

foreach cell [array names leaf_width] {
    load $cell
    select top cell
    set leaf_box($cell) [box values]
}

# ---------------------------------------------------------------------------
# Core floorplan
# ---------------------------------------------------------------------------
# Each flop sits on the edge of a square hole, its nmos row and clock pins
# facing the clock buffer in the hole, and overhangs the next flop's end by
# its own height, so the four form a ring with a gap of one micron at each
# corner. Driver, tap gate half and the tap latch sit outside, turned by 180
# degrees, sharing the flop's vdd rail. The driver input stands over the
# flop's q and the tap gate input beside the driver output.
set gap         1.0
set flop_h      $leaf_height(gabrix_flop)
set band_h      $leaf_height(gabrix_driver)
set hole        [expr {($leaf_width(gabrix_flop) - $flop_h + $gap) / 2}]
set flop_x      [expr {$gap - $hole}]
set vdd_ring    [expr {$hole + $flop_h}]
set outer       [expr {$vdd_ring + $band_h}]
set pd_ring     [expr {$hole + 5.0}]
set ring_road   [expr {$outer + 0.9}]

lassign [upright gabrix_flop q $flop_x $hole] q_x q_y
lassign [upright gabrix_flop d $flop_x $hole] d_x d_y
set driver_x    [expr {$q_x + [lindex $at(gabrix_driver,in) 0]}]
set gates_x     [expr {$driver_x - $leaf_width(gabrix_driver)}]
set latch_x     [expr {$outer - 0.4}]
lassign [reversed gabrix_driver in  $driver_x $outer] - in_y
lassign [reversed gabrix_driver out $driver_x $outer] out_x out_y
lassign [turn 1 $d_x $d_y] next_d_x next_d_y

# The clock arms leave a square hub of clk_reg on metal5 and a larger
# square ring of clkb_reg on metal4, so a quadrant's clk and clkb arms run
# 2.1 um apart and only cross the other clock's ring. The buffer's outputs
# stand 0.8 um above the centre, between the hub and the ring.
set clk_arm     0.6
set clkb_arm    1.5
set feed_level  0.8

# ---------------------------------------------------------------------------
# Quadrants
# ---------------------------------------------------------------------------
load gabrix_core
select top cell

set phases {i q ib qb}
for {set turns 0} {$turns < 4} {incr turns} {
    set phase [lindex $phases $turns]
    set half  [expr {$turns < 2 ? "gabrix_tap_gates_set" : "gabrix_tap_gates_reset"}]
    set input [expr {$turns < 2 ? "set_phase" : "reset_phase"}]
    lassign [turn $turns $flop_x $hole] x y
    place gabrix_flop xflop_$phase $turns $x $y
    lassign [turn $turns $driver_x $outer] x y
    place gabrix_driver xdriver_$phase [expr {$turns + 2}] $x $y
    lassign [turn $turns $gates_x $outer] x y
    place $half xgates_$phase [expr {$turns + 2}] $x $y

    # q up to the driver and across to the next flop's d
    turned_stack $turns $q_x $q_y 1 4
    turned_stack $turns $q_x $in_y 1 4 0.2 0.72 x
    path metal4 $turns [list $q_x $in_y $q_x $q_y $next_d_x $q_y $next_d_x $next_d_y]
    turned_stack $turns $next_d_x $next_d_y 1 4 0.72 0.2 x

    # LO to its tap gate, and out to the port over the outer ring
    lassign [reversed $half $input $gates_x $outer] gate_x gate_y
    set turn_x [expr {$driver_x - $leaf_width(gabrix_driver) + 0.3}]
    path metal1 $turns [list $out_x $out_y $turn_x $out_y $turn_x $gate_y $gate_x $gate_y] 0.16
    turned_stack $turns $out_x $out_y 1 5 0.2 0.72 x
    path metal5 $turns [list $out_x $out_y $out_x [expr {$outer + 0.3}]]
    turned_pin lo_$phase metal5 $turns $out_x [expr {$outer + 0.25}]

    # clock arms
    set clk_y  [expr {$hole + [lindex $at(gabrix_flop,clk) 1]}]
    set clkb_y [expr {$hole + [lindex $at(gabrix_flop,clkb) 1]}]
    path metal5 $turns [list [expr {-$clk_arm}] 0.7 [expr {-$clk_arm}] $clk_y]
    turned_stack $turns [expr {-$clk_arm}] $clk_y 2 5 0.72 0.2
    path metal4 $turns [list $clkb_arm $clkb_arm $clkb_arm $clkb_y]
    turned_stack $turns $clkb_arm $clkb_y 2 4 0.72 0.2

    # set and reset: I is set in power-down, the others are reset
    lassign [upright gabrix_flop set   $flop_x $hole] set_x set_y
    lassign [upright gabrix_flop reset $flop_x $hole] reset_x reset_y
    set to_pd  [expr {$turns == 0 ? [list $set_x $set_y] : [list $reset_x $reset_y]}]
    set to_vss [expr {$turns == 0 ? [list $reset_x $reset_y] : [list $set_x $set_y]}]
    lassign $to_pd x y
    turned_stack $turns $x $y 3 5
    path metal5 $turns [list $x $y $x $pd_ring]
    lassign $to_vss x y
    path metal3 $turns [list $x $y $x $hole]
    turned_stack $turns $x $hole 2 3 0.38 0.38
    path metal2 $turns [list $x $hole [expr {$flop_x - 0.225}] $hole]

    # hold of the reset halves: vss on the I latch, pd on the Q latch
    if {$half eq "gabrix_tap_gates_reset"} {
        lassign [reversed $half hold $gates_x $outer] x y
        if {$phase eq "ib"} {
            turned_rect metal1 $turns $x [expr {$y - 0.13}] [expr {$x - 0.51}] [expr {$y + 0.13}]
        } else {
            turned_stack $turns $x $y 1 5 0.38 0.38 x
            path metal5 $turns [list $x $y $x $pd_ring]
        }
    }

    # supplies: inner vss ring of the flop rails, vdd ring, outer vss ring,
    # and a metal2 strap from the inner to the outer vss ring
    path metal1 $turns [list [expr {-$hole}] $hole $flop_x $hole] 0.26
    path metal1 $turns [list [expr {-$vdd_ring}] $vdd_ring [expr {$latch_x - 1.0}] $vdd_ring] 0.26
    path metal1 $turns [list [expr {-$outer}] $outer $outer $outer] 0.26
    set strap_x [expr {$flop_x - 0.225}]
    path metal2 $turns [list $strap_x $hole $strap_x $outer]
    turned_stack $turns $strap_x $hole 1 2 0.2 0.72 x
    turned_stack $turns $strap_x $outer 1 2 0.2 0.72 x
}

# ---------------------------------------------------------------------------
# Clock buffer and hubs
# ---------------------------------------------------------------------------
set buffer_x [expr {-([lindex $at(gabrix_clock_buffer,clkb_reg) 0] + \
                      [lindex $at(gabrix_clock_buffer,clk_reg) 0]) / 2}]
set buffer_y [expr {$feed_level - [lindex $at(gabrix_clock_buffer,clk_reg) 1]}]
place gabrix_clock_buffer xclock 0 $buffer_x $buffer_y
lassign [upright gabrix_clock_buffer clk_reg  $buffer_x $buffer_y] clk_x  feed_y
lassign [upright gabrix_clock_buffer clkb_reg $buffer_x $buffer_y] clkb_x feed_y
rect metal5 -0.7 -0.7 0.7 0.7
turned_stack 0 $clk_x $feed_y 1 5 0.38 0.38
path metal5 0 [list $clk_x $feed_y $clk_x $clk_arm]
foreach side {0 1 2 3} {
    path metal4 $side [list [expr {-$clkb_arm}] $clkb_arm $clkb_arm $clkb_arm]
}
turned_stack 0 $clkb_x $feed_y 1 4 0.38 0.38
path metal4 0 [list $clkb_x $feed_y $clkb_x $clkb_arm]

# buffer vss down to the IB flop's rail, vdd on metal2 through the gap at
# the I flop's left end
set buffer_top [expr {$buffer_y + $leaf_height(gabrix_clock_buffer)}]
rect metal1 -3.2 [expr {-$hole}] -2.8 [expr {$buffer_y + 0.1}]
set supply_x [expr {$flop_x - 0.675}]
turned_stack 0 [expr {$buffer_x + 0.5}] $buffer_top 1 2 0.38 0.38 x
path metal2 0 [list [expr {$buffer_x + 0.5}] $buffer_top $supply_x $buffer_top $supply_x $vdd_ring]
turned_stack 0 $supply_x $vdd_ring 1 2 0.2 0.72 x
lassign [upright gabrix_clock_buffer clk_gated $buffer_x $buffer_y] x y
turned_pin clk_gated metal2 0 $x $y

# ---------------------------------------------------------------------------
# Tap latches and power-down ring
# ---------------------------------------------------------------------------
# The I latch sits in the corner after the I driver and takes set from the
# I gate half along the band and reset from the IB half round the outside,
# on metal3; the Q latch is the same turned by 90 degrees.
foreach turns {0 1} name {tap_i tap_q} {
    lassign [turn $turns $latch_x $outer] x y
    place gabrix_tap x$name [expr {$turns + 2}] $x $y
    lassign [reversed gabrix_tap_gates_set set $gates_x $outer] from_x from_y
    lassign [reversed gabrix_tap set $latch_x $outer] to_x to_y
    set lane [expr {$from_y + 1.0}]
    turned_stack $turns $from_x $from_y 1 3 0.38 0.38
    turned_stack $turns $to_x $to_y 1 3 0.38 0.38 x
    path metal3 $turns [list $from_x $from_y $from_x $lane $to_x $lane $to_x $to_y]

    lassign [reversed gabrix_tap_gates_reset reset $gates_x $outer] x y
    lassign [turn 2 $x $y] from_x from_y
    lassign [reversed gabrix_tap reset $latch_x $outer] to_x to_y
    turned_stack $turns $from_x $from_y 1 3 0.38 0.38
    turned_stack $turns $to_x $to_y 1 3 0.38 0.38 x
    path metal3 $turns [list $from_x $from_y $ring_road $from_y $ring_road $to_y $to_x $to_y]

    lassign [reversed gabrix_tap out $latch_x $outer] x y
    turned_pin $name metal1 $turns $x $y
}

foreach side {0 1 2 3} {
    path metal5 $side [list [expr {-$pd_ring}] $pd_ring $pd_ring $pd_ring] 0.3
}
turned_pin pd  metal5 0 0 $pd_ring
turned_pin vdd metal1 0 0 $vdd_ring
turned_pin vss metal1 0 0 $outer

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write $build_dir/gabrix_core.gds
quit -noprompt
