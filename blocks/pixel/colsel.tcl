package require hoptile

# One column's readout at the pixel's width, so that four abut under the tile, one under each
# column. The transmission gate and its inverter stand in two rows of hop::rows at the foot, the
# rhigh load lies on its side to their right, and the column line with its shields comes down from
# the top edge to a Via1 at its end. Coordinates are um from the cell's lower left corner.
namespace eval hop::colsel {
    variable width 110.0
    variable height 15.0
    variable rail 0.5
    # the pixel's column line, shields, cover and underlay (blocks/pixel/pixel.tcl)
    variable column_x 2.5
    variable shield_x {1.9 3.1}
    variable cover {1.3 3.7}
    variable underlay {1.7 3.3}
    # height of each shield's Via1 to the underlay, with its Via2 to the cover 0.6 um above
    variable shield_tie 14.0
    # lower left of the rows' drawn extent
    variable rows_at {4.5 -0.1}
    # the column's Metal1 from the line's end to the gate and the load
    variable column_y 13.2
    # Metal4 lines across the cell, 0.5 um wide; vdd lies over the column's Metal1, so that out
    # does not, and vref runs at the load's lower contact
    variable lines {vdd 13.2 out 14.0}
    # origin of the load, turned 90 degrees so that its segments run along x to the right of
    # the rows
    variable load_at {15.0 12.4}
}

proc hop::colsel::line_y {name} {
    variable lines
    return [dict get $lines $name]
}

proc hop::colsel::draw {} {
    variable width
    variable height
    variable rail
    variable column_x
    variable shield_x
    variable cover
    variable underlay
    variable rows_at
    variable column_y
    variable load_at
    variable lines
    variable shield_tie

    set netlist [file join $hop::root blocks pixel colsel.spice]
    set subcircuit [hop::rows::read_subcircuit colsel $netlist]
    hop::rows colsel -netlist [hop::rows::mos_netlist colsel $netlist colsel] -rows {{xinv_n xpass_n} {xinv_p xpass_p}}
    set record [hop::record colsel colsel]

    # ROWS
    # hop::rows draws in a frame of its own; the rows are moved to their place, their spines'
    # labels are taken off, and the ports are labelled again at the cell's edges.
    lassign [dict get $record extent] ex1 ey1 ex2 ey2
    lassign $rows_at rx ry
    set dx [expr {$rx - $ex1}]
    set dy [expr {$ry - $ey1}]
    load colsel -silent
    box [hop::route::fmt $ex1] [hop::route::fmt $ey1] [hop::route::fmt $ex2] [hop::route::fmt $ey2]
    select area
    box [hop::route::fmt $ex1] [hop::route::fmt $ey1] [hop::route::fmt $ex1] [hop::route::fmt $ey1]
    move to [hop::route::fmt $rx] [hop::route::fmt $ry]
    select clear
    box [hop::route::fmt $rx] [hop::route::fmt $ry] [hop::route::fmt [expr {$ex2 + $dx}]] [hop::route::fmt [expr {$ey2 + $dy}]]
    erase labels
    set spine [dict map {net x} [dict get $record spine] {expr {$x + $dx}}]
    set rows_top [expr {$ey2 + $dy}]

    # RAILS
    hop::route::rect metal1 0 0 $width $rail
    hop::route::rect metal1 0 [expr {$height - $rail}] $width $height
    # the vss spine runs on up to the top rail, so that both rails are one net in the cell
    set vss_x [dict get $spine vss]
    hop::route::wire 2 0.3 $vss_x [expr {$rows_top - 0.3}] $vss_x [expr {$height - 0.25}]
    hop::route::via 1 $vss_x [expr {$height - 0.25}]

    # COLUMN LINE
    # The line ends in a Via1 onto the column's Metal1. The underlay stops 0.22 um above that
    # Metal1, so the opening under the line is 0.52 um long.
    set line_end [expr {$column_y - 0.15}]
    lassign $cover c1 c2
    hop::route::rect metal3 $c1 [expr {$line_end - 0.45}] $c2 $height
    lassign $underlay u1 u2
    hop::route::rect metal1 $u1 [expr {$column_y + 0.15 + 0.22}] $u2 $height
    hop::route::wire 2 0.3 $column_x $line_end $column_x $height
    foreach x $shield_x {
        hop::route::wire 2 0.3 $x [expr {$line_end - 0.3}] $x $height
        hop::route::via 1 $x $shield_tie
        hop::route::via 2 $x [expr {$shield_tie + 0.6}]
    }
    hop::route::via 1 $column_x $column_y

    # LOAD
    set load [dict get [dict get $subcircuit devices] xload]
    set params [dict get $load params]
    set words {}
    foreach key {w l b ps} {
        lappend words "$key=[dict get $params $key]"
    }
    set variant [hop::device::generate_pcell rhigh "rhigh_[string map {. p = {}} [join $words _]]" [join $words " "]]
    hop::device::load $variant
    load colsel -silent
    lassign $load_at lx ly
    hop::place::instance $variant xload $lx $ly 90
    # Turned 90 degrees, the PCell's (x, y) lies at (y, -x) from its origin: both contacts at
    # the left end, the first segment's at the top, which takes the column.
    set pins [dict get [hop::device::info $variant] pins]
    set contacts {}
    foreach pin $pins {
        lassign $pin layer x1 y1 x2 y2
        lappend contacts [list [expr {$lx + $y1}] [expr {$ly - $x2}] [expr {$lx + $y2}] [expr {$ly - $x1}]]
    }
    set contacts [lsort -real -index 1 $contacts]
    lassign [lindex $contacts 0] bx1 by1 bx2 by2
    lassign [lindex $contacts end] tx1 ty1 tx2 ty2

    # COLUMN
    set load_x [expr {($tx1 + $tx2) / 2.0}]
    hop::route::wire 1 0.3 [expr {$column_x - 0.15}] $column_y [expr {$load_x + 0.15}] $column_y
    hop::route::wire 1 0.3 $load_x $ty1 $load_x $column_y
    dict set lines vref [hop::place::snap [expr {($by1 + $by2) / 2.0}]]
    set col_x [dict get $spine col]
    hop::route::wire 2 0.3 $col_x [expr {$rows_top - 0.3}] $col_x [expr {$column_y + 0.15}]
    hop::route::via 1 $col_x $column_y

    # METAL4 LINES
    foreach name {out vdd vref} {
        hop::route::wire 4 0.5 0 [line_y $name] $width [line_y $name]
    }
    foreach name {out vdd} {
        set x [dict get $spine $name]
        hop::route::wire 2 0.3 $x [expr {$rows_top - 0.3}] $x [expr {[line_y $name] + 0.2}]
        hop::route::stack 2 4 $x [line_y $name]
    }
    hop::route::stack 1 4 [expr {($bx1 + $bx2) / 2.0}] [line_y vref]

    # CSEL
    set csel_x [dict get $spine csel]
    hop::route::wire 2 0.3 $csel_x 0 $csel_x [expr {$rows_top - 0.3}]

    # PORTS
    set ports [dict get $subcircuit ports]
    set index [dict create]
    set number 0
    foreach port $ports {
        dict set index $port [incr number]
    }
    hop::route::label_port col 2 [dict get $index col] \
        [expr {$column_x - 0.15}] [expr {$height - 0.3}] [expr {$column_x + 0.15}] $height
    hop::route::label_port csel 2 [dict get $index csel] [expr {$csel_x - 0.15}] 0 [expr {$csel_x + 0.15}] 0.3
    foreach name {out vref vdd} {
        set y [line_y $name]
        foreach x [list 0 [expr {$width - 0.5}]] {
            hop::route::label_port $name 4 [dict get $index $name] $x [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
        }
    }
    foreach y [list 0 [expr {$height - $rail}]] {
        hop::route::label_port vss 1 [dict get $index vss] 0 $y 0.5 [expr {$y + $rail}]
    }

    # VIEWS
    dict set record ports $ports
    dict set record devices [linsert [dict get $record devices] 0 [dict create name xload \
        terminals [dict get $load nets] spice rhigh params [dict get $load params]]]
    dict set record extent [list 0 0 $width $height]
    dict set record pins {}
    dict set record spine $spine
    dict set record next_port [incr number]
    return [hop::write_views colsel $record]
}

hop::colsel::draw
