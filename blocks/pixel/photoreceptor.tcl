package require hoptile

# The log load is a row of its own. The photodiode stands to its left, far enough that the
# load's tap strip keeps 0.5 um from the nBuLay that Magic writes under every NWell holding an
# ntap (NBL.f).
set folder [file dirname [file normalize [info script]]]
set netlist [file join $folder photoreceptor.spice]
hop::rows photoreceptor -netlist $netlist -rows {{xload}}
set record [hop::record photoreceptor photoreceptor]
set row [lindex [dict get $record rows] 0]
set row_y [dict get $row y]
set strip_x1 [hop::place::snap [expr {[dict get $row left] - 0.3}]]
set strip_top [expr {$row_y - $hop::rows::strip_gap}]
set strip_bottom [expr {$strip_top - [hop::guardring::strip ptap]}]

# PHOTODIODE
set diode [dict get [dict get [hop::rows::read_subcircuit photoreceptor $netlist] devices] xdiode]
set width [hop::rows::um xdiode w [dict get $diode params w]]
set length [hop::rows::um xdiode l [dict get $diode params l]]
set variant [hop::device::generate dpantenna [list w $width l $length]]
set tie [hop::device::generate ntap1 {w 1 l 1}]
set well_right [expr {$width + 1.45}]
set x [hop::place::snap [expr {min($strip_x1 - 0.6, [lindex [dict get $record extent] 0] - 0.5) - $well_right}]]
set middle [hop::place::snap [expr {$row_y + $length / 2.0}]]
foreach cell [list $variant $tie] {
    hop::device::load $cell
}
load photoreceptor -silent
hop::place::instance $variant xdiode $x $row_y
hop::place::instance $tie xdiode_tie [expr {$x + $width + 0.21}] [expr {$middle - 0.5}]
set well [list [expr {$x - 0.31}] [expr {$row_y - 0.31}] [expr {$x + $well_right}] [expr {$row_y + $length + 0.31}]]
hop::route::rect nwell {*}$well

# ANODE TO THE STRIP
# The PCell's Metal1 ends at its contacts, so it is grown by 0.05 um (M1.c1).
set layers [dict get [hop::device::info $variant] layers]
lassign [dict get $layers 6/0] cx1 cy1 cx2 cy2
set anode [list [expr {$x + $cx1 - 0.05}] [expr {$row_y + $cy1 - 0.05}] [expr {$x + $cx2 + 0.05}] [expr {$row_y + $cy2 + 0.05}]]
hop::route::rect metal1 {*}$anode
hop::route::rect metal1 [lindex $anode 0] [expr {$strip_bottom + 0.17}] [expr {[lindex $anode 0] + 1.0}] [expr {[lindex $anode 1] + 0.5}]
hop::route::rect metal1 [lindex $anode 0] [expr {$strip_bottom + 0.17}] [expr {$strip_x1 + 0.5}] [expr {$strip_top - 0.17}]

# CATHODE TO THE LOAD'S SOURCE
set tie_x [expr {$x + $width + 0.21}]
hop::route::rect metal1 [expr {$tie_x + 0.08}] [expr {$middle - 0.2}] 0.23 [expr {$middle + 0.2}]

# FILL BLOCKS
# The finished tile's filler must leave the photodiode open, so its well carries the Activ and
# GatPoly nofill layers and NoMetFiller, 1 um past the well on every side.
set opening [hop::place::grow $well 1.0]
hop::device::marker photoreceptor_nofill [lmap layer {1/23 5/23 160/0} {list $layer {*}$opening}]
load photoreceptor -silent
hop::place::instance photoreceptor_nofill xnofill 0 0

# VIEWS
dict set record devices [linsert [dict get $record devices] 0 [dict create name xdiode \
    terminals [lrange [dict get $diode nets] 0 1] spice dpantenna \
    params [list w [dict get $diode params w] l [dict get $diode params l]]]]
dict set record extent [hop::place::union [list [dict get $record extent] $opening]]
dict set record photodiode [dict create activ [list $x $row_y [expr {$x + $width}] [expr {$row_y + $length}]] \
    well $well opening $opening]
hop::write_views photoreceptor $record
