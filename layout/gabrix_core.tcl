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
# Rules used by the wiring
# ---------------------------------------------------------------------------
set finger_pitch  0.51
set wire          0.22
set track_pitch   0.60
set column_pitch  0.80
set device_gap    0.40
set channel_gap   0.80

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical wire of one metal, ends given as via centres
proc riser {layer x y1 y2} {
    global wire
    set low  [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    rect $layer [expr {$x - $wire / 2}] $low [expr {$x + $wire / 2}] $high
}

# horizontal wire of one metal, ends given as via centres
proc runner {layer y x1 x2} {
    global wire
    set left  [expr {min($x1, $x2) - 0.15}]
    set right [expr {max($x1, $x2) + 0.15}]
    rect $layer $left [expr {$y - $wire / 2}] $right [expr {$y + $wire / 2}]
}

proc port_label {name layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# One device and its exits
# ---------------------------------------------------------------------------
# The gate leaves on metal1 towards the middle of the cell, the stripes on
# metal2 away from it. Each exit is noted as {channel net x y} and ends on a
# metal3 track. Wells and taps are drawn per row by the leaf.
proc device {type name width fingers drain gate source x y} {
    global finger_pitch exits

    box ${x}um ${y}um ${x}um ${y}um
    set finger [expr {$width / $fingers}]
    set model  [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    magic::gencell sg13g2::$model $name w $finger l 0.13 nf $fingers guard 0 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bounds [box values]
    set centre [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set suffix [expr {$fingers == 1 ? "" : "0"}]
    findlabel $name/D$suffix
    set middle [lindex [box values] 1]
    findlabel $name/G$suffix
    set upper  [lindex [box values] 1]
    set lower  [expr {2 * $middle - $upper}]
    select clear

    # gate pads, the inner row carries the exit
    set half_span [expr {max(0.29, ($fingers - 1) * $finger_pitch / 2 + 0.13)}]
    foreach pad [list $upper $lower] {
        rect metal1 [expr {$centre - $half_span}] [expr {$pad - 0.08}] \
                    [expr {$centre + $half_span}] [expr {$pad + 0.08}]
    }
    if {$type eq "n"} {
        set gate_y [expr {[lindex $bounds 3] + 0.3}]
        rect metal1 [expr {$centre - 0.11}] [expr {$upper - 0.08}] \
                    [expr {$centre + 0.11}] [expr {$gate_y + 0.15}]
        lappend exits [list gate_n $gate $centre $gate_y]
        set side bottom
    } else {
        set gate_y [expr {[lindex $bounds 1] - 0.3}]
        rect metal1 [expr {$centre - 0.11}] [expr {$gate_y - 0.15}] \
                    [expr {$centre + 0.11}] [expr {$lower + 0.08}]
        lappend exits [list gate_p $gate $centre $gate_y]
        set side top
    }
    cut via1 $centre $gate_y

    # source and drain stripes, drain first; the outer two reach into the
    # gap beside the device for metal1 area
    set outer_left  [expr {[lindex $bounds 0] - 0.11}]
    set outer_right [expr {[lindex $bounds 2] + 0.11}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set stripe_x [expr {$centre + ($stripe - $fingers / 2.0) * $finger_pitch}]
        set net [expr {$stripe % 2 == 0 ? $drain : $source}]
        set left  [expr {$stripe == 0 ? $outer_left : $stripe_x - 0.15}]
        set right [expr {$stripe == $fingers ? $outer_right : $stripe_x + 0.15}]
        rect metal1 $left [expr {$middle - 0.105}] $right [expr {$middle + 0.105}]
        cut via1 $stripe_x $middle
        lappend exits [list $side $net $stripe_x $middle]
    }
    return $bounds
}

# ---------------------------------------------------------------------------
# Device sizes from the schematic
# ---------------------------------------------------------------------------
# Widths and finger counts are read from the block's own SPICE file, so the
# layout follows the schematic as its sizes move. Nets stay written here.
proc schematic_sizes {file} {
    set handle [open $file]
    set sizes {}
    foreach line [split [read $handle] "\n"] {
        if {![regexp -nocase {^X(M\S*)\s.*\sw=([0-9.]+)u.*\sng=([0-9]+)} $line -> name width fingers]} {
            continue
        }
        lappend sizes $name [list $width $fingers]
    }
    close $handle
    return $sizes
}

# width of a device, found once in a scratch cell
proc footprint {type width fingers} {
    global footprints
    set key $type/$width/$fingers
    if {![info exists footprints($key)]} {
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        load gabrix_probe
        box 0um 0um 0um 0um
        magic::gencell sg13g2::$model probe w [expr {$width / $fingers}] l 0.13 \
            nf $fingers guard 0 viasrc 0 viadrn 0 viagate 0
        select cell probe
        lassign [box values] x1 y1 x2 y2
        delete
        set footprints($key) [expr {$x2 - $x1}]
    }
    return $footprints($key)
}

# ---------------------------------------------------------------------------
# Leaf cell
# ---------------------------------------------------------------------------
# An nmos row and a pmos row between four channels of metal3 tracks:
# bottom (nmos source and drain), gate_n, gate_p and top (pmos source and
# drain). Each nmos sits under its pmos partner. Nets whose spans do not
# overlap share a track row, vss and vdd keep the outer rows. A net in more
# than one channel gets a metal4 column over the middle of its terminals.
# Ports get columns in a group, right of the rows or after pair split, so
# the core wires reach them anywhere. A port may end in /low or /high: its
# column then stops at its last track instead of running to the far edge,
# which keeps the clocks light.
proc leaf {cell schematic port_list nmos pmos {split -1}} {
    global exits track_pitch column_pitch device_gap channel_gap wire root finger_pitch
    global leaf_width leaf_height leaf_column
    set ports {}
    foreach item $port_list {
        lassign [split $item /] net side
        lappend ports $net
        if {$side ne ""} { set reach($net) $side }
    }
    array set size [schematic_sizes $root/spice/$schematic.spice]
    set exits {}

    # slots, each nmos under its pmos partner
    set slots {}
    set x 0.8
    set pair 0
    foreach device_n $nmos device_p $pmos {
        if {$pair == $split} {
            set port_x [expr {$x + $channel_gap - $device_gap}]
            set x [expr {$port_x + [llength $port_list] * $column_pitch + $channel_gap}]
        }
        incr pair
        set slot_n [footprint n {*}$size([lindex $device_n 0])]
        set slot_p [footprint p {*}$size([lindex $device_p 0])]
        set slot [expr {max($slot_n, $slot_p)}]
        lappend slots [list [expr {$x + ($slot - $slot_n) / 2}] $slot_n \
                            [expr {$x + ($slot - $slot_p) / 2}] $slot_p]
        set x [expr {$x + $slot + $device_gap}]
    }
    set right [expr {$x - $device_gap}]
    load $cell
    select top cell

    # terminal positions along x, before anything is drawn
    set terminals {}
    foreach device_n $nmos device_p $pmos slot $slots {
        lassign $slot x_n width_n x_p width_p
        foreach device [list $device_n $device_p] type {n p} left [list $x_n $x_p] extent [list $width_n $width_p] {
            lassign $device name drain gate source
            set fingers [lindex $size($name) 1]
            set centre [expr {$left + $extent / 2}]
            set side [expr {$type eq "n" ? "bottom" : "top"}]
            lappend terminals [list gate_$type $gate $centre]
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                set net [expr {$stripe % 2 == 0 ? $drain : $source}]
                lappend terminals [list $side $net [expr {$centre + ($stripe - $fingers / 2.0) * $finger_pitch}]]
            }
        }
    }
    lappend terminals {bottom vss 0.3} {top vdd 0.3}
    foreach terminal $terminals {
        lassign $terminal channel net x
        lappend along($channel,$net) $x
        set channels_of($net,$channel) 1
    }

    # columns, ports first
    set column_x [expr {$split < 0 ? $right + $channel_gap : $port_x}]
    foreach net $ports {
        set column($net) $column_x
        set column_x [expr {$column_x + $column_pitch}]
    }
    set taken {}
    foreach net [lsort -unique [lmap terminal $terminals {lindex $terminal 1}]] {
        if {[info exists column($net)]} { continue }
        if {[llength [array names channels_of $net,*]] < 2} { continue }
        set xs {}
        foreach name [array names along *,$net] { lappend xs {*}$along($name) }
        set slot [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs] - 0.25) / $column_pitch)}]
        for {set step 0} {$step < 400} {incr step} {
            set try [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            set try_x [expr {$try * $column_pitch + 0.25}]
            set clear 1
            foreach port $ports {
                if {abs($try_x - $column($port)) < $column_pitch} { set clear 0 }
            }
            if {$clear && $try ni $taken && $try_x > 0.5} { break }
        }
        lappend taken $try
        set column($net) $try_x
    }

    # pack each channel: nets whose spans are apart share a row
    foreach channel {bottom gate_n gate_p top} {
        set spans {}
        foreach name [array names along $channel,*] {
            set net [lindex [split $name ,] 1]
            set xs $along($name)
            if {[info exists column($net)]} { lappend xs $column($net) }
            set low  [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            if {$high - $low < 0.5} { set high [expr {$low + 0.5}] }
            set span($channel,$net) [list $low $high]
            if {"$channel,$net" in {bottom,vss top,vdd}} { continue }
            lappend spans [list $net $low $high]
        }
        set ends {}
        foreach item [lsort -real -index 1 $spans] {
            lassign $item net low high
            set row 0
            while {$row < [llength $ends] && [lindex $ends $row] + 0.6 > $low} { incr row }
            if {$row == [llength $ends]} { lappend ends $high } else { lset ends $row $high }
            set row_of($channel,$net) $row
        }
        set rows($channel) [llength $ends]
    }

    # heights: bottom channel, nmos row, gate channels, pmos row, top channel
    set vss_y 0.6
    set bottom_top [expr {$vss_y + $rows(bottom) * $track_pitch}]
    foreach name [array names row_of bottom,*] {
        set track($name) [expr {$bottom_top - $row_of($name) * $track_pitch}]
    }
    set track(bottom,vss) $vss_y
    set row_n [expr {$bottom_top + $channel_gap + 0.6}]

    # substrate tap under the nmos row
    set tap_y [expr {$row_n - 0.6}]
    rect psubdiff 0.15 [expr {$tap_y - 0.18}] $right [expr {$tap_y + 0.18}]
    rect psubdiffcont 0.25 [expr {$tap_y - 0.08}] [expr {$right - 0.1}] [expr {$tap_y + 0.08}]
    rect metal1 0.15 [expr {$tap_y - 0.11}] $right [expr {$tap_y + 0.11}]
    cut via1 0.3 $tap_y
    lappend exits [list bottom vss 0.3 $tap_y]

    set top_n 0
    foreach device $nmos slot $slots {
        lassign $device name drain gate source
        lassign $size($name) width fingers
        set bounds [device n $name $width $fingers $drain $gate $source \
                        [snap [lindex $slot 0]] [snap $row_n]]
        set top_n [expr {max($top_n, [lindex $bounds 3])}]
    }

    set gate_n_low [expr {$top_n + $channel_gap}]
    foreach name [array names row_of gate_n,*] {
        set track($name) [expr {$gate_n_low + $row_of($name) * $track_pitch}]
    }
    set gate_p_low [expr {$gate_n_low + $rows(gate_n) * $track_pitch}]
    set gate_p_high [expr {$gate_p_low + max(0, $rows(gate_p) - 1) * $track_pitch}]
    foreach name [array names row_of gate_p,*] {
        set track($name) [expr {$gate_p_high - $row_of($name) * $track_pitch}]
    }
    set row_p [expr {$gate_p_high + $channel_gap}]

    set top_p 0
    foreach device $pmos slot $slots {
        lassign $device name drain gate source
        lassign $size($name) width fingers
        set bounds [device p $name $width $fingers $drain $gate $source \
                        [snap [lindex $slot 2]] [snap $row_p]]
        set top_p [expr {max($top_p, [lindex $bounds 3])}]
    }

    # well tap over the pmos row, one well for the row
    set tap_y [expr {$top_p + 0.6}]
    rect nwell -0.15 $row_p [expr {$right + 0.3}] [expr {$tap_y + 0.5}]
    rect nsubdiff 0.15 [expr {$tap_y - 0.18}] $right [expr {$tap_y + 0.18}]
    rect nsubdiffcont 0.25 [expr {$tap_y - 0.08}] [expr {$right - 0.1}] [expr {$tap_y + 0.08}]
    rect metal1 0.15 [expr {$tap_y - 0.11}] $right [expr {$tap_y + 0.11}]
    cut via1 0.3 $tap_y
    lappend exits [list top vdd 0.3 $tap_y]

    set top_low [expr {$tap_y + 0.5 + $channel_gap}]
    foreach name [array names row_of top,*] {
        set track($name) [expr {$top_low + $row_of($name) * $track_pitch}]
    }
    set track(top,vdd) [expr {$top_low + $rows(top) * $track_pitch}]
    set height [expr {$track(top,vdd) + 0.6}]

    # exits to their tracks
    foreach exit $exits {
        lassign $exit channel net exit_x exit_y
        set track_y $track($channel,$net)
        riser metal2 $exit_x $exit_y $track_y
        cut via2 $exit_x $track_y
    }

    # tracks, then columns
    foreach name [array names span] {
        lassign [split $name ,] channel net
        lassign $span($name) low high
        runner metal3 $track($name) $low $high
        if {[info exists column($net)]} {
            cut via3 $column($net) $track($name)
            lappend levels($net) $track($name)
        }
    }
    foreach net [array names column] {
        if {$net in $ports} {
            set low  [expr {[info exists reach($net)] && $reach($net) eq "high" \
                            ? [tcl::mathfunc::min {*}$levels($net)] - 0.15 : 0}]
            set high [expr {[info exists reach($net)] && $reach($net) eq "low" \
                            ? [tcl::mathfunc::max {*}$levels($net)] + 0.15 : $height}]
            rect metal4 [expr {$column($net) - $wire / 2}] $low \
                        [expr {$column($net) + $wire / 2}] $high
            port_label $net metal4 $column($net) [expr {($low + $high) / 2}]
        } else {
            riser metal4 $column($net) [tcl::mathfunc::min {*}$levels($net)] \
                                       [tcl::mathfunc::max {*}$levels($net)]
        }
    }

    set leaf_width($cell)  [expr {max($right, $column_x - $column_pitch) + 0.4}]
    set leaf_height($cell) $height
    foreach net $ports { set leaf_column($cell,$net) $column($net) }
    save $cell
}

# ---------------------------------------------------------------------------
# Leaf cells (device, drain, gate, source)
# ---------------------------------------------------------------------------
leaf gabrix_driver gabrix_driver {in/low out vdd vss} {
    {MN1  first  in     vss}
    {MN2  second first  vss}
    {MN3N gate_n second vss}
    {MN3P gate_p second vss}
    {MN4  out    gate_n vss}
} {
    {MP1  first  in     vdd}
    {MP2  second first  vdd}
    {MP3N gate_n second vdd}
    {MP3P gate_p second vdd}
    {MP4  out    gate_p vdd}
}

leaf gabrix_clock_buffer gabrix_clock_buffer {clk_reg/high clk_gated clkb_reg/high vdd vss} {
    {MNA  inverted  clk_gated vss}
    {MNB  clk_gated vdd       passed}
    {MNC  middle_b  inverted  vss}
    {MND  middle_t  passed    vss}
    {MNE  clkb_reg  middle_b  vss}
    {MNF  clk_reg   middle_t  vss}
} {
    {MPA  inverted  clk_gated vdd}
    {MPB  clk_gated vss       passed}
    {MPC  middle_b  inverted  vdd}
    {MPD  middle_t  passed    vdd}
    {MPE  clkb_reg  middle_b  vdd}
    {MPF  clk_reg   middle_t  vdd}
}

# The clocked pairs and the output pair stand next to the port group, so
# the clock and q tracks stay short.
leaf gabrix_flop gabrix_flop {d/low clk/low set/high clkb/low reset/high q/low vdd vss} {
    {MNS   setb    set     vss}
    {MNR   resetb  reset   vss}
    {MNFM4 mfn2    setb    vss}
    {MNFM3 mfn1    reset   mfn2}
    {MNFM2 mfn1    masterb mfn2}
    {MNIM  masterb master  vss}
    {MNTM  master  clkb    d}
    {MNFM1 master  clk     mfn1}
    {MNTS  slave   clk     masterb}
    {MNFS1 slave   clkb    sfn1}
    {MNQ   q       slave   vss}
    {MNFS2 sfn1    q       sfn2}
    {MNFS3 sfn1    set     sfn2}
    {MNFS4 sfn2    resetb  vss}
} {
    {MPS   setb    set     vdd}
    {MPR   resetb  reset   vdd}
    {MPFM4 mfp1    setb    vdd}
    {MPFM3 mfp2    reset   vdd}
    {MPFM2 mfp1    masterb mfp2}
    {MPIM  masterb master  vdd}
    {MPTM  master  clk     d}
    {MPFM1 master  clkb    mfp1}
    {MPTS  slave   clkb    masterb}
    {MPFS1 slave   clk     sfp1}
    {MPQ   q       slave   vdd}
    {MPFS2 sfp1    q       sfp2}
    {MPFS3 sfp2    set     vdd}
    {MPFS4 sfp1    resetb  vdd}
} 8

# The two halves of gabrix_tap_gates are drawn apart, so that each half
# sits beside the driver of its own phase and every phase sees the same
# nor input and the same wire.
leaf gabrix_tap_gates_set gabrix_tap_gates {set_phase/low set vdd vss} {
    {MNS1 set_b   set_phase   vss}
    {MNS2 set_b   vss         vss}
    {MNS3 delay1  set_b       vss}
    {MNS4 delay2  delay1      vss}
    {MNS5 set     delay2      vss}
} {
    {MPS1 ps1     vss         vdd}
    {MPS2 set_b   set_phase   ps1}
    {MPS3 delay1  set_b       vdd}
    {MPS4 delay2  delay1      vdd}
    {MPS5 set     delay2      vdd}
}

leaf gabrix_tap_gates_reset gabrix_tap_gates {reset_phase/low hold/high reset vdd vss} {
    {MNR1 reset_b reset_phase vss}
    {MNR2 reset_b hold        vss}
    {MNR3 reset   reset_b     vss}
} {
    {MPR1 pr1     hold        vdd}
    {MPR2 reset_b reset_phase pr1}
    {MPR3 reset   reset_b     vdd}
}

leaf gabrix_tap gabrix_tap {set reset out vdd vss} {
    {MNH1 high  reset vss}
    {MNH2 high  low   vss}
    {MNL1 low   set   vss}
    {MNL2 low   high  vss}
    {MNO  out   low   vss}
    {MND  dummy high  vss}
} {
    {MPH1 ph    reset vdd}
    {MPH2 high  low   ph}
    {MPL1 pl    set   vdd}
    {MPL2 low   high  pl}
    {MPO  out   low   vdd}
    {MPD  dummy high  vdd}
}

# ---------------------------------------------------------------------------
# Core drawing helpers
# ---------------------------------------------------------------------------
# The core is drawn for the I quadrant and turned three times by 90 degrees
# clockwise about the core centre, so the I, Q, IB and QB paths are copies.
proc turn {turns x y} {
    for {set step 0} {$step < $turns} {incr step} {
        lassign [list $y [expr {-$x}]] x y
    }
    return [list $x $y]
}

proc turned_rect {layer turns x1 y1 x2 y2} {
    lassign [turn $turns $x1 $y1] ax ay
    lassign [turn $turns $x2 $y2] bx by
    rect $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

proc turned_cut {layer turns x y {half 0.1}} {
    turned_rect $layer $turns [expr {$x - $half}] [expr {$y - $half}] \
                              [expr {$x + $half}] [expr {$y + $half}]
}

# one wire through a list of corners, via centres at both ends
proc path {layer turns points} {
    global wire
    set half [expr {$wire / 2}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        if {$x1 == $x2} {
            turned_rect $layer $turns [expr {$x1 - $half}] [expr {min($y1, $y2) - 0.15}] \
                                      [expr {$x1 + $half}] [expr {max($y1, $y2) + 0.15}]
        } else {
            turned_rect $layer $turns [expr {min($x1, $x2) - 0.15}] [expr {$y1 - $half}] \
                                      [expr {max($x1, $x2) + 0.15}] [expr {$y1 + $half}]
        }
    }
}

# metal4 up to metal5, optionally on to TopMetal1 and TopMetal2
proc stack {turns x y top} {
    turned_cut via4 $turns $x $y
    if {$top eq "metal5"} { return }
    turned_cut via5 $turns $x $y 0.31
    turned_cut metal6 $turns $x $y 0.82
    if {$top eq "metal6"} { return }
    turned_cut metal6 $turns $x $y 0.95
    turned_cut via6 $turns $x $y 0.95
    turned_cut metal7 $turns $x $y 1.2
}

proc place {cell name turns x y} {
    global leaf_box
    lassign $leaf_box($cell) bx1 by1 bx2 by2
    box 0um 0um 0um 0um
    getcell $cell
    identify $name
    select cell $name
    for {set step 0} {$step < $turns} {incr step} { clockwise 90 }
    lassign [turn $turns [expr {$x + $bx1}] [expr {$y + $by1}]] ax ay
    lassign [turn $turns [expr {$x + $bx2}] [expr {$y + $by2}]] cx cy
    move to [snap [expr {min($ax, $cx)}]]um [snap [expr {min($ay, $cy)}]]um
    select clear
}

proc square_ring {layer radius width} {
    set outer [expr {$radius + $width / 2}]
    set inner [expr {$radius - $width / 2}]
    rect $layer -$outer -$outer $outer -$inner
    rect $layer -$outer  $inner $outer  $outer
    rect $layer -$outer -$outer -$inner $outer
    rect $layer  $inner -$outer  $outer $outer
}

proc top_label {name layer x y} {
    rect $layer [expr {$x - 0.11}] [expr {$y - 0.3}] [expr {$x + 0.11}] [expr {$y + 0.3}]
    port_label $name $layer $x $y
}

# ---------------------------------------------------------------------------
# Core floorplan
# ---------------------------------------------------------------------------
# Each quadrant holds, from the outer corner inwards, the tap gate half of
# its phase, a driver and a flop, in a row of height block. The quadrants are
# turned about a square hole of half side hole, which holds the clock
# buffer below and left of the centre and the two clock hubs at the centre.
foreach cell [array names leaf_width] {
    load $cell
    select top cell
    set leaf_box($cell) [box values]
}
proc column {cell net} { return $::leaf_column($cell,$net) }

set margin  1.0
set block   [expr {$leaf_height(gabrix_flop) + 2 * $margin}]
set length  [expr {4 * $margin + $leaf_width(gabrix_driver) \
                   + $leaf_width(gabrix_tap_gates_set) + $leaf_width(gabrix_flop)}]
set hole    [expr {max(ceil(($length - $block) / 2), \
                       ceil($leaf_height(gabrix_clock_buffer) + 8.0), \
                       ceil($leaf_width(gabrix_clock_buffer) + 6.0))}]
set outer   [expr {$hole + $block}]
set row_y   [expr {$hole + $margin}]

set set_x    [expr {-$outer + $margin}]
set pin_x    [expr {$set_x + [column gabrix_tap_gates_set set_phase]}]
set reset_x  [expr {$pin_x - [column gabrix_tap_gates_reset reset_phase]}]
set driver_x [expr {$set_x + $leaf_width(gabrix_tap_gates_set) + $margin}]
set flop_x   [expr {$hole - $margin - $leaf_width(gabrix_flop)}]

set ring_pd  [expr {$outer + 1.0}]
set ring_vdd [expr {$outer + 3.5}]
set ring_vss [expr {$outer + 7.0}]
set port_end [expr {$outer + 11.0}]

set buffer_x [expr {-4.0 - $leaf_width(gabrix_clock_buffer)}]
set buffer_y [expr {-3.5 - $leaf_height(gabrix_clock_buffer)}]

# rows of the quadrant wires, above the row bottom
set phase_y  [expr {$row_y + 2.0}]
set q_y      [expr {$row_y + 3.5}]
set vdd_y    [expr {$row_y + 5.0}]
set exit_y   [expr {$row_y + 8.0}]
set vss_y    [expr {$row_y + 11.0}]
set hold_y   [expr {$row_y + 13.0}]
set tie_y    [expr {$row_y + $leaf_height(gabrix_flop) - 1.0}]
set lo_y     [expr {$row_y + $leaf_height(gabrix_driver) - 0.8}]

proc at {cell x net} { return [expr {$x + [column $cell $net]}] }

# ---------------------------------------------------------------------------
# Quadrants
# ---------------------------------------------------------------------------
load gabrix_core
select top cell

set phases {i q ib qb}
for {set turns 0} {$turns < 4} {incr turns} {
    set phase [lindex $phases $turns]
    set half  [expr {$turns < 2 ? "gabrix_tap_gates_set" : "gabrix_tap_gates_reset"}]
    set half_x [expr {$turns < 2 ? $set_x : $reset_x}]
    place gabrix_driver xdriver_$phase $turns $driver_x $row_y
    place $half          xgates_$phase  $turns $half_x   $row_y
    place gabrix_flop    xflop_$phase   $turns $flop_x   $row_y

    set d     [at gabrix_flop $flop_x d]
    set q     [at gabrix_flop $flop_x q]
    set in    [at gabrix_driver $driver_x in]
    set out   [at gabrix_driver $driver_x out]

    # flop to driver and to the next flop
    path metal5 $turns [list $q $q_y $in $q_y]
    stack $turns $q $q_y metal5
    stack $turns $in $q_y metal5
    set corner [expr {$row_y + 0.35}]
    path metal5 $turns [list $q $corner $corner $corner $corner [expr {-$d}]]
    stack $turns $q $corner metal5
    stack $turns $corner [expr {-$d}] metal5

    # phase to its tap gate and out to the port
    path metal5 $turns [list $out $phase_y $pin_x $phase_y]
    stack $turns $out $phase_y metal5
    stack $turns $pin_x $phase_y metal5
    path metal5 $turns [list $out $lo_y $out $port_end]
    stack $turns $out $lo_y metal5
    lassign [turn $turns $out $port_end] label_x label_y
    box [snap [expr {$label_x - 0.1}]]um [snap [expr {$label_y - 0.1}]]um \
        [snap [expr {$label_x + 0.1}]]um [snap [expr {$label_y + 0.1}]]um
    label lo_$phase c metal5
    port make

    # tap gate output leaves through the outer end of the row
    set gate_out [at $half $half_x [expr {$turns < 2 ? "set" : "reset"}]]
    path metal5 $turns [list $gate_out $exit_y [expr {-$outer - 2.0}] $exit_y]
    stack $turns $gate_out $exit_y metal5

    # set and reset: pd to the pd ring, the other to vss
    set pd_pin  [expr {$turns == 0 ? "set" : "reset"}]
    set vss_pin [expr {$turns == 0 ? "reset" : "set"}]
    set pd_x [at gabrix_flop $flop_x $pd_pin]
    turned_rect metal4 $turns [expr {$pd_x - 0.11}] [expr {$row_y + $leaf_height(gabrix_flop) - 0.2}] \
                              [expr {$pd_x + 0.11}] [expr {$ring_pd + 0.15}]
    set tie_x [at gabrix_flop $flop_x $vss_pin]
    set flop_vss [at gabrix_flop $flop_x vss]
    path metal5 $turns [list $tie_x $tie_y $flop_vss $tie_y]
    stack $turns $tie_x $tie_y metal5
    stack $turns $flop_vss $tie_y metal5
    if {$phase eq "ib"} {
        set hold_x [at $half $half_x hold]
        set half_vss [at $half $half_x vss]
        path metal5 $turns [list $hold_x $hold_y $half_vss $hold_y]
        stack $turns $hold_x $hold_y metal5
        stack $turns $half_vss $hold_y metal5
    }
    if {$phase eq "qb"} {
        set hold_x [at $half $half_x hold]
        turned_rect metal4 $turns [expr {$hold_x - 0.11}] \
            [expr {$row_y + $leaf_height(gabrix_tap_gates_reset) - 0.2}] \
            [expr {$hold_x + 0.11}] [expr {$ring_pd + 0.15}]
    }

    # supplies, vdd on TopMetal1 and vss on TopMetal2, out to the rings
    set vdd_right [at gabrix_flop $flop_x vdd]
    set vss_right [at gabrix_flop $flop_x vss]
    turned_rect metal6 $turns [expr {-$ring_vdd}] [expr {$vdd_y - 0.82}] \
                              [expr {$vdd_right + 0.82}] [expr {$vdd_y + 0.82}]
    turned_rect metal7 $turns [expr {-$ring_vss}] [expr {$vss_y - 1.2}] \
                              [expr {$vss_right + 1.2}] [expr {$vss_y + 1.2}]
    foreach {cell x} [list gabrix_driver $driver_x $half $half_x gabrix_flop $flop_x] {
        stack $turns [at $cell $x vdd] $vdd_y metal6
        stack $turns [at $cell $x vss] $vss_y metal7
    }

    # clock arms from the centre, clk on metal5 along the axes and clkb on
    # metal4 two microns aside; both turn just under the flop row
    set clk_x  [at gabrix_flop $flop_x clk]
    set clkb_x [at gabrix_flop $flop_x clkb]
    set clk_run  [expr {$row_y - 4.5}]
    set clkb_run [expr {$row_y - 3.0}]
    path metal5 $turns [list 0 0 0 $clk_run $clk_x $clk_run $clk_x [expr {$row_y + 0.9}]]
    stack $turns $clk_x [expr {$row_y + 0.9}] metal5
    path metal4 $turns [list 0 0 2.0 0 2.0 $clkb_run $clkb_x $clkb_run $clkb_x [expr {$row_y + 0.2}]]
}

# ---------------------------------------------------------------------------
# Clock buffer and hubs
# ---------------------------------------------------------------------------
# Both hubs sit at the core centre, clk on metal5 and clkb on metal4. Their
# feeds arrive from above (TopMetal1) and from below (metal3), because a
# feed in the plane of the arms would lengthen one of them.
place gabrix_clock_buffer xclock 0 $buffer_x $buffer_y
set buffer_top [expr {$buffer_y + $leaf_height(gabrix_clock_buffer)}]
set clk_feed   [at gabrix_clock_buffer $buffer_x clk_reg]
set clkb_feed  [at gabrix_clock_buffer $buffer_x clkb_reg]

stack 0 $clk_feed [expr {$buffer_top - 1.5}] metal6
rect metal6 [expr {$clk_feed - 0.82}] [expr {$buffer_top - 2.32}] [expr {$clk_feed + 0.82}] 0.82
rect metal6 [expr {$clk_feed - 0.82}] -0.82 0.82 0.82
cut via5 0 0
rect via5 -0.31 -0.31 0.31 0.31

rect metal4 [expr {$clkb_feed - 0.11}] [expr {$buffer_top - 0.2}] \
            [expr {$clkb_feed + 0.11}] [expr {$buffer_top + 1.35}]
cut via3 $clkb_feed [expr {$buffer_top + 1.2}]
path metal3 0 [list $clkb_feed [expr {$buffer_top + 1.2}] 0 [expr {$buffer_top + 1.2}] 0 0]
cut via3 0 0

top_label clk_gated metal4 [at gabrix_clock_buffer $buffer_x clk_gated] \
    [expr {$buffer_y + $leaf_height(gabrix_clock_buffer) / 2}]

# buffer supplies, down to the rings; vdd steps aside, clear of its own
# vss stack and of the vss stacks of the IB quadrant
set buffer_vdd [at gabrix_clock_buffer $buffer_x vdd]
set buffer_vss [at gabrix_clock_buffer $buffer_x vss]
set pads {}
foreach {cell x} [list gabrix_driver $driver_x gabrix_tap_gates_reset $reset_x gabrix_flop $flop_x] {
    lappend pads [expr {-[at $cell $x vss]}]
}
foreach aside {4.0 6.0 8.0 10.0 12.0 14.0} {
    set down_x [expr {$buffer_vdd - $aside}]
    set clear 1
    foreach pad $pads {
        if {abs($pad - $down_x) < 3.5} { set clear 0 }
    }
    if {$clear} { break }
}
stack 0 $buffer_vdd [expr {$buffer_top - 6.0}] metal6
rect metal6 [expr {$down_x - 0.82}] [expr {$buffer_top - 6.82}] \
            [expr {$buffer_vdd + 0.82}] [expr {$buffer_top - 5.18}]
rect metal6 [expr {$down_x - 0.82}] [expr {-$ring_vdd}] \
            [expr {$down_x + 0.82}] [expr {$buffer_top - 5.18}]
stack 0 $buffer_vss [expr {$buffer_top - 11.0}] metal7
rect metal7 [expr {$buffer_vss - 1.2}] [expr {-$ring_vss}] \
            [expr {$buffer_vss + 1.2}] [expr {$buffer_top - 9.8}]

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------
square_ring metal4 $ring_pd  0.3
square_ring metal6 $ring_vdd 2.0
square_ring metal7 $ring_vss 2.4
top_label pd  metal4 0 $ring_pd
top_label vdd metal6 0 [expr {-$ring_vdd}]
top_label vss metal7 0 [expr {-$ring_vss}]

# ---------------------------------------------------------------------------
# Tap latches
# ---------------------------------------------------------------------------
# The latches sit below the core. Their inputs come round the outside on
# metal5 from the four tap gate exits, nested so that none cross.
set latch_y  [expr {-$port_end - 8.5 - $leaf_height(gabrix_tap)}]
set latch_i  -30.0
set latch_q  5.0
place gabrix_tap xtap_i 0 $latch_i $latch_y
place gabrix_tap xtap_q 0 $latch_q $latch_y

set exit     [expr {-$outer - 2.0}]
set wide     [expr {$port_end + 5.0}]
set top      [expr {$latch_y + $leaf_height(gabrix_tap)}]
lassign [turn 0 $exit $exit_y] x0 y0
lassign [turn 1 $exit $exit_y] x1 y1
lassign [turn 2 $exit $exit_y] x2 y2
lassign [turn 3 $exit $exit_y] x3 y3
set into_i_set   [at gabrix_tap $latch_i set]
set into_i_reset [at gabrix_tap $latch_i reset]
set into_q_set   [at gabrix_tap $latch_q set]
set into_q_reset [at gabrix_tap $latch_q reset]

path metal5 0 [list $x0 $y0 -$wide $y0 -$wide [expr {$top - 9.5}] $into_i_set [expr {$top - 9.5}]]
path metal5 0 [list $x1 $y1 $x1 [expr {$wide - 2}] [expr {$wide + 2}] [expr {$wide - 2}] \
                   [expr {$wide + 2}] [expr {$top - 6.5}] $into_q_set [expr {$top - 6.5}]]
path metal5 0 [list $x2 $y2 $wide $y2 $wide [expr {$top - 0.5}] $into_i_reset [expr {$top - 0.5}]]
path metal5 0 [list $x3 $y3 $x3 [expr {$top - 3.5}] $into_q_reset [expr {$top - 3.5}]]
stack 0 $into_i_set   [expr {$top - 9.5}] metal5
stack 0 $into_q_set   [expr {$top - 6.5}] metal5
stack 0 $into_i_reset [expr {$top - 0.5}] metal5
stack 0 $into_q_reset [expr {$top - 3.5}] metal5

foreach latch [list $latch_i $latch_q] name {tap_i tap_q} {
    set vdd_x [at gabrix_tap $latch vdd]
    set vss_x [at gabrix_tap $latch vss]
    stack 0 $vdd_x [expr {$latch_y + 4.0}] metal6
    rect metal6 [expr {$vdd_x - 0.82}] [expr {$latch_y + 3.18}] [expr {$vdd_x + 0.82}] [expr {-$ring_vdd}]
    stack 0 $vss_x [expr {$latch_y + 0.5}] metal7
    rect metal7 [expr {$vss_x - 1.2}] [expr {$latch_y - 0.7}] [expr {$vss_x + 1.2}] [expr {-$ring_vss}]
    top_label $name metal4 [at gabrix_tap $latch out] [expr {$top - 8.0}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write $build_dir/gabrix_core.gds
quit -noprompt
