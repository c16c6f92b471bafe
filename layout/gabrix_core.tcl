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
set track_pitch   0.80
set column_pitch  1.00
set device_gap    0.40
set channel_gap   0.45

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

# a via of 0.2 um; its centre goes on the grid first, since a box that
# rounds to 0.195 um gets no cut in the GDS
proc cut {layer x y} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical wire of one metal, ends given as via centres; a short one grows
# at its first end to the minimum metal area
proc riser {layer x y1 y2} {
    global wire
    set low  [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    set short [expr {0.7 - ($high - $low)}]
    if {$short > 0} {
        if {$y1 < $y2} { set low [expr {$low - $short}] } else { set high [expr {$high + $short}] }
    }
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

    # source and drain stripes, source first, each leaving from its end
    # nearest the channel. With an even finger count the
    # drain then gets the inner stripes, the smaller junction that the
    # models assume for it, which keeps the flop's storage nodes light. The
    # outer two stripes reach into the gap beside the device for metal1 area.
    set body [expr {$fingers * $finger_pitch + 0.36}]
    set reach [expr {max(0, $finger / 2 - 0.17)}]
    set via_y [expr {$type eq "n" ? $middle - $reach : $middle + $reach}]
    set outer_left  [expr {$centre - $body / 2 - 0.11}]
    set outer_right [expr {$centre + $body / 2 + 0.11}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set stripe_x [expr {$centre + ($stripe - $fingers / 2.0) * $finger_pitch}]
        set net [expr {$stripe % 2 == 0 ? $source : $drain}]
        set left  [expr {$stripe == 0 ? $outer_left : $stripe_x - 0.15}]
        set right [expr {$stripe == $fingers ? $outer_right : $stripe_x + 0.15}]
        rect metal1 $left [expr {$via_y - 0.105}] $right [expr {$via_y + 0.105}]
        cut via1 $stripe_x $via_y
        lappend exits [list $side $net $stripe_x $via_y]
    }
    return $bounds
}

# One row of devices, nmos or pmos, in the leaf's slots. Returns the top of
# the row and the x of each gate riser; a slot may be empty (-) on one side.
# A pmos that shares its gate with the
# nmos of its slot drops straight onto the nmos gate track, on the line of
# the nmos riser.
proc device_row {type devices slots row_y {partners {}} {risers {}}} {
    global exits
    upvar 1 size size
    set top 0
    set gate_x {}
    foreach device $devices slot $slots partner $partners riser_x $risers {
        if {$device eq "-"} {
            lappend gate_x {}
            continue
        }
        lassign $device name drain gate source
        lassign $size($name) width fingers
        set left [lindex $slot [expr {$type eq "n" ? 0 : 2}]]
        set first [llength $exits]
        set bounds [device $type $name $width $fingers $drain $gate $source \
                        [snap $left] [snap $row_y]]
        set top [expr {max($top, [lindex $bounds 3])}]
        lappend gate_x [lindex $exits $first 2]
        if {$partner ne "" && $gate eq [lindex $partner 2]} {
            lset exits $first [list gate_n $gate $riser_x [lindex $exits $first 3]]
        }
    }
    return [list $top $gate_x]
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

# Outline of a device, found once in a scratch cell, and the width of its
# diffusion. A pmos outline carries its own nwell margin, which may overlap
# the next device, so devices are spaced by their diffusion.
proc footprint {type width fingers} {
    global footprints finger_pitch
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
        set footprints($key) [list [expr {$x2 - $x1}] [expr {$fingers * $finger_pitch + 0.36}]]
    }
    return $footprints($key)
}

# switching nets of the register path first, then the rest
set fast_nets {clk clkb clk_reg clkb_reg master masterb slave q d in first second
               inverted passed middle_b middle_t set_phase reset_phase}
proc by_speed {a b} {
    set rank_a [lsearch $::fast_nets [lindex $a 0]]
    set rank_b [lsearch $::fast_nets [lindex $b 0]]
    if {$rank_a < 0} { set rank_a 100 }
    if {$rank_b < 0} { set rank_b 100 }
    return [expr {$rank_a - $rank_b}]
}

# ---------------------------------------------------------------------------
# Leaf cell
# ---------------------------------------------------------------------------
# An nmos row and a pmos row between four channels of metal3 tracks:
# bottom (nmos source and drain), gate_n, gate_p and top (pmos source and
# drain). Each nmos sits under its pmos partner. Nets whose spans do not
# overlap share a track row, vss and vdd keep the outer rows. A port, or a
# net in more than one channel, gets a metal4 column over the middle of its
# terminals. A port may end in /low or /high: its column then runs from its
# last track to that edge only, which keeps the clock and q columns short.
proc leaf {cell schematic port_list nmos pmos} {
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
    foreach device_n $nmos device_p $pmos {
        lassign {0 0} outline_n body_n
        lassign {0 0} outline_p body_p
        if {$device_n ne "-"} { lassign [footprint n {*}$size([lindex $device_n 0])] outline_n body_n }
        if {$device_p ne "-"} { lassign [footprint p {*}$size([lindex $device_p 0])] outline_p body_p }
        set slot [expr {max($body_n, $body_p)}]
        set middle [expr {$x + $slot / 2}]
        lappend slots [list [expr {$middle - $outline_n / 2}] $outline_n \
                            [expr {$middle - $outline_p / 2}] $outline_p]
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
            if {$device eq "-"} { continue }
            lassign $device name drain gate source
            set fingers [lindex $size($name) 1]
            set centre [expr {$left + $extent / 2}]
            set side [expr {$type eq "n" ? "bottom" : "top"}]
            set channel [expr {$type eq "p" && $gate eq [lindex $device_n 2] ? "gate_n" : "gate_$type"}]
            lappend terminals [list $channel $gate $centre]
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                set net [expr {$stripe % 2 == 0 ? $source : $drain}]
                if {"$side,$net" in {bottom,vss top,vdd}} { continue }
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

    # columns over the middle of their terminals, ports included; the supply
    # columns stand at the left end, away from the switching nets
    set taken {}
    foreach net [lsort -unique [lmap terminal $terminals {lindex $terminal 1}]] {
        if {$net ni $ports && [llength [array names channels_of $net,*]] < 2} { continue }
        set xs {}
        foreach name [array names along *,$net] { lappend xs {*}$along($name) }
        set slot [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs] - 0.25) / $column_pitch)}]
        if {$net in {vdd vss}} { set slot 1 }
        for {set step 0} {$step < 400} {incr step} {
            set try [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$try ni $taken && $try * $column_pitch + 0.25 > 0.5} { break }
        }
        lappend taken $try
        set column($net) [expr {$try * $column_pitch + 0.25}]
    }
    set column_x [expr {([tcl::mathfunc::max {*}$taken] + 1) * $column_pitch + 0.25}]

    # pack each channel: nets whose spans are apart share a row, and the
    # switching nets of the forward path take the rows nearest the devices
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
        set taken {}
        foreach item [lsort -command by_speed [lsort -real -index 1 $spans]] {
            lassign $item net low high
            for {set row 0} {$row < 100} {incr row} {
                set clear 1
                foreach used [lsearch -all -inline -index 0 $taken $row] {
                    lassign $used - used_low used_high
                    if {$low < $used_high + 0.6 && $used_low < $high + 0.6} { set clear 0 }
                }
                if {$clear} { break }
            }
            lappend taken [list $row $low $high]
            set row_of($channel,$net) $row
        }
        set rows($channel) [expr {[tcl::mathfunc::max -1 {*}[lmap used $taken {lindex $used 0}]] + 1}]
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
    set rail(bottom,vss) $tap_y
    rect psubdiff 0.15 [expr {$tap_y - 0.18}] $right [expr {$tap_y + 0.18}]
    rect psubdiffcont 0.25 [expr {$tap_y - 0.08}] [expr {$right - 0.1}] [expr {$tap_y + 0.08}]
    rect metal1 0.15 [expr {$tap_y - 0.11}] $right [expr {$tap_y + 0.11}]
    cut via1 0.3 $tap_y
    lappend exits [list bottom vss 0.3 $tap_y]

    lassign [device_row n $nmos $slots $row_n] top_n gate_n_x

    set gate_n_low [expr {$top_n + $channel_gap}]
    foreach name [array names row_of gate_n,*] {
        set track($name) [expr {$gate_n_low + $row_of($name) * $track_pitch}]
    }
    set gate_p_low [expr {$gate_n_low + $rows(gate_n) * $track_pitch + 0.1}]
    set gate_p_high [expr {$gate_p_low + max(0, $rows(gate_p) - 1) * $track_pitch}]
    foreach name [array names row_of gate_p,*] {
        set track($name) [expr {$gate_p_high - $row_of($name) * $track_pitch}]
    }
    set row_p [expr {$gate_p_high + $channel_gap}]

    lassign [device_row p $pmos $slots $row_p $nmos $gate_n_x] top_p

    # well tap over the pmos row, one well for the row
    set tap_y [expr {$top_p + 0.6}]
    set rail(top,vdd) $tap_y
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

    # exits to their tracks; supply stripes drop onto the tap strip beside
    # their row instead of crossing the channel
    foreach exit $exits {
        lassign $exit channel net exit_x exit_y
        if {[info exists rail($channel,$net)] && abs($exit_y - $rail($channel,$net)) > 0.01} {
            riser metal2 $exit_x $exit_y $rail($channel,$net)
            cut via1 $exit_x $rail($channel,$net)
            continue
        }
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
# The split pull-ups of the driver and of the flop's Q buffer stay separate
# devices, each with its own mismatch draw, so they fill pmos-only slots.
leaf gabrix_driver gabrix_driver {in/low out vdd vss} {
    {MN1  first  in     vss}
    {MN2  second first  vss}
    -
    -
    -
    -
    -
    {MN3N gate_n second vss}
    {MN3P gate_p second vss}
    {MN4  out    gate_n vss}
    -
    -
    -
} {
    {MP1  first  in     vdd}
    {MP2A second first  vdd}
    {MP2B second first  vdd}
    {MP2C second first  vdd}
    {MP2D second first  vdd}
    {MP2E second first  vdd}
    {MP2F second first  vdd}
    {MP3N gate_n second vdd}
    {MP3P gate_p second vdd}
    {MP4A out    gate_p vdd}
    {MP4B out    gate_p vdd}
    {MP4C out    gate_p vdd}
    {MP4D out    gate_p vdd}
}

leaf gabrix_clock_buffer gabrix_clock_buffer {clk_reg clk_gated clkb_reg/low vdd vss} {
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

# The four clocked pairs stand together between the master inverter and
# the Q buffer, so master, masterb, slave and both clocks stay within a few
# slots. The set and reset logic fills the two ends.
leaf gabrix_flop gabrix_flop {d/low clk/low set/high clkb/low reset/high q/low vdd vss} {
    {MNS   setb    set     vss}
    {MNFM4 mfn2    setb    vss}
    {MNFM3 mfn1    reset   mfn2}
    {MNFM2 mfn1    masterb mfn2}
    {MNIM  masterb master  vss}
    {MNTM  master  clkb    d}
    {MNFM1 master  clk     mfn1}
    {MNTS  slave   clk     masterb}
    {MNFS1 slave   clkb    sfn1}
    {MNQ   q       slave   vss}
    -
    -
    -
    {MNFS2 sfn1    q       sfn2}
    {MNFS3 sfn1    set     sfn2}
    {MNFS4 sfn2    resetb  vss}
    {MNR   resetb  reset   vss}
} {
    {MPS   setb    set     vdd}
    {MPFM4 mfp1    setb    vdd}
    {MPFM3 mfp2    reset   vdd}
    {MPFM2 mfp1    masterb mfp2}
    {MPIM  masterb master  vdd}
    {MPTM  master  clk     d}
    {MPFM1 master  clkb    mfp1}
    {MPTS  slave   clkb    masterb}
    {MPFS1 slave   clk     sfp1}
    {MPQA  q       slave   vdd}
    {MPQB  q       slave   vdd}
    {MPQC  q       slave   vdd}
    {MPQD  q       slave   vdd}
    {MPFS2 sfp1    q       sfp2}
    {MPFS3 sfp2    set     vdd}
    {MPFS4 sfp1    resetb  vdd}
    {MPR   resetb  reset   vdd}
}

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
# The quadrants are turned about a square hole of half side hole, so they
# form a pinwheel. In the I quadrant the flop sits on the top edge of the
# hole with its clock pins facing down, and the driver and the tap gate
# half follow it to the right. The I flop's q leaves at its right end,
# next to the driver input and to the d pin of the Q flop, which starts
# just below. The clock buffer sits in the upper right part of the hole,
# clear of every clock arm.
foreach cell [array names leaf_width] {
    load $cell
    select top cell
    set leaf_box($cell) [box values]
}
proc column {cell net} { return $::leaf_column($cell,$net) }
proc at {cell x net} { return [expr {$x + [column $cell $net]}] }

set gap       0.8
set buffer_x  3.0
set buffer_y  0.5
set hole      [expr {max(ceil($leaf_width(gabrix_clock_buffer) + $buffer_x + 3.0), \
                         ceil($leaf_height(gabrix_clock_buffer) + $buffer_y + 0.6), \
                         ceil($leaf_width(gabrix_flop) / 2.0))}]
set row_y     [expr {$hole + 0.3}]
set flop_x    [expr {-$hole + 0.3}]
set driver_x  [expr {$flop_x + $leaf_width(gabrix_flop) + $gap}]
set gates_x   [expr {$driver_x + $leaf_width(gabrix_driver) + $gap}]
set row_end   [expr {$gates_x + max($leaf_width(gabrix_tap_gates_set), \
                                    $leaf_width(gabrix_tap_gates_reset))}]
set band      [expr {max($leaf_height(gabrix_flop), $leaf_height(gabrix_driver), \
                         $leaf_height(gabrix_tap_gates_set), \
                         $leaf_height(gabrix_tap_gates_reset))}]

set ring_pd   [expr {ceil(max($row_end + 4.0, $row_y + $band + 2.0))}]
set ring_vdd  [expr {$ring_pd + 2.5}]
set ring_vss  [expr {$ring_pd + 6.0}]
set port_end  [expr {$ring_pd + 10.0}]

# rows of the quadrant wires, above the row bottom
set q_y       [expr {$row_y + 0.9}]
set phase_y   [expr {$row_y + 2.2}]
set vdd_y     [expr {$row_y + 4.5}]
set exit_y    [expr {$row_y + 7.0}]
set vss_y     [expr {$row_y + 10.0}]
set tie_y     [expr {$row_y + $leaf_height(gabrix_flop) - 1.0}]

# clock arms turn under the flop row, clkb above clk
set clk_run   [expr {$row_y - 2.5}]
set clkb_run  [expr {$row_y - 1.2}]

# ---------------------------------------------------------------------------
# Quadrants
# ---------------------------------------------------------------------------
load gabrix_core
select top cell

set phases {i q ib qb}
for {set turns 0} {$turns < 4} {incr turns} {
    set phase  [lindex $phases $turns]
    set half   [expr {$turns < 2 ? "gabrix_tap_gates_set" : "gabrix_tap_gates_reset"}]
    set input  [expr {$turns < 2 ? "set_phase" : "reset_phase"}]
    set output [expr {$turns < 2 ? "set" : "reset"}]
    place gabrix_flop   xflop_$phase   $turns $flop_x   $row_y
    place gabrix_driver xdriver_$phase $turns $driver_x $row_y
    place $half         xgates_$phase  $turns $gates_x  $row_y

    set d   [at gabrix_flop $flop_x d]
    set q   [at gabrix_flop $flop_x q]
    set in  [at gabrix_driver $driver_x in]
    set out [at gabrix_driver $driver_x out]

    # q to the driver and down onto the next flop's d, which runs
    # horizontally at y = -d in this frame
    set drop [expr {$row_y + 0.9}]
    path metal5 $turns [list $q $q_y [expr {max($drop, $in)}] $q_y]
    path metal5 $turns [list $drop $q_y $drop [expr {-$d}]]
    stack $turns $q  $q_y metal5
    stack $turns $in $q_y metal5
    stack $turns $drop [expr {-$d}] metal5

    # phase to its tap gate and out to the port
    set gate_in [at $half $gates_x $input]
    path metal5 $turns [list $out $phase_y $gate_in $phase_y]
    stack $turns $out $phase_y metal5
    stack $turns $gate_in $phase_y metal5
    path metal5 $turns [list $out $phase_y $out $port_end]
    lassign [turn $turns $out $port_end] label_x label_y
    box [snap [expr {$label_x - 0.1}]]um [snap [expr {$label_y - 0.1}]]um \
        [snap [expr {$label_x + 0.1}]]um [snap [expr {$label_y + 0.1}]]um
    label lo_$phase c metal5
    port make

    # tap gate output leaves through the outer end of the row
    set gate_out [at $half $gates_x $output]
    path metal5 $turns [list $gate_out $exit_y [expr {$row_end + 2.0}] $exit_y]
    stack $turns $gate_out $exit_y metal5

    # set and reset: pd up to the pd ring, the other to vss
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
        set hold_x [at $half $gates_x hold]
        set half_vss [at $half $gates_x vss]
        path metal5 $turns [list $hold_x $vss_y $half_vss $vss_y]
        stack $turns $hold_x $vss_y metal5
    }
    if {$phase eq "qb"} {
        set hold_x [at $half $gates_x hold]
        turned_rect metal4 $turns [expr {$hold_x - 0.11}] \
            [expr {$row_y + $leaf_height(gabrix_tap_gates_reset) - 0.2}] \
            [expr {$hold_x + 0.11}] [expr {$ring_pd + 0.15}]
    }

    # supplies, vdd on TopMetal1 and vss on TopMetal2, out to the rings
    turned_rect metal6 $turns [expr {$flop_x - 1.0}] [expr {$vdd_y - 0.82}] \
                              [expr {$ring_vdd + 1.0}] [expr {$vdd_y + 0.82}]
    turned_rect metal7 $turns [expr {$flop_x - 1.2}] [expr {$vss_y - 1.2}] \
                              [expr {$ring_vss + 1.2}] [expr {$vss_y + 1.2}]
    foreach {cell x} [list gabrix_flop $flop_x gabrix_driver $driver_x $half $gates_x] {
        stack $turns [at $cell $x vdd] $vdd_y metal6
        stack $turns [at $cell $x vss] $vss_y metal7
    }

    # clock arms from the centre, clk on metal5 along the axes and clkb on
    # metal4 two microns aside; both turn just under the flop row
    set clk_x  [at gabrix_flop $flop_x clk]
    set clkb_x [at gabrix_flop $flop_x clkb]
    path metal5 $turns [list 0 0 0 $clk_run $clk_x $clk_run $clk_x [expr {$row_y + 0.3}]]
    stack $turns $clk_x [expr {$row_y + 0.3}] metal5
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

stack 0 $clk_feed [expr {$buffer_y + 1.0}] metal6
rect metal6 [expr {$clk_feed - 0.82}] -0.82 [expr {$clk_feed + 0.82}] [expr {$buffer_y + 1.82}]
rect metal6 -0.82 -0.82 [expr {$clk_feed + 0.82}] 0.82
rect via5 -0.31 -0.31 0.31 0.31

rect metal4 [expr {$clkb_feed - 0.11}] [expr {$buffer_y - 0.65}] \
            [expr {$clkb_feed + 0.11}] [expr {$buffer_y + 0.2}]
cut via3 $clkb_feed [expr {$buffer_y - 0.5}]
path metal3 0 [list $clkb_feed [expr {$buffer_y - 0.5}] 0 [expr {$buffer_y - 0.5}] 0 0]
cut via3 0 0

top_label clk_gated metal4 [at gabrix_clock_buffer $buffer_x clk_gated] \
    [expr {$buffer_y + $leaf_height(gabrix_clock_buffer) / 2}]

# buffer supplies straight up to the straps of the I quadrant; vss stacks
# in the middle of the buffer, vdd at its top, clear of the clk feed
set buffer_vdd [at gabrix_clock_buffer $buffer_x vdd]
set buffer_vss [at gabrix_clock_buffer $buffer_x vss]
set vdd_stack  [expr {$buffer_top - 1.0}]
set vss_stack  [expr {$buffer_y + 5.0}]
stack 0 $buffer_vdd $vdd_stack metal6
rect metal6 [expr {$buffer_vdd - 0.82}] [expr {$vdd_stack - 0.82}] \
            [expr {$buffer_vdd + 0.82}] $vdd_y
stack 0 $buffer_vss $vss_stack metal7
rect metal7 [expr {$buffer_vss - 1.2}] [expr {$vss_stack - 1.2}] \
            [expr {$buffer_vss + 1.2}] $vss_y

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
# The latches sit below the core, I on the left and Q on the right. Their
# inputs come from the four tap gate exits on metal5, nested so that none
# cross: Q straight down, IB round the left, I round the right and QB round
# the outside of I.
set latch_y  [expr {-$port_end - 4.0 - $leaf_height(gabrix_tap)}]
set latch_i  [expr {-$leaf_width(gabrix_tap) - 3.0}]
set latch_q  3.0
place gabrix_tap xtap_i 0 $latch_i $latch_y
place gabrix_tap xtap_q 0 $latch_q $latch_y

set top      [expr {$latch_y + $leaf_height(gabrix_tap)}]
set exit     [expr {$row_end + 2.0}]
set wide     [expr {$port_end + 3.0}]
lassign [turn 0 $exit $exit_y] x0 y0
lassign [turn 1 $exit $exit_y] x1 y1
lassign [turn 2 $exit $exit_y] x2 y2
lassign [turn 3 $exit $exit_y] x3 y3
set into_i_set   [at gabrix_tap $latch_i set]
set into_i_reset [at gabrix_tap $latch_i reset]
set into_q_set   [at gabrix_tap $latch_q set]
set into_q_reset [at gabrix_tap $latch_q reset]
set level_q_set   [expr {$top - 1.0}]
set level_i_reset [expr {$top - 2.5}]
set level_i_set   [expr {$top - 4.0}]
set level_q_reset [expr {$top - 5.5}]

path metal5 0 [list $x1 $y1 $x1 $level_q_set $into_q_set $level_q_set]
path metal5 0 [list $x2 $y2 -$wide $y2 -$wide $level_i_reset $into_i_reset $level_i_reset]
path metal5 0 [list $x0 $y0 $wide $y0 $wide $level_i_set $into_i_set $level_i_set]
path metal5 0 [list $x3 $y3 $x3 [expr {$wide + 2.0}] [expr {$wide + 2.0}] [expr {$wide + 2.0}] \
                   [expr {$wide + 2.0}] $level_q_reset $into_q_reset $level_q_reset]
stack 0 $into_q_set   $level_q_set   metal5
stack 0 $into_i_reset $level_i_reset metal5
stack 0 $into_i_set   $level_i_set   metal5
stack 0 $into_q_reset $level_q_reset metal5

foreach latch [list $latch_i $latch_q] name {tap_i tap_q} {
    set vdd_x [at gabrix_tap $latch vdd]
    set vss_x [at gabrix_tap $latch vss]
    stack 0 $vdd_x [expr {$latch_y + 4.4}] metal6
    rect metal6 [expr {$vdd_x - 0.82}] [expr {$latch_y + 3.58}] [expr {$vdd_x + 0.82}] [expr {-$ring_vdd}]
    stack 0 $vss_x [expr {$latch_y + 0.8}] metal7
    rect metal7 [expr {$vss_x - 1.2}] [expr {$latch_y - 0.4}] [expr {$vss_x + 1.2}] [expr {-$ring_vss}]
    top_label $name metal4 [at gabrix_tap $latch out] [expr {$latch_y + 2.5}]
}


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write $build_dir/gabrix_core.gds
quit -noprompt
