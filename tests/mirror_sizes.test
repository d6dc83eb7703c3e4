package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# Total width, length and finger width of the devices of one side, keyed by the net on
# their drain, from the subcircuit CELL of the file at PATH.
proc side_sizes {path cell drain} {
    set inside 0
    set total 0.0
    set sizes {}
    foreach line [split [read_text $path] \n] {
        if {[regexp "^\\.subckt $cell " $line]} { set inside 1; continue }
        if {$inside && [string match ".ends*" $line]} break
        if {!$inside || [lindex $line 1] ne $drain || ![string match sg13_lv_* [lindex $line 5]]} continue
        set device {}
        foreach word [lrange $line 6 end] {
            lassign [split $word =] key value
            dict set device $key [string trimright $value u]
        }
        set total [expr {$total + [dict get $device w]}]
        lappend sizes [list [dict get $device l] [expr {[dict get $device w] / [dict get $device ng]}]]
    }
    return [list [format %g $total] [lsort -unique $sizes]]
}

# The size table of sizing.tcl, from its size.NAME lines, in um where it is a size.
set sizes {}
foreach line [split [exec tclsh [file join $root blocks colamp sizing.tcl]] \n] {
    if {[regexp {^size\.(\w+) = (\S+)$} $line -> name value]} {
        dict set sizes $name $value
    }
}
proc um {name} {
    format %g [expr {[dict get $::sizes $name] * 1e6}]
}
set built [file join $root build spice]

# Each side of the load mirror is one unit of the table's width, in fingers of W/ng.
set load_side [list [um mirror_w] [list [list [um mirror_l] [format %g [expr {[um mirror_w] / [dict get $sizes mirror_ng]}]]]]]

test mirror-pmos-input-sizes {the load mirror's diode side has the sizing's width, length and finger} -body {
    side_sizes [file join $built mirror_pmos.spice] mirror_pmos in
} -result $load_side

test mirror-pmos-output-sizes {the load mirror's output side has the sizing's width, length and finger} -body {
    side_sizes [file join $built mirror_pmos.spice] mirror_pmos out
} -result $load_side

# The tail's units are single fingers, so their centroid halves are fingers of half the width.
set tail_finger [list [list [um tail_l] [format %g [expr {[um tail_w] / 2.0}]]]]

test mirror-nmos-reference-sizes {the tail mirror's reference has the sizing's width and length in half fingers} -body {
    side_sizes [file join $built mirror_nmos.spice] mirror_nmos in
} -result [list [um tail_w] $tail_finger]

test mirror-nmos-tail-sizes {the tail mirror's output side has the sizing's ratio of units in half fingers} -body {
    side_sizes [file join $built mirror_nmos.spice] mirror_nmos out
} -result [list [format %g [expr {[um tail_w] * [dict get $sizes ratio]}]] $tail_finger]

# The pair's devices of each side, counted on their collector nets.
proc pair_sides {path} {
    set count [dict create ca 0 cb 0]
    foreach line [split [read_text $path] \n] {
        if {[lindex $line end-1] eq "npn13G2" && [dict exists $count [lindex $line 1]]} {
            dict incr count [lindex $line 1]
        }
    }
    return [dict values $count]
}

test pair-npn-devices-a-side {the input pair has the sizing's device count on each side} -body {
    pair_sides [file join $built pair_npn.spice]
} -result [list [dict get $sizes side] [dict get $sizes side]]

cleanupTests
