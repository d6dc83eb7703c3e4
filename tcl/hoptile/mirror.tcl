namespace eval hop::mirror {
    variable mos_gap 0.36        ;# Activ to Activ, as in a MOS pair
    variable strap_width 0.3
    variable strap_pitch 0.6
    variable row_limit 16        ;# devices a row under -centroid
}

proc hop::mirror {model args} {
    variable mirror::row_limit
    set spec {
        {-name     name     {}}
        {-w        length   {}}
        {-l        length   {}}
        {-ng       positive 1}
        {-ratio    ratio    {}}
        {-centroid flag     {}}
        {-dummies  count    0}
    }
    if {![hop::device::known $model] || [hop::device::kind $model] ni {nmos pmos}} {
        hop::fail hop::mirror "model '$model' is not a MOS device of the SG13_dev PCell library that hop::mirror draws (sg13_lv_nmos, sg13_lv_pmos)"
    }
    set options [hop::parse_options hop::mirror $spec $args]
    foreach option {-w -l} {
        if {![dict exists $options $option]} {
            hop::fail hop::mirror "option $option is required"
        }
    }
    if {![dict exists $options -ratio]} {
        dict set options -ratio {1 1}
    }
    lassign [dict get $options -ratio] input output
    set centroid [dict get $options -centroid]

    # Past 16 devices two rows grow long and thin, and a gradient's curvature along them no
    # longer cancels. Such a mirror needs more rows than this command draws.
    if {$centroid && $input + $output > $row_limit} {
        hop::fail hop::mirror "option -ratio '$input:$output' needs [expr {$input + $output}] devices a row under -centroid, more than the $row_limit that its two rows are drawn with"
    }

    set unit [mirror::unit_size [dict get $options -w] [dict get $options -ng] $centroid]
    hop::device::check_mos_size hop::mirror [dict get $options -w] [dict get $unit width] \
        [dict get $options -l] [dict get $unit fingers] [expr {$centroid ? " under -centroid" : ""}]
    if {![dict exists $options -name]} {
        dict set options -name [mirror::default_name $model $options]
    }
    return [mirror::draw $model $options $unit]
}

# UNITS
# Under -centroid a unit becomes two devices of half its width: an even finger count is shared
# between them, and an odd one is kept in each half at half the finger width.
proc hop::mirror::unit_size {width fingers centroid} {
    if {!$centroid} {
        return [dict create width $width fingers $fingers]
    }
    if {$fingers % 2 == 0} {
        return [dict create width [expr {$width / 2.0}] fingers [expr {$fingers / 2}]]
    }
    return [dict create width [expr {$width / 2.0}] fingers $fingers]
}

proc hop::mirror::default_name {model options} {
    lassign [dict get $options -ratio] input output
    set name [join [list mirror [hop::device::kind $model] \
        w[hop::device::size_tag [dict get $options -w]] l[hop::device::size_tag [dict get $options -l]] \
        ${input}to$output] _]
    if {[dict get $options -centroid]} {
        append name _centroid
    }
    return $name
}

# PLACEMENT
# Input devices (I) spread evenly among the output devices (O) of one row.
proc hop::mirror::row_pattern {input output} {
    set count [expr {$input + $output}]
    set row [lrepeat $count O]
    for {set index 0} {$index < $input} {incr index} {
        lset row [expr {round(($index + 0.5) * $count / double($input) - 0.5)}] I
    }
    return $row
}

# One row, or two rows under -centroid where the upper row is the lower one reversed. Each
# side is then point-symmetric about the middle of the array, so its centroid is the array's
# for any ratio, and the two halves of a unit sit in different rows.
proc hop::mirror::rows {input output centroid dummies} {
    if {$centroid} {
        set lower [row_pattern $input $output]
        set rows [list $lower [lreverse $lower]]
    } else {
        set rows [list [row_pattern $input $output]]
    }
    set ends [lrepeat $dummies D]
    return [lmap row $rows {concat $ends $row $ends}]
}

# DRAWING
# Rows stand on either side of one strap channel, the upper row upside down. Each row's
# gates meet on a Metal1 strap and reach the in strap on Metal3. Drains of the input devices
# go to the in strap too, so the mirror is diode-connected inside the cell, and the output
# drains reach an out strap of their own row. Sources drop on Metal2 to the tap ring, which
# ties them to the bulk. Dummies are one finger of the unit's width with every terminal on
# the ring's net.
proc hop::mirror::draw {model options unit} {
    variable mos_gap
    variable strap_width
    variable strap_pitch

    set name [dict get $options -name]
    lassign [dict get $options -ratio] input output
    set centroid [dict get $options -centroid]
    set dummies [dict get $options -dummies]
    set length [dict get $options -l]
    set kind [hop::device::kind $model]
    set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    set tap [expr {$kind eq "nmos" ? "ptap" : "ntap"}]
    set margin [expr {$kind eq "nmos" ? 0.5 : 0.8}]

    set fingers [dict get $unit fingers]
    set width [dict get $unit width]
    set finger_width [expr {$width / $fingers}]
    set variant [hop::device::generate $model [list w $width l $length ng $fingers]]
    set dummy [hop::device::generate $model [list w $finger_width l $length ng 1]]
    set contact [hop::device::generate_pcell via_stack poly_contact \
        "b_layer=GatPoly t_layer=Metal1 vn_columns=1 vn_rows=1"]
    set geometry [dict create]
    foreach cell [list $variant $dummy] {
        set info [hop::device::info $cell]
        lassign [dict get [dict get $info layers] 1/0] ax1 ay1 ax2 ay2
        dict set geometry $cell [dict create activ [list $ax1 $ay1 $ax2 $ay2] bbox [dict get $info bbox] \
            fingers [expr {$cell eq $variant ? $fingers : 1}] \
            finger_pitch [expr {($ax2 - $ax1 - 0.3) / ($cell eq $variant ? $fingers : 1)}]]
    }
    lassign [dict get $geometry $variant activ] - ay1 - ay2
    set gate_y [expr {$ay2 + 0.65}]
    set out_y [expr {$gate_y + $strap_pitch}]
    set in_y [expr {$out_y + $strap_pitch}]

    set rows [rows $input $output $centroid $dummies]
    # row origins and senses: the upper row's in strap falls on the lower row's
    set placements [list [list 0 1]]
    if {$centroid} {
        lappend placements [list [expr {2 * $in_y}] -1]
    }

    foreach cell [list $variant $dummy $contact] {
        hop::device::load $cell
    }
    hop::place::new_cell $name

    # DEVICES
    set count [dict create I 0 O 0 D 0]
    set devices {}
    set slots {}
    set columns {}
    set right 0
    foreach row $rows placement $placements {
        lassign $placement origin sense
        set row_index [expr {$sense > 0 ? 1 : 2}]
        set x 0
        foreach slot $row {
            set cell [expr {$slot eq "D" ? $dummy : $variant}]
            set shape [dict get $geometry $cell]
            lassign [dict get $shape activ] ax1 - ax2 -
            dict incr count $slot
            set device xm[string tolower $slot][dict get $count $slot]
            hop::place::instance $cell $device $x $origin [expr {$sense > 0 ? 0 : "v"}]
            hop::place::instance $contact ${device}_gate [expr {$x + $ax1 + 0.15}] \
                [expr {$origin + $sense * $gate_y}]
            hop::route::mos_gate $x $ax1 $ay2 [dict get $shape fingers] [dict get $shape finger_pitch] \
                $length $gate_y $origin $sense
            lappend slots [dict create name $device side $slot row $row_index \
                x [expr {$x + ($ax1 + $ax2) / 2.0}] y [expr {$origin + $sense * ($ay1 + $ay2) / 2.0}]]
            lappend columns [list $slot $x $shape $origin $sense]
            set terminals [dict get [dict create I {in in} O {out in} D [list $rail $rail]] $slot]
            lappend devices [dict create name $device terminals [list {*}$terminals $rail $rail] \
                spice [dict get [hop::device::model_info $model] spice] \
                params [list w [format %gu [expr {$slot eq "D" ? $finger_width : $width}]] \
                    l [format %gu $length] ng [dict get $shape fingers]]]
            set right [expr {max($right, $x + $ax2)}]
            set x [hop::place::snap [expr {$x + $ax2 - $ax1 + $mos_gap}]]
        }
    }

    # STRAPS
    # The out straps of the two rows meet on Metal2 past the row ends, under the in strap.
    set join_x [expr {$right - 0.15 + $strap_pitch + 0.3}]
    set strap_x2 [expr {$join_x + 0.15}]
    set straps [dict create in $in_y out1 $out_y]
    if {$centroid} {
        dict set straps out2 [expr {$in_y + $strap_pitch}]
        hop::route::via 2 $join_x $out_y
        hop::route::via 2 $join_x [dict get $straps out2]
        hop::route::wire 2 0.3 $join_x $out_y $join_x [dict get $straps out2]
    }
    dict for {strap y} $straps {
        hop::route::wire 3 $strap_width 0 $y $strap_x2 $y
    }

    # GATE STRAPS
    foreach row_sense {1 -1} {
        set contacts {}
        foreach column $columns {
            lassign $column slot x shape origin sense
            if {$slot eq "D" || $sense != $row_sense} continue
            lappend contacts [expr {$x + [lindex [dict get $shape activ] 0] + 0.15}]
            set y [expr {$origin + $sense * $gate_y}]
        }
        if {[llength $contacts] > 1} {
            hop::route::wire 1 0.3 [lindex $contacts 0] $y [lindex $contacts end] $y
        }
    }

    # EXTENT AND RING
    set boxes {}
    foreach column $columns {
        lassign $column slot x shape origin sense
        lassign [dict get $shape bbox] ox1 oy1 ox2 oy2
        lappend boxes [list [expr {$x + $ox1}] [expr {$origin + $sense * $oy1}] \
            [expr {$x + $ox2}] [expr {$origin + $sense * $oy2}]]
        lappend boxes [list $x [expr {$origin + $sense * $gate_y}] $x [expr {$origin + $sense * ($in_y + 0.15)}]]
    }
    lappend boxes [list $strap_x2 $in_y $strap_x2 $in_y]
    set extent [hop::place::union [lmap box $boxes {normal_box $box}]]
    set ring [hop::guardring::draw_ring $tap [hop::place::grow $extent $margin] \
        [hop::guardring::strip $tap] 1]
    if {$tap eq "ntap"} {
        hop::route::rect nwell {*}[dict get $ring outer]
    }
    lassign [dict get $ring inner] - ring_bottom - ring_top
    set half_strip [expr {[hop::guardring::strip $tap] / 2.0}]

    # COLUMNS
    # Source columns and every column of a dummy end on the ring's Metal1, the others on a strap.
    foreach column $columns {
        lassign $column slot x shape origin sense
        lassign [dict get $shape activ] ax1 - - -
        set ring_y [expr {$sense > 0 ? $ring_bottom - $half_strip : $ring_top + $half_strip}]
        set out_strap [expr {$sense > 0 ? [dict get $straps out1] : [dict get $straps out2]}]
        set column_count [dict get $shape fingers]
        for {set column_index 0} {$column_index <= $column_count} {incr column_index} {
            set cx [expr {$x + $ax1 + 0.15 + $column_index * [dict get $shape finger_pitch]}]
            if {$slot eq "D" || $column_index % 2 == 0} {
                set vy [expr {$origin + $sense * ($ay1 + 0.25)}]
                hop::route::via 1 $cx $vy
                hop::route::wire 2 0.3 $cx $vy $cx $ring_y
                hop::route::via 1 $cx $ring_y
            } else {
                set vy [expr {$origin + $sense * ($ay2 - 0.25)}]
                set target [expr {$slot eq "I" ? $in_y : $out_strap}]
                hop::route::via 1 $cx $vy
                hop::route::wire 2 0.3 $cx $vy $cx $target
                hop::route::via 2 $cx $target
            }
        }

        # GATE CONTACT
        set contact_x [expr {$x + $ax1 + 0.15}]
        set contact_y [expr {$origin + $sense * $gate_y}]
        hop::route::via 1 $contact_x $contact_y
        if {$slot eq "D"} {
            hop::route::wire 2 0.3 $contact_x $contact_y $contact_x [expr {$origin + $sense * ($ay1 + 0.25)}]
        } else {
            hop::route::wire 2 0.3 $contact_x $contact_y $contact_x $in_y
            hop::route::via 2 $contact_x $in_y
        }
    }

    # PORTS
    hop::route::label_port in 3 1 0 [expr {$in_y - 0.15}] 0.3 [expr {$in_y + 0.15}]
    hop::route::label_port out 3 2 0 [expr {$out_y - 0.15}] 0.3 [expr {$out_y + 0.15}]
    hop::guardring::label_ring $ring $rail 3

    set pins [dict create]
    dict for {strap y} $straps {
        dict set pins $strap [list 3 0 [expr {$y - $strap_width / 2.0}] $strap_x2 [expr {$y + $strap_width / 2.0}]]
    }
    set record [dict create kind mirror model $model ports [list in out $rail] devices $devices \
        pins $pins slots $slots extent [dict get $ring outer] trans_boxes {} next_port 4 rings [list $ring]]
    return [hop::write_views $name $record]
}

proc hop::mirror::normal_box {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
