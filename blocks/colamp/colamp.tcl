package require hoptile

namespace eval hop::blocks::colamp {
    variable spec {
        {-tail current     5e-6}
        {-cl   capacitance 1e-12}
    }
    variable reference 1.25e-6   ;# into ibias, as the benches feed it
    variable gap 1.5             ;# between the cells of the stack
    variable margin 1.0          ;# tail legs outside the pair, block edge outside the legs
    variable leg_offset 1.0      ;# collector legs outside the collector straps
    variable rail_width 1.5
    variable strap_width 1.0     ;# Metal4 supply straps
    variable strap_offset 3.0    ;# supply straps land on the pair's rings this far off the emitter strap
}

# TAIL
# The tail is a mirror of the reference current at ibias. The design's ratio gives the cell
# mirror_nmos of the primitives, and any other ratio a cell of its own name.
proc hop::blocks::colamp::tail_ratio {tail} {
    variable reference
    set ratio [expr {round($tail / $reference)}]
    set limit [expr {$hop::mirror::row_limit - 1}]
    if {abs($tail - $ratio * $reference) > 1e-6 * $reference || $ratio < 1 || $ratio > $limit} {
        hop::fail hop::block "option -tail '[hop::spice_number $tail]' is not 1 to $limit times the [hop::spice_number $reference] reference at ibias"
    }
    return $ratio
}

proc hop::blocks::colamp::design_ratio {} {
    variable spec
    return [tail_ratio [lindex [lsearch -index 0 -inline $spec -tail] 2]]
}

proc hop::blocks::colamp::tail_mirror {ratio} {
    set name [expr {$ratio == [design_ratio] ? "mirror_nmos" : "mirror_nmos_1to$ratio"}]
    return [hop::mirror sg13_lv_nmos -name $name -w 4 -l 4 -ratio 1:$ratio -centroid -dummies 1]
}

# DRAWING
# A stack of three cells on one vertical axis: the load mirror above the pair and the tail
# mirror below it. Each collector strap reaches its mirror strap by one Metal2 leg outside
# the pair, mirrored about the axis, so both sides have the same wire length and via count.
# The emitter strap is fed from both ends by two mirrored legs, and the base straps leave
# to the left (inp) and right (inn) edges on Metal3. The block's own wiring is drawn about
# the pair's axis, and what departs from the mirror image is declared to hop::symmetry.
proc hop::blocks::colamp::draw {options} {
    variable gap
    variable margin
    variable leg_offset
    variable rail_width
    variable strap_width
    variable strap_offset

    set ratio [tail_ratio [dict get $options -tail]]
    set folder [file join $hop::root blocks colamp]
    uplevel #0 [list source [file join $folder pair_npn.tcl]]
    uplevel #0 [list source [file join $folder mirror_pmos.tcl]]
    set tail_cell [tail_mirror $ratio]
    set pair [hop::record hop::block pair_npn]
    set load [hop::record hop::block mirror_pmos]
    set tail [hop::record hop::block $tail_cell]

    # PLACEMENT
    set pins [dict get $pair pins]
    lassign [dict get $pins ca] - ca_x1 - ca_x2 -
    set axis [expr {($ca_x1 + $ca_x2) / 2.0}]
    hop::symmetry::axis x $axis
    set pair_box [hop::place::union [concat [list [dict get $pair extent]] \
        [lmap pin [dict values $pins] {lrange $pin 1 4}]]]
    lassign $pair_box pair_x1 pair_y1 - pair_y2

    lassign [dict get $load pins in] - in_x1 - in_x2 -
    lassign [dict get $load extent] - load_y1 - -
    set load_dx [hop::place::snap [expr {$axis - ($in_x1 + $in_x2) / 2.0}]]
    set load_dy [hop::place::snap [expr {$pair_y2 + $gap - $load_y1}]]

    lassign [dict get $tail pins in] - in_x1 - in_x2 -
    lassign [dict get $tail extent] - - - tail_y2
    set tail_dx [hop::place::snap [expr {$axis - ($in_x1 + $in_x2) / 2.0}]]
    set tail_dy [hop::place::snap [expr {$pair_y1 - $gap - $tail_y2}]]

    hop::place::new_cell colamp
    hop::place::instance pair_npn xpair 0 0

    # The out straps of the load mirror's two rows join past the right end of the rows, so
    # its straps are centred on the axis and its outline is not.
    hop::symmetry::departure load_outline {
        hop::place::instance mirror_pmos xload $load_dx $load_dy
    }
    hop::place::instance $tail_cell xtail $tail_dx $tail_dy

    set load_pins [shifted_pins $load $load_dx $load_dy]
    set tail_pins [shifted_pins $tail $tail_dx $tail_dy]
    set leg_x [expr {$pair_x1 - $margin}]
    set edge_x [expr {$leg_x - $margin}]
    set right_edge_x [expr {2 * $axis - $edge_x}]

    # COLLECTORS
    # ca to the load's diode strap on the left, cb to its output strap on the right. The
    # output strap above the diode strap is taken, because cb lies above ca by the same pitch.
    # That step of 0.6 um keeps the legs from being mirror images, so they are declared
    # equal instead.
    set a_x [expr {$ca_x1 - $leg_offset}]
    set b_x [expr {2 * $axis - $a_x}]
    set ca_y [centre_y [dict get $pins ca]]
    set cb_y [centre_y [dict get $pins cb]]
    set in_y [centre_y [dict get $load_pins in]]
    set out_y [centre_y [dict get $load_pins out2]]
    hop::symmetry::equal collector_legs a {
        leg $a_x $ca_y $in_y [lindex [dict get $pins ca] 1] [lindex [dict get $load_pins in] 1]
    }
    hop::symmetry::equal collector_legs b {
        leg $b_x $cb_y $out_y [lindex [dict get $pins cb] 3] [lindex [dict get $load_pins out2] 3]
    }

    # TAIL
    set e_y [centre_y [dict get $pins e]]
    lassign [dict get $pins e] - e_x1 - e_x2 -
    set tail_y [centre_y [dict get $tail_pins out2]]
    lassign [dict get $tail_pins out2] - out2_x1 - out2_x2 -
    foreach x [list $leg_x [expr {2 * $axis - $leg_x}]] strap_end [list $e_x1 $e_x2] mirror_end [list $out2_x1 $out2_x2] {
        set inward [expr {$x < $axis ? 1 : -1}]
        hop::route::wire 2 0.3 [expr {$x - $inward * 0.15}] $e_y [expr {$strap_end + $inward * 0.3}] $e_y
        hop::route::wire 2 0.3 $x [expr {$e_y + 0.15}] $x $tail_y
        hop::route::via 2 $x $tail_y
        hop::route::wire 3 0.3 $x $tail_y [expr {$mirror_end + $inward * 0.3}] $tail_y
    }

    # SIGNALS TO THE EDGES
    # The base straps have the collectors' step, and out and ibias leave on opposite edges.
    set ba_y [centre_y [dict get $pins ba]]
    set bb_y [centre_y [dict get $pins bb]]
    set ibias_y [centre_y [dict get $tail_pins in]]
    hop::symmetry::equal base_wires a {
        hop::route::wire 3 0.3 $edge_x $ba_y [expr {[lindex [dict get $pins ba] 1] + 0.3}] $ba_y
    }
    hop::symmetry::equal base_wires b {
        hop::route::wire 3 0.3 [expr {[lindex [dict get $pins bb] 3] - 0.3}] $bb_y $right_edge_x $bb_y
    }
    hop::symmetry::departure out {
        hop::route::wire 3 0.3 $b_x $out_y $right_edge_x $out_y
    }
    hop::symmetry::departure ibias {
        hop::route::wire 3 0.3 $edge_x $ibias_y [expr {[lindex [dict get $tail_pins in] 1] + 0.3}] $ibias_y
    }

    # SUPPLIES
    # Metal1 rails over the outer bands of the two mirrors' rings, and Metal4 straps from the
    # rails down to the pair's rings at both sides.
    set load_ring [shifted_ring [lindex [dict get $load rings] 0] $load_dx $load_dy]
    set tail_ring [shifted_ring [lindex [dict get $tail rings] 0] $tail_dx $tail_dy]
    lassign [dict get $load_ring metal] - - - load_top
    set vdd_y1 [expr {$load_top - [dict get $load_ring band]}]
    set vdd_y2 [expr {$vdd_y1 + $rail_width}]
    lassign [dict get $tail_ring metal] - tail_bottom - -
    set vss_y2 [expr {$tail_bottom + [dict get $tail_ring band]}]
    set vss_y1 [expr {$vss_y2 - $rail_width}]
    hop::route::rect metal1 $edge_x $vdd_y1 $right_edge_x $vdd_y2
    hop::route::rect metal1 $edge_x $vss_y1 $right_edge_x $vss_y2

    foreach ring [dict get $pair rings] {
        lassign [dict get $ring metal] mx1 - mx2 -
        set half_band [expr {[dict get $ring band] / 2.0}]
        if {[dict get $ring type] eq "ntap"} {
            set ring_y [expr {$e_y + $strap_offset}]
            set rail_y [expr {($vdd_y1 + $vdd_y2) / 2.0}]
        } else {
            set ring_y [expr {$e_y - $strap_offset}]
            set rail_y [expr {($vss_y1 + $vss_y2) / 2.0}]
        }
        foreach x [list [expr {$mx1 + $half_band}] [expr {$mx2 - $half_band}]] {
            hop::route::stack 1 4 $x $ring_y
            hop::route::stack 1 4 $x $rail_y
            hop::route::wire 4 $strap_width $x $ring_y $x $rail_y
        }
    }

    # PORTS
    set index 0
    foreach {name level x y} [list inp 3 $edge_x $ba_y inn 3 [expr {$right_edge_x - 0.3}] $bb_y \
            out 3 [expr {$right_edge_x - 0.3}] $out_y ibias 3 $edge_x $ibias_y] {
        hop::route::label_port $name $level [incr index] $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    hop::route::label_port vdd 1 [incr index] $edge_x $vdd_y1 [expr {$edge_x + 0.5}] $vdd_y2
    hop::route::label_port vss 1 [incr index] $edge_x $vss_y1 [expr {$edge_x + 0.5}] $vss_y2

    # NETLIST
    set instances [list \
        [list xpair {ca out inp inn tail vss vdd} pair_npn] \
        [list xload {ca out vdd} mirror_pmos] \
        [list xtail {ibias tail vss} $tail_cell]]
    set devices [lmap instance $instances {
        lassign $instance name terminals cell
        dict create name $name terminals $terminals spice $cell params {}
    }]
    set record [dict create kind block ports {inp inn out ibias vdd vss} devices $devices \
        extent [list $edge_x $vss_y1 $right_edge_x $vdd_y2] trans_boxes [dict get $pair trans_boxes] \
        next_port [incr index] rings {} pins {}]
    return [hop::write_views colamp $record]
}

# A collector leg: Metal3 from the strap's end at STRAP_END out to X, Metal2 from Y1 to Y2,
# and Metal3 on to the mirror strap's end at MIRROR_END.
proc hop::blocks::colamp::leg {x y1 y2 strap_end mirror_end} {
    set inward [expr {$strap_end > $x ? 1 : -1}]
    hop::route::wire 3 0.3 $x $y1 [expr {$strap_end + $inward * 0.3}] $y1
    hop::route::via 2 $x $y1
    hop::route::wire 2 0.3 $x $y1 $x $y2
    hop::route::via 2 $x $y2
    hop::route::wire 3 0.3 $x $y2 [expr {$mirror_end + $inward * 0.3}] $y2
}

proc hop::blocks::colamp::centre_y {pin} {
    return [expr {([lindex $pin 2] + [lindex $pin 4]) / 2.0}]
}

proc hop::blocks::colamp::shifted_pins {record dx dy} {
    set pins [dict create]
    dict for {name pin} [dict get $record pins] {
        dict set pins $name [list [lindex $pin 0] {*}[hop::place::shift [lrange $pin 1 4] $dx $dy]]
    }
    return $pins
}

proc hop::blocks::colamp::shifted_ring {ring dx dy} {
    dict set ring metal [hop::place::shift [dict get $ring metal] $dx $dy]
    return $ring
}
