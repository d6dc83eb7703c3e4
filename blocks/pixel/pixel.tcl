package require hoptile

# The pixel, a square of 110 um drawn once and never mirrored, to the floorplan of the
# datasheet's Floorplan section: the output amplifier and hres along the bottom, follower G
# and the photoreceptor along the top, each cell an instance with its own ties, joined by
# Metal2 stubs and Metal3 tracks in the channel between the two bands, with Metal4 lines
# across the pixel and Metal5 risers over the cells. The column line, its shields and the
# light shield are drawn here. Coordinates are um from the pixel's lower left corner.
namespace eval hop::pixel {
    variable pitch 110.0
    # vss rails on Metal1 along both horizontal edges
    variable rail 0.5
    # column line, its two shields and the cover and underlay, all on vss but the line; the
    # underlay ends 0.2 um past the shields, so that the amplifier's tap runs under 1 um beside
    # it and keeps the 0.18 um of M1.b, not the 0.22 um of M1.e
    variable column_x 2.5
    variable shield_x {1.9 3.1}
    variable cover {1.3 3.7}
    variable underlay {1.7 3.3}
    # each cell's lower left corner of its placed box, and its orientation
    variable places {
        outamp        {4.5 0.2 0}
        hres          {40.0 0.2 0}
        follower      {4.5 109.8 v}
        photoreceptor {84.8 109.8 180}
    }
    # Metal4 lines across the pixel, 0.5 um wide; e and w share a height, as do sw and ft
    variable lines {sel 74 selb 75 vref 76 vb 77 ib 78 ibg 79 ibo 80 ew 82 diag 84 ne 86 vdd 88 n 92}
    # channel rows: stacks of the bottom cells' pins at two staggered heights, the ones of
    # the follower's below it, and the Metal3 tracks of node, photo and sw
    variable stack_rows {68.6 69.4}
    variable follower_rows {70.2 71.0}
    variable tracks {node 72.0 photo 72.6 sw 73.2}
    variable outamp_rows {62.6 63.4}
    # column tap of the output amplifier, Metal1 under the right shield
    variable tap_y 62.0
    # vdd strap on Metal5, and the Metal5 column of the diagonal: ft up from the bottom edge,
    # ne up to the top edge
    variable strap {60.0 62.0}
    variable diagonal_x 91.0
    variable sw_x 89.0
    # light shield: TopMetal2 slots 3.5 um wide at these centres, in two rows; TopMetal1
    # strips 1 um wider each side and 1 um longer at the top, 3 um longer at the bottom,
    # where a TopVia2 joins them to TopMetal2
    variable slot_x0 9.0
    variable slot_pitch 8.4
    variable slot_count 12
    variable slot_width 3.5
    variable slot_rows {{5.0 50.0} {60.0 105.0}}
    variable shield_stacks {30.0 100.0}
}

# The placed box of a cell: its record's extent moved to its place, turned as placed.
proc hop::pixel::transform {orientation dx dy x y} {
    switch -- $orientation {
        0 {return [list [expr {$dx + $x}] [expr {$dy + $y}]]}
        v {return [list [expr {$dx + $x}] [expr {$dy - $y}]]}
        180 {return [list [expr {$dx - $x}] [expr {$dy - $y}]]}
        default {error "hop::pixel: orientation $orientation is not drawn"}
    }
}

proc hop::pixel::box_of {orientation dx dy box} {
    lassign $box x1 y1 x2 y2
    lassign [transform $orientation $dx $dy $x1 $y1] a1 b1
    lassign [transform $orientation $dx $dy $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}

# Places each cell so that its drawn box (the GDS bounding box that Magic gives) has its
# left edge at the place's x. Bottom cells have their lowest point at the place's y, top
# cells their highest, so that the ptap strip at each cell's foot lies on a rail. Returns,
# for each cell, its origin, orientation and pins in pixel coordinates.
proc hop::pixel::place {} {
    variable places
    set placed {}
    foreach {cell place} $places {
        lassign $place left edge orientation
        load $cell -silent
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        select clear
        # the strip's Activ starts at the cell's y = 0; pSD reaches 0.03 past it
        set dx [hop::place::snap [expr {$orientation eq "180" ? $left + $bx2 : $left - $bx1}]]
        set dy $edge
        set record [hop::record hop::rows $cell]
        set pins {}
        foreach {name pin} [dict get $record pins] {
            lassign $pin level x1 y1 x2 y2
            lassign [box_of $orientation $dx $dy [list $x1 $y1 $x2 $y2]] a1 b1 a2 b2
            dict set pins $name [dict create level $level x [expr {($a1 + $a2) / 2.0}] \
                low $b1 high $b2]
        }
        set bbox [box_of $orientation $dx $dy [list $bx1 $by1 $bx2 $by2]]
        dict set placed $cell [dict create dx $dx dy $dy orientation $orientation pins $pins \
            bbox $bbox record $record]
    }
    return $placed
}

proc hop::pixel::pin {placed cell name} {
    return [dict get $placed $cell pins $name]
}

proc hop::pixel::line_y {name} {
    variable lines
    return [dict get $lines $name]
}

# A pin of a bottom cell (pointing up) or a top cell (pointing down) taken on Metal2 to
# height Y.
proc hop::pixel::stub {pin y} {
    set x [dict get $pin x]
    if {$y >= [dict get $pin high]} {
        hop::route::wire 2 0.3 $x [dict get $pin low] $x [expr {$y + 0.15}]
    } else {
        hop::route::wire 2 0.3 $x [expr {$y - 0.15}] $x [dict get $pin high]
    }
}

# A pin up a stack to Metal5 at STACK_Y, and a Metal5 riser to the Metal4 line at LINE_Y.
proc hop::pixel::riser {pin stack_y line_y} {
    set x [dict get $pin x]
    stub $pin $stack_y
    hop::route::stack 2 5 $x $stack_y
    riser_at $x $stack_y $line_y
}

proc hop::pixel::riser_at {x from to} {
    hop::route::wire 5 0.3 $x $from $x $to
    hop::route::via 4 $x $to
}

# A pin onto a Metal3 track at Y.
proc hop::pixel::to_track {pin y} {
    stub $pin $y
    hop::route::via 2 [dict get $pin x] $y
}

# An amplifier's pins: each bias pin of RISERS ({name stack_y ...}) up to its line, vdd up from
# VDD_Y to the vdd line, and node and photo onto their tracks.
proc hop::pixel::amplifier {placed cell risers vdd_y} {
    variable tracks
    foreach {name stack_y} $risers {
        riser [pin $placed $cell $name] $stack_y [line_y $name]
    }
    set vdd [pin $placed $cell vdd]
    riser $vdd $vdd_y [line_y vdd]
    foreach net {node photo} {
        to_track [pin $placed $cell $net] [dict get $tracks $net]
    }
}

proc hop::pixel::draw {} {
    variable pitch
    variable rail
    variable column_x
    variable shield_x
    variable cover
    variable underlay
    variable stack_rows
    variable follower_rows
    variable tracks
    variable outamp_rows
    variable tap_y
    variable strap
    variable diagonal_x
    variable sw_x

    set folder [file join $hop::root blocks pixel]
    foreach cell {photoreceptor hres follower outamp} {
        uplevel #0 [list source [file join $folder $cell.tcl]]
    }
    set placed [place]

    hop::place::new_cell pixel
    foreach {cell instance} {outamp xoutamp hres xhres follower xfollower photoreceptor xphoto} {
        set p [dict get $placed $cell]
        hop::place::instance $cell $instance [dict get $p dx] [dict get $p dy] [dict get $p orientation]
    }

    # RAILS AND COLUMN
    hop::route::rect metal1 0 0 $pitch $rail
    hop::route::rect metal1 0 [expr {$pitch - $rail}] $pitch $pitch
    lassign $cover c1 c2
    hop::route::rect metal3 $c1 0 $c2 $pitch
    # The underlay is open only round the amplifier's tap: the tap's Metal1 with 0.18 um
    # (M1.b) above and below it, 0.66 um along the line.
    set notch_x1 [expr {$column_x - 0.15 - 0.18}]
    set notch_y1 [expr {$tap_y - 0.15 - 0.18}]
    set notch_y2 [expr {$tap_y + 0.15 + 0.18}]
    lassign $underlay u1 u2
    hop::route::rect metal1 $u1 0 $u2 $notch_y1
    hop::route::rect metal1 $u1 $notch_y2 $u2 $pitch
    hop::route::rect metal1 $u1 $notch_y1 $notch_x1 $notch_y2
    hop::route::wire 2 0.3 $column_x 0 $column_x $pitch
    foreach x $shield_x {
        hop::route::wire 2 0.3 $x 0 $x $pitch
        # each shield joins the underlay and the cover every 10 um
        for {set y 5.0} {$y < $pitch} {set y [expr {$y + 10.0}]} {
            hop::route::via 1 $x $y
            hop::route::via 2 $x [expr {$y + 0.6}]
        }
    }
    # the output amplifier's col pin, up to the tap and along it to a Via1 of the line
    set col [pin $placed outamp col]
    stub $col $tap_y
    hop::route::via 1 [dict get $col x] $tap_y
    hop::route::wire 1 0.3 $column_x $tap_y [dict get $col x] $tap_y
    hop::route::via 1 $column_x $tap_y

    # METAL4 LINES
    foreach name {sel selb vref vb ib ibg ibo} {
        hop::route::wire 4 0.5 0 [line_y $name] $pitch [line_y $name]
    }

    # OUTPUT AMPLIFIER AND FOLLOWER G
    lassign $outamp_rows low high
    amplifier $placed outamp [list sel $high selb $low ibo $low vref $low] $high
    lassign $follower_rows low high
    amplifier $placed follower [list ibg $high] $low

    # HRES
    lassign $stack_rows low high
    riser [pin $placed hres ib] $high [line_y ib]
    set ew [line_y ew]
    set e [pin $placed hres e]
    set w [pin $placed hres w]
    riser $e $high $ew
    riser $w $low $ew
    hop::route::wire 4 0.5 [expr {[dict get $e x] - 0.15}] $ew $pitch $ew
    hop::route::wire 4 0.5 0 $ew [expr {[dict get $w x] + 0.15}] $ew
    # s straight down to the bottom edge; n up to a jog onto the same x and on to the top
    set s [pin $placed hres s]
    set n [pin $placed hres n]
    set s_x [dict get $s x]
    stub $s $low
    hop::route::stack 2 5 $s_x $low
    hop::route::wire 5 0.3 $s_x 0 $s_x $low
    riser $n $high [line_y n]
    hop::route::wire 4 0.3 $s_x [line_y n] [dict get $n x] [line_y n]
    hop::route::via 4 $s_x [line_y n]
    hop::route::wire 5 0.3 $s_x [line_y n] $s_x $pitch
    to_track [pin $placed hres node] [dict get $tracks node]
    set hres_vdd [pin $placed hres vdd]
    riser $hres_vdd $high [line_y vdd]
    # ne up to a jog onto the diagonal's column and on to the top edge
    set ne [pin $placed hres ne]
    riser $ne $high [line_y ne]
    hop::route::wire 4 0.5 $diagonal_x [line_y ne] [dict get $ne x] [line_y ne]
    hop::route::via 4 $diagonal_x [line_y ne]
    hop::route::wire 5 0.3 $diagonal_x [line_y ne] $diagonal_x $pitch
    # sw west along its track, up to its line and out at the left edge
    set sw [pin $placed hres sw]
    set sw_y [dict get $tracks sw]
    to_track $sw $sw_y
    hop::route::wire 3 0.3 $sw_x $sw_y [dict get $sw x] $sw_y
    hop::route::stack 3 5 $sw_x $sw_y
    riser_at $sw_x $sw_y [line_y diag]
    hop::route::wire 4 0.5 0 [line_y diag] [expr {$sw_x + 0.15}] [line_y diag]
    # ft: nothing inside joins it; up from the bottom edge and out at the right edge
    hop::route::wire 5 0.3 $diagonal_x 0 $diagonal_x [line_y diag]
    hop::route::via 4 $diagonal_x [line_y diag]
    hop::route::wire 4 0.5 [expr {$diagonal_x - 0.15}] [line_y diag] $pitch [line_y diag]

    # PHOTORECEPTOR
    # Its pins point down. vb and vdd take stacks just under it, out runs down to the track.
    set photo_bottom [dict get [pin $placed photoreceptor out] low]
    set under [expr {$photo_bottom - 0.8}]
    riser [pin $placed photoreceptor vb] $under [line_y vb]
    set photo_vdd [pin $placed photoreceptor vdd]
    riser $photo_vdd $under [line_y vdd]
    to_track [pin $placed photoreceptor out] [dict get $tracks photo]

    # TRACKS
    foreach {net cells} {node {hres outamp follower} photo {photoreceptor outamp follower}} {
        set xs [lmap cell $cells {
            dict get [pin $placed $cell [expr {$cell eq "photoreceptor" ? "out" : $net}]] x
        }]
        set y [dict get $tracks $net]
        hop::route::wire 3 0.3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y
    }

    # VDD
    # One Metal4 line across the pixel joins the cells' risers and the strap, and abuts the
    # line of the pixels on either side as the strap abuts those above and below.
    set vdd_y [line_y vdd]
    hop::route::wire 4 0.5 0 $vdd_y $pitch $vdd_y
    lassign $strap s1 s2
    hop::route::rect metal5 $s1 0 $s2 $pitch
    foreach x [list [expr {$s1 + 0.5}] [expr {($s1 + $s2) / 2.0}] [expr {$s2 - 0.5}]] {
        hop::route::via 4 $x $vdd_y
    }

    # RAIL BRIDGES
    # Each cell's foot strip lies on its rail already; nothing more joins vss.

    # LIGHT SHIELD
    set opening [light_shield $placed]

    # PORTS
    set index 0
    set ports {}
    foreach {name level x1 y1 x2 y2} [list \
        col 2 [expr {$column_x - 0.15}] 0 [expr {$column_x + 0.15}] 0.3 \
        sel 4 0 [expr {[line_y sel] - 0.25}] 0.5 [expr {[line_y sel] + 0.25}] \
        selb 4 0 [expr {[line_y selb] - 0.25}] 0.5 [expr {[line_y selb] + 0.25}] \
        vref 4 0 [expr {[line_y vref] - 0.25}] 0.5 [expr {[line_y vref] + 0.25}] \
        vb 4 0 [expr {[line_y vb] - 0.25}] 0.5 [expr {[line_y vb] + 0.25}] \
        ib 4 0 [expr {[line_y ib] - 0.25}] 0.5 [expr {[line_y ib] + 0.25}] \
        ibg 4 0 [expr {[line_y ibg] - 0.25}] 0.5 [expr {[line_y ibg] + 0.25}] \
        ibo 4 0 [expr {[line_y ibo] - 0.25}] 0.5 [expr {[line_y ibo] + 0.25}] \
        e 4 [expr {$pitch - 0.5}] [expr {$ew - 0.25}] $pitch [expr {$ew + 0.25}] \
        w 4 0 [expr {$ew - 0.25}] 0.5 [expr {$ew + 0.25}] \
        n 5 [expr {$s_x - 0.15}] [expr {$pitch - 0.5}] [expr {$s_x + 0.15}] $pitch \
        s 5 [expr {$s_x - 0.15}] 0 [expr {$s_x + 0.15}] 0.5 \
        ne 5 [expr {$diagonal_x - 0.15}] [expr {$pitch - 0.5}] [expr {$diagonal_x + 0.15}] $pitch \
        sw 4 0 [expr {[line_y diag] - 0.25}] 0.5 [expr {[line_y diag] + 0.25}] \
        ft 5 [expr {$diagonal_x - 0.15}] 0 [expr {$diagonal_x + 0.15}] 0.5 \
        vdd 5 $s1 0 $s2 0.5 \
        vss 1 0 0 0.5 $rail] {
        hop::route::label_port $name $level [incr index] $x1 $y1 $x2 $y2
        lappend ports $name
    }
    # ft is labelled again at the right edge, vdd at the left end of its line and vss on the
    # top rail, as the same ports
    box [hop::route::fmt [expr {$pitch - 0.5}]] [hop::route::fmt [expr {[line_y diag] - 0.25}]] \
        [hop::route::fmt $pitch] [hop::route::fmt [expr {[line_y diag] + 0.25}]]
    label ft c metal4
    port make [expr {[lsearch -exact $ports ft] + 1}]
    select clear
    box 0 [hop::route::fmt [expr {$vdd_y - 0.25}]] 0.5 [hop::route::fmt [expr {$vdd_y + 0.25}]]
    label vdd c metal4
    port make [expr {[lsearch -exact $ports vdd] + 1}]
    select clear
    box 0 [hop::route::fmt [expr {$pitch - $rail}]] 0.5 [hop::route::fmt $pitch]
    label vss c metal1
    port make [expr {[lsearch -exact $ports vss] + 1}]
    select clear

    # NETLIST
    set instances [list \
        [list xphoto {photo vb vdd vss} photoreceptor] \
        [list xhres {node e w n s ne sw ib vdd vss} hres] \
        [list xfollower {photo node ibg vdd vss} follower] \
        [list xoutamp {col sel selb vref node photo ibo vdd vss} outamp]]
    set devices [lmap instance $instances {
        lassign $instance name terminals cell
        dict create name $name terminals $terminals spice $cell params {}
    }]
    set record [dict create kind block ports $ports devices $devices \
        extent [list 0 0 $pitch $pitch] trans_boxes {} next_port [incr index] rings {} pins {} \
        photodiode [dict create opening $opening]]
    return [hop::write_views pixel $record]
}

# TopMetal2 over the whole pixel with its slots, TopMetal1 under each slot, both open over
# the photodiode's opening, and joined to vss by stacks on the column's cover. Returns the
# opening.
proc hop::pixel::light_shield {placed} {
    variable pitch
    variable column_x
    variable slot_x0
    variable slot_pitch
    variable slot_count
    variable slot_width
    variable slot_rows
    variable shield_stacks

    set p [dict get $placed photoreceptor]
    set opening [box_of [dict get $p orientation] [dict get $p dx] [dict get $p dy] \
        [dict get $p record photodiode opening]]
    lassign $opening o1 o2 o3 o4
    # The hole runs to the top edge, where the north neighbour's TopMetal2 begins, so that no
    # strip under the 2 um of TM2.a is left above it.
    set hole [list $o1 $o2 $o3 $pitch]

    hop::route::rect metal7 0 0 $pitch $pitch
    set half [expr {$slot_width / 2.0}]
    for {set k 0} {$k < $slot_count} {incr k} {
        set x [expr {$slot_x0 + $k * $slot_pitch}]
        foreach row $slot_rows {
            lassign $row y1 y2
            # a slot over the opening's columns stops 2 um (TM2.a) short of the hole
            if {$x + $half + 2.75 > $o1 && $x - $half - 2.75 < $o3 && $y2 > $o2 - 3.0} {
                set y2 [hop::place::snap [expr {$o2 - 3.0}]]
            }
            carve metal7 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            hop::route::rect metal6 [expr {$x - $half - 1.0}] [expr {$y1 - 3.0}] \
                [expr {$x + $half + 1.0}] [expr {$y2 + 1.0}]
            hop::route::rect via6 [expr {$x - 0.95}] [expr {$y1 - 2.95}] [expr {$x + 0.95}] [expr {$y1 - 1.05}]
        }
    }
    carve metal7 {*}$hole

    # vss: cover, Metal4, Metal5, TopVia1, a TopMetal1 pad and TopVia2
    foreach y $shield_stacks {
        hop::route::stack 3 5 $column_x $y
        hop::route::rect via5 [expr {$column_x - 0.31}] [expr {$y - 0.31}] [expr {$column_x + 0.31}] [expr {$y + 0.31}]
        hop::route::rect metal6 [expr {$column_x - 0.95}] [expr {$y - 0.95}] [expr {$column_x + 0.95}] [expr {$y + 3.25}]
        hop::route::rect via6 [expr {$column_x - 0.95}] [expr {$y + 1.35}] [expr {$column_x + 0.95}] [expr {$y + 3.25}]
    }
    return $opening
}

proc hop::pixel::carve {layer x1 y1 x2 y2} {
    box [hop::route::fmt $x1] [hop::route::fmt $y1] [hop::route::fmt $x2] [hop::route::fmt $y2]
    erase $layer
}

hop::pixel::draw
