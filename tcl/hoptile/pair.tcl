namespace eval hop::pair {
    variable hbt_gap 0.0      ;# extra space between HBT outlines, on top of abutment
    variable strap_width 0.3
    variable strap_pitch 0.6
    variable ring_width 0.6
}

proc hop::pair {model args} {
    set spec {
        {-name     name       {}}
        {-nx       positive   1}
        {-pattern  pattern    AB}
        {-dummies  count      0}
        {-guard    one-of:ptap|none none}
        {-w        length     {}}
        {-l        length     {}}
        {-ng       positive   1}
    }
    if {![hop::device::known $model] || [hop::device::kind $model] eq "tap"} {
        hop::fail hop::pair "model '$model' is not a device of the SG13_dev PCell library that hop::pair draws (npn13G2, sg13_lv_nmos, sg13_lv_pmos)"
    }
    set options [hop::parse_options hop::pair $spec $args]
    if {![dict exists $options -name]} {
        hop::fail hop::pair "option -name is required"
    }
    set kind [hop::device::kind $model]
    if {$kind eq "hbt"} {
        foreach option {-w -l} {
            if {[dict exists $options $option]} {
                hop::fail hop::pair "option $option does not apply to $model, whose size is set by -nx"
            }
        }
        if {[dict get $options -nx] > 10} {
            hop::fail hop::pair "option -nx '[dict get $options -nx]' is above the PCell's limit of 10 emitters"
        }
        return [pair::draw_hbt $model $options]
    }
    foreach option {-w -l} {
        if {![dict exists $options $option]} {
            hop::fail hop::pair "option $option is required for $model"
        }
    }
    if {[lsearch -exact $args -nx] >= 0} {
        hop::fail hop::pair "option -nx applies to npn13G2 only"
    }
    return [pair::draw_mos $model $options]
}

# DEVICE ROW
# Slots of the row, left to right: dummies, the pattern's letters, dummies.
proc hop::pair::slots {pattern dummies} {
    set row [lrepeat $dummies D]
    lappend row {*}[split $pattern ""]
    lappend row {*}[lrepeat $dummies D]
    return $row
}

# Names of the devices, numbered per side in row order (qa1 qb1 qb2 qa2 ...).
proc hop::pair::device_names {row prefix} {
    set count [dict create A 0 B 0 D 0]
    set names {}
    foreach slot $row {
        dict incr count $slot
        lappend names x$prefix[string tolower $slot][dict get $count $slot]
    }
    return $names
}

# HBT PAIR
proc hop::pair::draw_hbt {model options} {
    variable hbt_gap
    variable strap_width
    variable strap_pitch
    variable ring_width

    set name [dict get $options -name]
    set nx [dict get $options -nx]
    set pattern [dict get $options -pattern]
    set dummies [dict get $options -dummies]
    set guard [dict get $options -guard]

    set params [list Nx $nx]
    set variant [hop::device::generate $model $params]
    set tap_params {}
    set info [hop::device::info $variant]
    lassign [dict get $info bbox] ox1 oy1 ox2 oy2
    set pitch [hop::place::snap [expr {$ox2 - $ox1 + $hbt_gap}]]
    set trans [dict get [dict get $info layers] 26/0]
    set emitter_metal [dict get [dict get $info layers] 10/0]

    # collector bar is the upper Metal1 pin, base bar the lower one
    set bars {}
    foreach pin [dict get $info pins] {
        if {[lindex $pin 0] eq "8/2"} {
            lappend bars [lrange $pin 1 4]
        }
    }
    set bars [lsort -real -index 1 $bars]
    lassign [lindex $bars 1] cx1 cy1 cx2 cy2
    lassign [lindex $bars 0] bx1 by1 bx2 by2
    set collector_y [expr {($cy1 + $cy2) / 2.0}]
    set base_y [expr {($by1 + $by2) / 2.0}]

    set row [slots $pattern $dummies]
    set names [device_names $row q]
    set count [llength $row]

    # straps above and below the outline, and the ring between outline and straps
    set ring_inner_top [expr {$oy2 + 0.02}]
    set ring_inner_bottom [expr {$oy1 - 0.02}]
    set strap_top [expr {$ring_inner_top + $ring_width + 0.62 + 1.0 + 0.62 + $strap_width / 2.0}]
    set strap_bottom [expr {$ring_inner_bottom - $ring_width - 0.62 - 1.0 - 0.62 - $strap_width / 2.0}]
    set strap_y [dict create \
        ca $strap_top cb [expr {$strap_top + $strap_pitch}] \
        ba $strap_bottom bb [expr {$strap_bottom - $strap_pitch}]]

    hop::device::load $variant
    hop::place::new_cell $name

    # DEVICES
    set devices {}
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch}]
        lappend centres $x
        hop::place::instance $variant [lindex $names $index] $x 0
    }
    set active [lsearch -all -not -exact $row D]
    set first_x [lindex $centres [lindex $active 0]]
    set last_x [lindex $centres [lindex $active end]]
    set row_x1 [expr {[lindex $centres 0] + $ox1}]
    set row_x2 [expr {[lindex $centres end] + $ox2}]

    # EMITTER STRAP
    # Metal2 across the row through every emitter box, dummies included.
    set tie_offset [expr {$bx2 + 0.45}]
    set strap_x1 [expr {[lindex $centres 0] - ($dummies > 0 ? $tie_offset + 0.15 : -[lindex $emitter_metal 0])}]
    set strap_x2 [expr {[lindex $centres end] + ($dummies > 0 ? $tie_offset + 0.15 : [lindex $emitter_metal 2])}]
    hop::route::rect metal2 $strap_x1 -0.3 $strap_x2 0.3

    # COLLECTORS AND BASES
    # Each device leaves through one Via1 and one Via2, whichever side it is on.
    foreach slot $row x $centres {
        if {$slot eq "D"} continue
        set side [string tolower $slot]
        set collector [dict get $strap_y c$side]
        set base [dict get $strap_y b$side]
        hop::route::via 1 $x $collector_y x
        hop::route::wire 2 0.3 $x [expr {$collector_y - 0.1}] $x $collector
        hop::route::via 2 $x $collector
        hop::route::via 1 $x $base_y x
        hop::route::wire 2 0.3 $x [expr {$base_y + 0.1}] $x $base
        hop::route::via 2 $x $base
    }
    foreach strap {ca cb ba bb} {
        hop::route::wire 3 $strap_width [expr {$first_x - 0.15}] [dict get $strap_y $strap] \
            [expr {$last_x + 0.15}] [dict get $strap_y $strap]
    }

    # DUMMIES
    # Collector, base and emitter of a dummy are joined to the emitter strap on the dummy's
    # outer side, so the device is off and no wire crosses an active device.
    foreach slot $row x $centres index [lsearch -all $row *] {
        if {$slot ne "D"} continue
        set sense [expr {$index < [lindex $active 0] ? -1 : 1}]
        set tie_x [expr {$x + $sense * $tie_offset}]
        hop::route::rect metal1 [expr {$x - $sense * $cx1}] $cy1 $tie_x $cy2
        hop::route::rect metal1 [expr {$x - $sense * $bx1}] $by1 $tie_x $by2
        hop::route::rect metal1 [expr {$tie_x - 0.15}] $by1 [expr {$tie_x + 0.15}] $cy2
        hop::route::via 1 $tie_x 0
    }

    # SUBSTRATE RING
    set extent [list $row_x1 $oy1 $row_x2 $oy2]
    if {$guard eq "ptap"} {
        set inner [hop::place::grow $extent 0.02]
        set ring [hop::guardring::draw_ring ptap $inner $ring_width 1]
        set extent [dict get $ring outer]
    }

    # PORTS
    set ports {ca cb ba bb e vss}
    set index 1
    foreach strap {ca cb ba bb} {
        set y [dict get $strap_y $strap]
        hop::route::label_port $strap 3 $index [expr {$first_x - 0.15}] [expr {$y - 0.15}] \
            [expr {$first_x + 0.15}] [expr {$y + 0.15}]
        incr index
    }
    hop::route::label_port e 2 $index [expr {$first_x - 0.3}] -0.3 [expr {$first_x + 0.3}] 0.3
    incr index
    if {$guard eq "ptap"} {
        lassign [dict get $ring metal] mx1 my1 mx2 my2
        hop::route::label_port vss 1 $index $mx1 $my1 [expr {$mx1 + 0.26}] [expr {$my1 + 0.26}]
    }

    # NETLIST
    set devices {}
    foreach slot $row device $names {
        switch $slot {
            A {set terminals {ca ba e vss}}
            B {set terminals {cb bb e vss}}
            D {set terminals {e e e vss}}
        }
        lappend devices [dict create name $device terminals $terminals \
            spice [dict get [hop::device::model_info $model] spice] params [list Nx $nx]]
    }
    set record [dict create kind pair model $model ports $ports devices $devices \
        extent $extent trans_boxes [trans_boxes $centres $trans] next_port [expr {$index + 1}] \
        rings [expr {$guard eq "ptap" ? [list $ring] : {}}]]
    return [hop::write_views $name $record]
}

proc hop::pair::trans_boxes {centres trans} {
    set boxes {}
    foreach x $centres {
        lappend boxes [hop::place::shift $trans $x 0]
    }
    return $boxes
}

proc hop::pair::draw_mos {model options} {
    hop::fail hop::pair "$model pairs are not drawn yet"
}
