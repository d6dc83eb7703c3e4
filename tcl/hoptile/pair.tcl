namespace eval hop::pair {
    variable hbt_gap 0.0      ;# extra space between HBT outlines, on top of abutment
    variable strap_width 0.3
    variable strap_pitch 0.6
    variable mos_gap 0.36     ;# Activ to Activ, so that neighbouring pSD regions just meet
}

proc hop::pair {model args} {
    set spec {
        {-name     name       {}}
        {-nx       positive   1}
        {-pattern  pattern    AB}
        {-dummies  count      0}
        {-guard    one-of:ptap|ntap|none none}
        {-w        length     {}}
        {-l        length     {}}
        {-ng       positive   1}
    }
    if {![hop::device::known $model] || [hop::device::kind $model] ni {hbt nmos pmos}} {
        hop::fail hop::pair "model '$model' is not a device of the SG13_dev PCell library that hop::pair draws (npn13G2, sg13_lv_nmos, sg13_lv_pmos)"
    }
    set options [hop::parse_options hop::pair $spec $args]
    if {![dict exists $options -name]} {
        hop::fail hop::pair "option -name is required"
    }
    set kind [hop::device::kind $model]
    set guard [dict get $options -guard]
    if {$kind eq "hbt"} {
        foreach option {-w -l -ng} {
            if {[lsearch -exact $args $option] >= 0} {
                hop::fail hop::pair "option $option does not apply to $model, whose size is set by -nx"
            }
        }
        if {[dict get $options -nx] > 10} {
            hop::fail hop::pair "option -nx '[dict get $options -nx]' is above the PCell's limit of 10 emitters"
        }
        if {$guard eq "ntap"} {
            hop::fail hop::pair "option -guard 'ntap' does not tie the substrate of $model; use ptap, and hop::guardring for an ntap ring"
        }
        return [pair::draw_hbt $model $options]
    }
    if {[lsearch -exact $args -nx] >= 0} {
        hop::fail hop::pair "option -nx applies to npn13G2 only"
    }
    foreach option {-w -l} {
        if {![dict exists $options $option]} {
            hop::fail hop::pair "option $option is required for $model"
        }
    }
    hop::device::check_mos_size hop::pair [dict get $options -w] [dict get $options -w] \
        [dict get $options -l] [dict get $options -ng]
    set bulk_tap [expr {$kind eq "nmos" ? "ptap" : "ntap"}]
    if {$guard ni [list none $bulk_tap]} {
        hop::fail hop::pair "option -guard '$guard' does not tie the bulk of $model; use $bulk_tap"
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

# The netlist's devices in row order, with the terminals of side A, side B and a dummy.
proc hop::pair::device_list {model row names params side_a side_b dummy} {
    set terminals [dict create A $side_a B $side_b D $dummy]
    set spice [dict get [hop::device::model_info $model] spice]
    set devices {}
    foreach slot $row device $names {
        lappend devices [dict create name $device terminals [dict get $terminals $slot] \
            spice $spice params $params]
    }
    return $devices
}

# Straps sit clear of the pair's own ptap ring and of an ntap ring added around it later,
# so the rings can be closed under them.
proc hop::pair::strap_clearance {} {
    return [expr {[hop::guardring::strip ptap] + $hop::guardring::spacing \
        + [hop::guardring::strip ntap] + $hop::guardring::spacing}]
}

# HBT PAIR
proc hop::pair::draw_hbt {model options} {
    variable hbt_gap
    variable strap_width
    variable strap_pitch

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
    set strap_top [expr {$ring_inner_top + [strap_clearance] + $strap_width / 2.0}]
    set strap_bottom [expr {$ring_inner_bottom - [strap_clearance] - $strap_width / 2.0}]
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
    set tie_left [expr {$bx1 - 0.45}]
    set tie_right [expr {$bx2 + 0.45}]
    set strap_x1 [expr {[lindex $centres 0] + ($dummies > 0 ? $tie_left - 0.15 : [lindex $emitter_metal 0])}]
    set strap_x2 [expr {[lindex $centres end] + ($dummies > 0 ? $tie_right + 0.15 : [lindex $emitter_metal 2])}]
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
        if {$sense < 0} {
            set tie_x [expr {$x + $tie_left}]
            hop::route::rect metal1 [expr {$x + $cx1}] $cy1 $tie_x $cy2
            hop::route::rect metal1 [expr {$x + $bx1}] $by1 $tie_x $by2
        } else {
            set tie_x [expr {$x + $tie_right}]
            hop::route::rect metal1 [expr {$x + $cx2}] $cy1 $tie_x $cy2
            hop::route::rect metal1 [expr {$x + $bx2}] $by1 $tie_x $by2
        }
        hop::route::rect metal1 [expr {$tie_x - 0.15}] $by1 [expr {$tie_x + 0.15}] $cy2
        hop::route::via 1 $tie_x 0
    }

    # SUBSTRATE RING
    set extent [list $row_x1 $oy1 $row_x2 $oy2]
    if {$guard eq "ptap"} {
        set inner [hop::place::grow $extent 0.02]
        set ring [hop::guardring::draw_ring ptap $inner [hop::guardring::strip ptap] 1]
        set extent [dict get $ring outer]
    }

    # PORTS
    # Each strap's metal and box are kept in the record, so a block can route to its ends.
    set ports {ca cb ba bb e vss}
    set pins [dict create e [list 2 $strap_x1 -0.3 $strap_x2 0.3]]
    set index 1
    foreach strap {ca cb ba bb} {
        set y [dict get $strap_y $strap]
        dict set pins $strap [list 3 [expr {$first_x - 0.15}] [expr {$y - 0.15}] \
            [expr {$last_x + 0.15}] [expr {$y + 0.15}]]
        hop::route::label_port $strap 3 $index [expr {$first_x - 0.15}] [expr {$y - 0.15}] \
            [expr {$first_x + 0.15}] [expr {$y + 0.15}]
        incr index
    }
    hop::route::label_port e 2 $index [expr {$first_x - 0.3}] -0.3 [expr {$first_x + 0.3}] 0.3
    incr index
    if {$guard eq "ptap"} {
        hop::guardring::label_ring $ring vss $index
    }

    # NETLIST
    set devices [device_list $model $row $names [list Nx $nx] \
        {ca ba e vss} {cb bb e vss} {e e e vss}]
    set record [dict create kind pair model $model ports $ports devices $devices pins $pins \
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

# MOS PAIR
# Devices stand in a row without shared diffusion. Source columns leave downwards to the
# source strap, drain columns and the gate contact upwards to their side's straps.
proc hop::pair::draw_mos {model options} {
    variable strap_width
    variable strap_pitch
    variable mos_gap

    set name [dict get $options -name]
    set pattern [dict get $options -pattern]
    set dummies [dict get $options -dummies]
    set guard [dict get $options -guard]
    set width [dict get $options -w]
    set length [dict get $options -l]
    set fingers [dict get $options -ng]
    set kind [hop::device::kind $model]
    set bulk [expr {$kind eq "nmos" ? "vss" : "vdd"}]

    set params [list w $width l $length ng $fingers]
    set variant [hop::device::generate $model $params]
    set contact [hop::device::generate_pcell via_stack poly_contact \
        "b_layer=GatPoly t_layer=Metal1 vn_columns=1 vn_rows=1"]
    set info [hop::device::info $variant]
    set layers [dict get $info layers]
    lassign [dict get $layers 1/0] ax1 ay1 ax2 ay2
    lassign [dict get $info bbox] ox1 oy1 ox2 oy2
    set finger_pitch [expr {($ax2 - $ax1 - 0.3) / $fingers}]
    set gate_y [expr {$ay2 + 0.65}]
    set pitch [hop::place::snap [expr {$ax2 - $ax1 + $mos_gap}]]

    set row [slots $pattern $dummies]
    set names [device_names $row m]
    set count [llength $row]

    # device extent with the gate strap, and the straps outside any rings
    set top [expr {max($oy2, $gate_y + 0.15)}]
    set margin [expr {$kind eq "nmos" ? 0.5 : 0.8}]
    set strap_top [expr {$top + $margin + [strap_clearance] + $strap_width / 2.0}]
    set strap_bottom [expr {$oy1 - $margin - [strap_clearance] - $strap_width / 2.0}]
    set strap_y [dict create da $strap_top db [expr {$strap_top + $strap_pitch}] \
        ga [expr {$strap_top + 2 * $strap_pitch}] gb [expr {$strap_top + 3 * $strap_pitch}] \
        s $strap_bottom]

    hop::device::load $variant
    hop::device::load $contact
    hop::place::new_cell $name

    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch}]
        lappend centres $x
        hop::place::instance $variant [lindex $names $index] $x 0
        hop::place::instance $contact [lindex $names $index]_gate [expr {$x + $ax1 + 0.15}] $gate_y
    }
    set first_x [lindex $centres 0]
    set last_x [expr {[lindex $centres end] + $ax2 - $ax1}]

    foreach slot $row x $centres {
        # GATE
        hop::route::mos_gate $x $ax1 $ay2 $fingers $finger_pitch $length $gate_y
        set contact_x [expr {$x + $ax1 + 0.15}]

        # COLUMNS
        for {set column 0} {$column <= $fingers} {incr column} {
            set cx [expr {$x + $ax1 + 0.15 + $column * $finger_pitch}]
            if {$slot eq "D" || $column % 2 == 0} {
                set vy [expr {$ay1 + 0.25}]
                hop::route::via 1 $cx $vy
                hop::route::wire 2 0.3 $cx [expr {$vy + 0.15}] $cx [dict get $strap_y s]
                hop::route::via 2 $cx [dict get $strap_y s]
            } else {
                set side [string tolower $slot]
                set vy [expr {$ay2 - 0.25}]
                hop::route::via 1 $cx $vy
                hop::route::wire 2 0.3 $cx [expr {$vy - 0.15}] $cx [dict get $strap_y d$side]
                hop::route::via 2 $cx [dict get $strap_y d$side]
            }
        }

        # GATE CONTACT
        hop::route::via 1 $contact_x $gate_y
        if {$slot eq "D"} {
            hop::route::wire 2 0.3 $contact_x $gate_y $contact_x [expr {$ay1 + 0.25}]
        } else {
            set side [string tolower $slot]
            hop::route::wire 2 0.3 $contact_x $gate_y $contact_x [dict get $strap_y g$side]
            hop::route::via 2 $contact_x [dict get $strap_y g$side]
        }
    }
    set strap_x1 [expr {$first_x + $ax1}]
    set strap_x2 $last_x
    foreach strap {da db ga gb s} {
        hop::route::wire 3 $strap_width $strap_x1 [dict get $strap_y $strap] $strap_x2 [dict get $strap_y $strap]
    }

    # BULK RING
    # A pmos row and its ring share one NWell, painted over both.
    set extent [list [expr {$first_x + $ox1}] $oy1 [expr {[lindex $centres end] + $ox2}] $top]
    set rings {}
    if {$guard ne "none"} {
        set ring [hop::guardring::draw_ring $guard [hop::place::grow $extent $margin] \
            [hop::guardring::strip $guard] 1]
        if {$guard eq "ntap"} {
            hop::route::rect nwell {*}[dict get $ring outer]
        }
        set extent [dict get $ring outer]
        lappend rings $ring
    } elseif {$kind eq "pmos"} {
        hop::route::rect nwell {*}[hop::place::grow $extent 0.31]
    }

    # PORTS
    set ports [list da db ga gb s $bulk]
    set index 1
    foreach strap {da db ga gb s} {
        set y [dict get $strap_y $strap]
        hop::route::label_port $strap 3 $index $strap_x1 [expr {$y - 0.15}] [expr {$strap_x1 + 0.3}] [expr {$y + 0.15}]
        incr index
    }
    if {$rings ne ""} {
        hop::guardring::label_ring $ring $bulk $index
    }

    # NETLIST
    set size [list w [format %gu $width] l [format %gu $length] ng $fingers]
    set devices [device_list $model $row $names $size \
        [list da ga s $bulk] [list db gb s $bulk] [list s s s $bulk]]
    set record [dict create kind pair model $model ports $ports devices $devices \
        extent $extent trans_boxes {} next_port [expr {$index + 1}] rings $rings]
    return [hop::write_views $name $record]
}
