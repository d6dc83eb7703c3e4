namespace eval hop::route {
    # cut 0.19 um in a 0.2 um contact area, as Magic's cifoutput draws it
    variable via_size 0.2
    variable via_types {1 via1 2 via2 3 via3 4 via4}
    variable metal_types {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
}

proc hop::route::fmt {value} {
    return [format %.3f [hop::place::snap $value]]
}

proc hop::route::rect {layer x1 y1 x2 y2} {
    set corners [list [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]]
    box {*}$corners
    paint $layer
    hop::symmetry::record_shape $layer {*}$corners
}

proc hop::route::metal {level} {
    variable metal_types
    return [dict get $metal_types $level]
}

# A vertical or horizontal wire of WIDTH centred on the line from x1 y1 to x2 y2.
proc hop::route::wire {level width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect [metal $level] [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } elseif {$y1 == $y2} {
        rect [metal $level] $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        error "hop::route::wire: only straight wires"
    }
}

# One cut between metal FROM and FROM+1 at x y. Both metals reach 0.05 um past the cut on
# every side, or with ENDS x only on the left and right (0.01 um above and below), where a
# neighbour leaves no room.
proc hop::route::via {from x y {ends xy}} {
    variable via_size
    variable via_types
    set half [expr {$via_size / 2.0}]
    set pad_x [expr {$half + 0.05}]
    set pad_y [expr {$ends eq "x" ? $half + 0.01 : $half + 0.05}]
    foreach level [list $from [expr {$from + 1}]] {
        rect [metal $level] [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    }
    rect [dict get $via_types $from] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A stack of cuts from metal FROM up to metal TO. Every metal gets a pad of 0.4 um, because
# a lone 0.3 um pad of Metal2 or Metal3 is under the 0.144 um2 of Mn.d.
proc hop::route::stack {from to x y} {
    variable via_size
    variable via_types
    set half [expr {$via_size / 2.0}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [metal $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$level < $to} {
            rect [dict get $via_types $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# MOS GATE
# Poly from each finger of a kit MOS device up to a bar above the Activ, which holds the poly
# contact at the device's left edge. The device's own y maps to ORIGIN + SENSE * y, so a row
# placed upside down (SENSE -1) is drawn by the same lines.
proc hop::route::mos_gate {x ax1 ay2 fingers finger_pitch length gate_y {origin 0} {sense 1}} {
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx [expr {$x + $ax1 + 0.34 + $finger * $finger_pitch}]
        rect poly $gx [expr {$origin + $sense * ($ay2 + 0.18)}] \
            [expr {$gx + $length}] [expr {$origin + $sense * ($gate_y - 0.15)}]
    }
    rect poly [expr {$x + $ax1}] [expr {$origin + $sense * ($gate_y - 0.15)}] \
        [expr {$x + $ax1 + 0.34 + ($fingers - 1) * $finger_pitch + $length}] \
        [expr {$origin + $sense * ($gate_y + 0.15)}]
}

# A port label on metal LEVEL over the box, numbered in port order.
proc hop::route::label_port {name level index x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c [metal $level]
    port make $index
    select clear
}
