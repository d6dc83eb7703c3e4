package require hoptile

# The photoreceptor's gate bias at the pixel's height, to abut the east edge of a row of the
# tile. The amplifier, the replica and its sink stand in three rows of hop::rows at the foot,
# drawn as a cell of their own with level and replica as extra ports, so that both reach its top
# edge. The divider's rhigh units stand upright side by side above them, joined in series on
# Metal1 from vdd at the right to vss at the left. vb and vdd leave the west edge on the
# pixel's Metal4 lines. Coordinates are um from the cell's lower left corner.
namespace eval hop::tilebias {
    variable height 110.0
    variable width 64.0
    variable rail 0.5
    # the pixel's Metal4 lines of vb and vdd, 0.5 um wide about these heights (blocks/pixel/pixel.tcl)
    variable lines {vb 77.0 vdd 88.0}
    # lower left of the rows' drawn extent; the first tap strip lies on the lower rail, as the
    # pixel's cells do, and the west edge keeps 2 um clear of the pixel's own shapes
    variable rows_at {2.0 -0.1}
    variable rows {
        {xb_bias_a xb_bias_b xb_tail_a xb_tail_b xb_turn_load_a xb_turn_load_b}
        {xb_sink_a xb_sink_b xsink_a xsink_b xb_plus_a xb_plus_b xb_minus_a xb_minus_b xreplica}
        {xb_plus_load_a xb_plus_load_b xb_minus_load_a xb_minus_load_b xb_source_a xb_source_b xb_turn_a xb_turn_b}
    }
    # divider: the vdd unit's body starts at this x, the others follow to the left at the pitch,
    # which keeps SalBlock 0.5 um apart (Sal.b 0.42); body bottom at divider_y
    variable divider_x 54.0
    variable divider_y 50.0
    variable divider_pitch 1.4
    # iref leaves the east edge on Metal3 at this height
    variable iref_y 95.0
}

# The divider's units in order from vdd to vss, and the index of the first unit below level.
proc hop::tilebias::divider_chain {devices} {
    set units [dict filter $devices script {name device} {expr {[dict get $device model] eq "rhigh"}}]
    set chain {}
    set net vdd
    set level_index -1
    while {$net ne "vss"} {
        set next {}
        dict for {name device} $units {
            if {[lindex [dict get $device nets] 0] eq $net && $name ni $chain} {
                set next $name
                break
            }
        }
        if {$next eq ""} {
            hop::fail hop::tilebias "the divider breaks at net $net"
        }
        if {$net eq "level"} {
            set level_index [llength $chain]
        }
        lappend chain $next
        set net [lindex [dict get $units $next nets] 1]
    }
    if {[llength $chain] != [dict size $units] || $level_index < 0} {
        hop::fail hop::tilebias "the divider's units do not make one chain from vdd through level to vss"
    }
    return [list $chain $level_index]
}

proc hop::tilebias::draw {} {
    variable height
    variable width
    variable rail
    variable lines
    variable rows_at
    variable rows
    variable divider_x
    variable divider_y
    variable divider_pitch
    variable iref_y

    set netlist [file join $hop::root blocks pixel tilebias.spice]
    set subcircuit [hop::rows::read_subcircuit tilebias $netlist]
    set devices [dict get $subcircuit devices]
    hop::rows tilebias_amplifier -netlist [hop::rows::mos_netlist tilebias $netlist tilebias_amplifier {level replica}] -rows $rows
    set amplifier [hop::record hop::tilebias tilebias_amplifier]
    lassign [divider_chain $devices] chain level_index

    # DIVIDER UNIT
    set unit [dict get $devices [lindex $chain 0]]
    set params [dict get $unit params]
    set words [list "w=[dict get $params w]" "l=[dict get $params l]" "b=0"]
    set variant [hop::device::generate_pcell rhigh [string map {. p = {}} [join [concat rhigh $words] _]] [join $words " "]]
    hop::device::load $variant
    # the two contacts' Metal1, lower then upper, in the unit's own frame
    set contacts [lsort -real -index 1 [lmap pin [dict get [hop::device::info $variant] pins] {lrange $pin 1 4}]]

    hop::place::new_cell tilebias

    # AMPLIFIER
    lassign [dict get $amplifier extent] ex1 ey1 ex2 ey2
    lassign $rows_at rx ry
    set dx [hop::place::snap [expr {$rx - $ex1}]]
    set dy [hop::place::snap [expr {$ry - $ey1}]]
    hop::place::instance tilebias_amplifier xamplifier $dx $dy
    set top [expr {$ey2 + $dy}]
    set spine [dict map {net x} [dict get $amplifier spine] {expr {$x + $dx}}]

    # RAILS
    hop::route::rect metal1 0 0 $width $rail
    hop::route::rect metal1 0 [expr {$height - $rail}] $width $height
    # the vss spine runs on to the upper rail, so both rails are one net in the cell
    set vss_x [dict get $spine vss]
    hop::route::wire 2 0.3 $vss_x [expr {$top - 0.3}] $vss_x [expr {$height - 0.25}]
    hop::route::via 1 $vss_x [expr {$height - 0.25}]

    # DIVIDER
    # Unit k stands at divider_x - k pitches, and joins unit k + 1 at its top for even k and at
    # its bottom for odd k, so that the first unit's bottom and the last unit's top are free.
    set count [llength $chain]
    set places {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$divider_x - $k * $divider_pitch}]
        hop::place::instance $variant [lindex $chain $k] $x $divider_y
        lappend places $x
    }
    set ends [lmap contact $contacts {
        list [expr {$divider_y + [lindex $contact 1]}] [expr {$divider_y + [lindex $contact 3]}]
    }]
    lassign [lindex $contacts 0] cx1 cy1 cx2
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $ends [expr {$k % 2 ? 0 : 1}]] y1 y2
        set right [lindex $places $k]
        set left [lindex $places [expr {$k + 1}]]
        hop::route::rect metal1 [expr {$left + $cx1}] $y1 [expr {$right + $cx2}] $y2
    }
    set middle [expr {($cx1 + $cx2) / 2.0}]
    lassign [lindex $ends 0] bottom_y1 bottom_y2
    lassign [lindex $ends 1] top_y1 top_y2

    # vdd: the first unit's bottom down and east to the vdd spine
    set vdd_x [dict get $spine vdd]
    set vdd_y [expr {$bottom_y1 - 0.8}]
    set x [expr {[lindex $places 0] + $middle}]
    hop::route::wire 1 0.3 $x $bottom_y2 $x [expr {$vdd_y - 0.15}]
    hop::route::wire 1 0.3 [expr {$x - 0.15}] $vdd_y [expr {$vdd_x + 0.15}] $vdd_y
    hop::route::via 1 $vdd_x $vdd_y

    # level: the joint under it down and east to the level spine, below the vdd wire
    if {$level_index % 2} {
        hop::fail hop::tilebias "level falls at the top of the divider, which this floorplan does not draw"
    }
    set level_x [dict get $spine level]
    set level_y [expr {$vdd_y - 0.8}]
    set x [expr {([lindex $places [expr {$level_index - 1}]] + [lindex $places $level_index]) / 2.0 + $middle}]
    hop::route::wire 1 0.3 $x $bottom_y2 $x [expr {$level_y - 0.15}]
    hop::route::wire 1 0.3 [expr {$x - 0.15}] $level_y [expr {$level_x + 0.15}] $level_y
    hop::route::wire 2 0.3 $level_x [expr {$top - 0.3}] $level_x [expr {$level_y + 0.15}]
    hop::route::via 1 $level_x $level_y

    # vss: the last unit's top up and west to the vss spine
    set x [expr {[lindex $places end] + $middle}]
    set vss_y [expr {$top_y2 + 0.8}]
    hop::route::wire 1 0.3 $x $top_y1 $x [expr {$vss_y + 0.15}]
    hop::route::wire 1 0.3 [expr {$vss_x - 0.15}] $vss_y [expr {$x + 0.15}] $vss_y
    hop::route::via 1 $vss_x $vss_y

    # METAL4 LINES
    foreach name {vb vdd} {
        set x [dict get $spine $name]
        set y [dict get $lines $name]
        hop::route::wire 2 0.3 $x [expr {$top - 0.3}] $x [expr {$y + 0.2}]
        hop::route::stack 2 4 $x $y
        hop::route::wire 4 0.5 0 $y [expr {$x + 0.2}] $y
    }

    # IREF
    set iref_x [dict get $spine iref]
    hop::route::wire 2 0.3 $iref_x [expr {$top - 0.3}] $iref_x [expr {$iref_y + 0.2}]
    hop::route::stack 2 3 $iref_x $iref_y
    hop::route::wire 3 0.3 $iref_x $iref_y $width $iref_y

    # PORTS
    set ports [dict get $subcircuit ports]
    set index [dict create]
    set number 0
    foreach port $ports {
        dict set index $port [incr number]
    }
    foreach name {vb vdd} {
        set y [dict get $lines $name]
        hop::route::label_port $name 4 [dict get $index $name] 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    }
    hop::route::label_port iref 3 [dict get $index iref] [expr {$width - 0.5}] [expr {$iref_y - 0.15}] $width [expr {$iref_y + 0.15}]
    foreach y [list 0 [expr {$height - $rail}]] {
        hop::route::label_port vss 1 [dict get $index vss] 0 $y 0.5 [expr {$y + $rail}]
    }

    # VIEWS
    set record_devices {}
    dict for {name device} $devices {
        set model [dict get $device model]
        set spice [expr {$model eq "rhigh" ? "rhigh" : [dict get [hop::device::model_info $model] spice]}]
        lappend record_devices [dict create name $name terminals [dict get $device nets] spice $spice \
            params [dict get $device params]]
    }
    set record [dict create kind block ports $ports devices $record_devices \
        extent [list 0 0 $width $height] trans_boxes {} next_port [incr number] rings {} pins {}]
    return [hop::write_views tilebias $record]
}

hop::tilebias::draw
