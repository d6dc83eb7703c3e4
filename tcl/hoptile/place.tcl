namespace eval hop::place {}

# A fresh, empty cell, made the edit cell.
proc hop::place::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        load $name -silent
        select top cell
        select area
        delete
    } else {
        cellname create $name
        load $name -silent
    }
    box 0 0 0 0
    return $name
}

# Places CELL with its origin at x y. Orientation is Magic's (0, 90, 180, 270, h, v).
proc hop::place::instance {cell instance x y {orientation 0}} {
    box 0 0 0 0
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orientation child 0 0 parent $x $y
    }
    identify $instance
    select clear
    hop::symmetry::record_instance $instance $cell $x $y $orientation
    return $instance
}

# Union of boxes, each {x1 y1 x2 y2}; empty boxes are left out.
proc hop::place::union {boxes} {
    set result {}
    foreach box $boxes {
        if {$box eq ""} continue
        if {$result eq ""} {
            set result $box
            continue
        }
        lassign $result x1 y1 x2 y2
        lassign $box a1 b1 a2 b2
        set result [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] \
            [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
    }
    return $result
}

proc hop::place::shift {box dx dy} {
    if {$box eq ""} {
        return {}
    }
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc hop::place::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Rounds to the 5 nm grid that the kit's rules and Magic's internal units share.
proc hop::place::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}
