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

set colamp [file join $root blocks colamp colamp.spice]
set built [file join $root build spice]

test mirror-pmos-input-sizes {the load mirror's diode side has the sizing's width, length and finger} -body {
    side_sizes [file join $built mirror_pmos.spice] mirror_pmos in
} -result [side_sizes $colamp colamp ca]

test mirror-pmos-output-sizes {the load mirror's output side has the sizing's width, length and finger} -body {
    side_sizes [file join $built mirror_pmos.spice] mirror_pmos out
} -result [side_sizes $colamp colamp out]

# The tail's units are single fingers of 4 um, so their centroid halves are fingers of 2 um.
proc halved_fingers {sizes} {
    lassign $sizes total shapes
    return [list $total [lmap shape $shapes {list [lindex $shape 0] [format %g [expr {[lindex $shape 1] / 2.0}]]}]]
}

test mirror-nmos-reference-sizes {the tail mirror's reference has the sizing's width and length in half fingers} -body {
    side_sizes [file join $built mirror_nmos.spice] mirror_nmos in
} -result [halved_fingers [side_sizes $colamp colamp ibias]]

test mirror-nmos-tail-sizes {the tail mirror's output side has the sizing's width and length in half fingers} -body {
    side_sizes [file join $built mirror_nmos.spice] mirror_nmos out
} -result [halved_fingers [side_sizes $colamp colamp tail]]

cleanupTests
