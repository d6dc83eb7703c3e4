namespace eval hop::guardring {
    variable width {ptap 0.6 ntap 1.0}   ;# an ntap1 narrower than 1 um fails NBL.a
    variable spacing 0.62                ;# to the enclosed cell's outermost base layer
    variable trans_spacing 1.21          ;# npnG2.d, TRANS to NWell and nBuLay
    variable gap 2.0                     ;# opening of a ring that is not closed
}

proc hop::guardring::strip {type} {
    variable width
    return [dict get $width $type]
}

proc hop::guardring {args} {
    set spec {
        {-around name {}}
        {-type   one-of:ptap|ntap {}}
        {-net    name {}}
        {-closed flag {}}
    }
    set options [hop::parse_options hop::guardring $spec $args]
    foreach option {-around -type} {
        if {![dict exists $options $option]} {
            hop::fail hop::guardring "option $option is required"
        }
    }
    set cell [dict get $options -around]
    set type [dict get $options -type]
    set record [hop::record hop::guardring $cell]
    set net [expr {[dict exists $options -net] ? [dict get $options -net] : ($type eq "ptap" ? "vss" : "vdd")}]
    # every ptap ties the one substrate, so a second ptap ring on vss is the same port
    if {$net in [dict get $record ports] && !($type eq "ptap" && $net eq "vss")} {
        hop::fail hop::guardring "cell '$cell' already has a port '$net'; name the ring's net with -net"
    }
    return [guardring::add $cell $record $type $net [dict get $options -closed]]
}

proc hop::guardring::add {cell record type net closed} {
    variable spacing
    variable trans_spacing

    set extent [dict get $record extent]
    set inner [hop::place::grow $extent $spacing]
    if {$type eq "ntap"} {
        # NWell reaches 0.24 um past the tap's Activ, and must keep off every TRANS
        set inner [hop::place::grow $inner 0.24]
        foreach trans [dict get $record trans_boxes] {
            set inner [hop::place::union [list $inner [hop::place::grow $trans [expr {$trans_spacing + 0.24}]]]]
        }
    }

    load $cell -silent
    set ring [draw_ring $type $inner [strip $type] $closed]
    set index [dict get $record next_port]
    label_ring $ring $net $index

    if {$net ni [dict get $record ports]} {
        dict lappend record ports $net
    }
    dict set record next_port [expr {$index + 1}]
    dict set record extent [dict get $ring outer]
    dict lappend record rings $ring
    return [hop::write_views $cell $record]
}

# The ring's net is labelled on its Metal1 at the lower left corner.
proc hop::guardring::label_ring {ring net index} {
    lassign [dict get $ring metal] x1 y1
    hop::route::label_port $net 1 $index $x1 $y1 [expr {$x1 + 0.26}] [expr {$y1 + 0.26}]
}

# TAP RING
# Four strips of the kit's ptap1 or ntap1 whose Activ abuts at the corners, under a Metal1
# loop painted over them, because the strips' own Metal1 stops short of their ends.
# INNER is the box that the ring's Activ encloses.
proc hop::guardring::draw_ring {type inner strip closed} {
    variable gap
    lassign $inner x1 y1 x2 y2
    set x1 [hop::place::snap $x1]
    set y1 [hop::place::snap $y1]
    set x2 [hop::place::snap $x2]
    set y2 [hop::place::snap $y2]
    set outer_x1 [expr {$x1 - $strip}]
    set outer_y1 [expr {$y1 - $strip}]
    set outer_x2 [expr {$x2 + $strip}]
    set outer_y2 [expr {$y2 + $strip}]
    set length [expr {$outer_x2 - $outer_x1}]
    set height [expr {$y2 - $y1}]
    set model [expr {$type eq "ptap" ? "ptap1" : "ntap1"}]
    set inset [expr {$type eq "ptap" ? 0.17 : 0.08}]

    if {$closed} {
        set across [hop::device::generate $model [list w $length l $strip]]
        set pieces [list [list $across $outer_x1 $outer_y1] [list $across $outer_x1 $y2]]
    } else {
        # the opening is in the middle of the top side
        set half [hop::place::snap [expr {($length - $gap) / 2.0}]]
        set across [hop::device::generate $model [list w $length l $strip]]
        set piece [hop::device::generate $model [list w $half l $strip]]
        set pieces [list [list $across $outer_x1 $outer_y1] [list $piece $outer_x1 $y2] \
            [list $piece [expr {$outer_x2 - $half}] $y2]]
    }
    set side [hop::device::generate $model [list w $strip l $height]]
    lappend pieces [list $side $outer_x1 $y1] [list $side $x2 $y1]

    set edit [cellname list self]
    foreach piece $pieces {
        hop::device::load [lindex $piece 0]
    }
    load $edit -silent
    set number 0
    foreach piece $pieces {
        lassign $piece variant x y
        hop::place::instance $variant ${type}_ring[incr number] $x $y
    }

    # Metal1 loop
    set mx1 [expr {$outer_x1 + $inset}]
    set my1 [expr {$outer_y1 + $inset}]
    set mx2 [expr {$outer_x2 - $inset}]
    set my2 [expr {$outer_y2 - $inset}]
    set band [expr {$strip - 2 * $inset}]
    hop::route::rect metal1 $mx1 $my1 $mx2 [expr {$my1 + $band}]
    hop::route::rect metal1 $mx1 $my1 [expr {$mx1 + $band}] $my2
    hop::route::rect metal1 [expr {$mx2 - $band}] $my1 $mx2 $my2
    if {$closed} {
        hop::route::rect metal1 $mx1 [expr {$my2 - $band}] $mx2 $my2
    } else {
        hop::route::rect metal1 $mx1 [expr {$my2 - $band}] [expr {$outer_x1 + $half - $inset}] $my2
        hop::route::rect metal1 [expr {$outer_x2 - $half + $inset}] [expr {$my2 - $band}] $mx2 $my2
    }

    set margin [expr {$type eq "ptap" ? 0.03 : 0.24}]
    return [dict create type $type closed $closed inner [list $x1 $y1 $x2 $y2] \
        outer [hop::place::grow [list $outer_x1 $outer_y1 $outer_x2 $outer_y2] $margin] \
        metal [list $mx1 $my1 $mx2 $my2] band $band]
}
