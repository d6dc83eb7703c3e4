namespace eval hop::symmetry {
    variable layers {
        metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5
        via1 Via1 via2 Via2 via3 Via3 via4 Via4
    }
    variable axis {}
    variable entries {}
    variable groups {}   ;# the departure and equal groups being drawn, innermost last
}

# DECLARED SYMMETRY
# A block's draw names the axis of its own wiring with axis, and draws inside departure or
# equal whatever has no mirror image on purpose. hop::block writes the declarations beside
# the views, and klayout/rules/symmetry.py measures the layout against them. A departure
# must stay without an image, and the two sides of an equal route must keep the same length,
# area and via count on every layer.
proc hop::symmetry::reset {} {
    variable axis {}
    variable entries {}
    variable groups {}
}

# DIRECTION x is a vertical axis at x = POSITION, y a horizontal one at y = POSITION.
proc hop::symmetry::axis {direction position} {
    variable axis
    if {$direction ni {x y}} {
        hop::fail hop::symmetry "axis direction '$direction' is not x or y"
    }
    if {![string is double -strict $position]} {
        hop::fail hop::symmetry "axis position '$position' is not a number"
    }
    set axis [list $direction [hop::route::fmt $position]]
}

proc hop::symmetry::departure {name body} {
    group $name [list departure $name] $body
}

proc hop::symmetry::equal {name side body} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $side]} {
        hop::fail hop::symmetry "side '$side' of $name is not a name"
    }
    group $name [list equal $name $side] $body
}

proc hop::symmetry::group {name prefix body} {
    variable groups
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        hop::fail hop::symmetry "'$name' is not a name"
    }
    lappend groups $prefix
    try {
        uplevel 2 $body
    } finally {
        set groups [lrange $groups 0 end-1]
    }
}

# RECORDING
# hop::route::rect and hop::place::instance report here, and only the innermost group takes
# the shape.
proc hop::symmetry::record_shape {layer x1 y1 x2 y2} {
    variable groups
    variable layers
    variable entries
    if {![llength $groups]} {
        return
    }
    set prefix [lindex $groups end]
    if {![dict exists $layers $layer]} {
        hop::fail hop::symmetry "[lindex $prefix 1]: $layer is not a wiring layer"
    }
    lappend entries [concat $prefix [list shape [dict get $layers $layer] $x1 $y1 $x2 $y2]]
}

proc hop::symmetry::record_instance {instance cell x y orientation} {
    variable groups
    variable entries
    if {![llength $groups]} {
        return
    }
    set prefix [lindex $groups end]
    if {[lindex $prefix 0] ne "departure"} {
        hop::fail hop::symmetry "[lindex $prefix 1]: instance $instance can only be a departure"
    }
    if {$orientation ne "0"} {
        hop::fail hop::symmetry "[lindex $prefix 1]: instance $instance is turned, and only unturned instances can be declared"
    }
    lappend entries [concat $prefix [list instance $instance $cell [hop::route::fmt $x] [hop::route::fmt $y]]]
}

# FILE
# One declaration a line, written through a part file. A block that names no axis has no
# file, and an old one is removed.
proc hop::symmetry::path {name} {
    return [hop::build_dir $name.symmetry]
}

proc hop::symmetry::write {name} {
    variable axis
    variable entries
    set path [path $name]
    if {$axis eq ""} {
        if {[llength $entries]} {
            hop::fail hop::symmetry "$name declares departures but no axis"
        }
        file delete $path
        return {}
    }

    set sides [dict create]
    foreach entry $entries {
        if {[lindex $entry 0] eq "equal"} {
            dict set sides [lindex $entry 1] [lindex $entry 2] 1
        }
    }
    dict for {group found} $sides {
        if {[dict size $found] != 2} {
            hop::fail hop::symmetry "equal route $group has sides [dict keys $found], not two"
        }
    }

    set lines [list "# written by hop::block from blocks/$name/$name.tcl" "cell $name" "axis [join $axis]"]
    foreach entry $entries {
        lappend lines [join $entry]
    }
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.part $path
    return $path
}
