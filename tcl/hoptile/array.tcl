namespace eval hop::array {
    variable halves {e w n s ne sw ft}
    # Magic's contact types that carry each metal
    variable connected {
        metal1 {via1} metal2 {via1 via2} metal3 {via2 via3} metal4 {via3 via4}
        metal5 {via4 via5} metal6 {via5 via6} metal7 {via6}
    }
}

# LAYOUT
# The cell is placed on the pitch of its bounding box, never turned, and its labels on the
# edges say how each port continues: a row line from the west edge, a column line from the
# south edge, a shared net from both, and the halves against their partners. A cell made in
# this session is taken as drawn; any other is made first with make.
proc hop::array {cell args} {
    set command hop::array
    set options [hop::parse_options $command {
        {-cols positive {}}
        {-rows positive {}}
        {-abut flag {}}
        {-share text {}}
        {-name name {}}
    } $args]
    lassign [array::size_and_name $command $cell $options] columns rows name
    if {![dict get $options -abut]} {
        hop::fail $command "option -abut must be given; cells are placed by abutment only"
    }
    set options [dict merge {-share {}} $options]
    array::port_lists $command $options {-share}
    set share [dict get $options -share]
    if {$name eq $cell} {
        hop::fail $command "option -name '$name' is the cell's own name"
    }

    lassign [array::views $command $cell] mag ports
    set drawn [array::read_mag $command $mag]
    set edges [array::edge_labels $command $cell $drawn $ports]
    set shared [array::shared_ports $command $ports $share]
    lassign [array::lines $command $drawn $edges $ports $shared] horizontal vertical
    array::check_halves $command $edges $ports
    set plan [array::plan $command $cell $ports $columns $rows $name $horizontal $vertical $shared]
    return [array::draw $cell $drawn $edges $plan]
}

# Each option of NAMES must be a list of port names, by spaces or commas.
proc hop::array::port_lists {command options names} {
    foreach option $names {
        if {![string is list [string map {, " "} [dict get $options $option]]]} {
            hop::fail $command "option $option '[dict get $options $option]' is not a list of port names"
        }
    }
}

# The array's columns, rows and name. Without -name it is tile_CxR.
proc hop::array::size_and_name {command cell options} {
    foreach option {-cols -rows} {
        if {![dict exists $options $option]} {
            hop::fail $command "option $option must be given"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        hop::fail $command "'$cell' is not a cell name"
    }
    set columns [dict get $options -cols]
    set rows [dict get $options -rows]
    set name tile_${columns}x$rows
    if {[dict exists $options -name]} {
        set name [dict get $options -name]
    }
    return [list $columns $rows $name]
}

# The cell's layout and its ports in the order of its subcircuit.
proc hop::array::views {command cell} {
    if {![dict exists $hop::cells $cell] && [hop::build_dir] eq $hop::build} {
        if {[catch {exec make -C $hop::root build/gds/$cell.gds 2>@1} output]} {
            if {[regexp {No rule to make target} $output]} {
                hop::fail $command "cell '$cell' has no layout: no command made it in this session and make has no rule for build/gds/$cell.gds"
            }
            set tail [join [lrange [split [string trim $output] \n] end-9 end] \n]
            hop::fail $command "make build/gds/$cell.gds failed:\n$tail"
        }
    }
    set mag [hop::build_dir mag $cell.mag]
    set spice [hop::build_dir spice $cell.spice]
    foreach path [list $mag $spice] {
        if {![file exists $path]} {
            hop::fail $command "cell '$cell' has no layout: [file tail $path] is not in [file dirname $path]"
        }
    }
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*?)\\s*\$" [hop::read_file $spice] -> ports]} {
        hop::fail $command "$spice has no .subckt $cell line"
    }
    return [list $mag $ports]
}

# The cell's own paint and labels, in um, from its .mag: {scale rects {layer boxes} labels
# {{layer box text} ...} bbox}. Instances count only for the bounding box, which Magic gives.
proc hop::array::read_mag {command path} {
    set scale 0.01
    set layer {}
    set rects [dict create]
    set labels {}
    foreach line [split [hop::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $fields 0] {
            magscale {
                lassign $fields - numerator denominator
                set scale [expr {0.01 * $numerator / double($denominator)}]
            }
            << {
                set layer [lindex $fields 1]
            }
            rect {
                if {$layer in {checkpaint labels}} continue
                dict lappend rects $layer [lmap value [lrange $fields 1 4] {expr {$value * $scale}}]
            }
            rlabel -
            flabel {
                set at [expr {[lindex $fields 2] eq "s" ? 3 : 2}]
                set box [lmap value [lrange $fields $at [expr {$at + 3}]] {expr {$value * $scale}}]
                lappend labels [list [lindex $fields 1] $box [lindex $fields end]]
            }
        }
    }
    # Magic reads subcells when it needs them, so their folders stay on the search path.
    set cell [file rootname [file tail $path]]
    foreach folder [list [file dirname $path] [hop::build_dir devices]] {
        if {$folder ni [path search]} {
            addpath $folder
        }
    }
    load $cell -silent
    select top cell
    set bbox [box values]
    select clear
    lassign $bbox x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        hop::fail $command "cell '$cell' has an empty layout"
    }
    return [dict create rects $rects labels $labels bbox $bbox]
}

# Each port's labels with the edges they touch: {port {{layer box sides} ...}}.
proc hop::array::edge_labels {command cell drawn ports} {
    lassign [dict get $drawn bbox] x1 y1 x2 y2
    set near 0.0025
    set edges [dict create]
    foreach port $ports {
        dict set edges $port {}
    }
    foreach label [dict get $drawn labels] {
        lassign $label layer box text
        if {![dict exists $edges $text]} continue
        lassign $box a1 b1 a2 b2
        set sides {}
        if {abs($a1 - $x1) < $near} {lappend sides west}
        if {abs($a2 - $x2) < $near} {lappend sides east}
        if {abs($b1 - $y1) < $near} {lappend sides south}
        if {abs($b2 - $y2) < $near} {lappend sides north}
        dict lappend edges $text [list $layer $box $sides]
    }
    return $edges
}

# The labels of PORT on SIDE.
proc hop::array::on_side {edges port side} {
    set found {}
    foreach label [dict get $edges $port] {
        if {$side in [lindex $label 2]} {
            lappend found $label
        }
    }
    return $found
}

# Whether the cell's paint on LAYER covers the edge opposite a label on SIDE over the label's
# span, so that the same line of the next cell meets it.
proc hop::array::reaches {drawn layer box side} {
    variable connected
    lassign [dict get $drawn bbox] x1 y1 x2 y2
    lassign $box a1 b1 a2 b2
    set layers [list $layer]
    if {[dict exists $connected $layer]} {
        lappend layers {*}[dict get $connected $layer]
    }
    set spans {}
    foreach type $layers {
        if {![dict exists $drawn rects $type]} continue
        foreach rect [dict get $drawn rects $type] {
            lassign $rect r1 s1 r2 s2
            switch -- $side {
                west {set hit [expr {$r2 > $x2 - 0.0025 && $r1 < $x2}]; set span [list $s1 $s2]}
                south {set hit [expr {$s2 > $y2 - 0.0025 && $s1 < $y2}]; set span [list $r1 $r2]}
            }
            if {$hit} {
                lappend spans $span
            }
        }
    }
    lassign [expr {$side eq "west" ? [list $b1 $b2] : [list $a1 $a2]}] from to
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {$low > $from + 0.0025} break
        set from [expr {max($from, $high)}]
    }
    return [expr {$from >= $to - 0.0025}]
}

# Row and column lines from the edges that each port's labels touch. A shared net needs a
# label on the west and on the south edge, each reaching across the cell.
proc hop::array::lines {command drawn edges ports shared} {
    variable halves
    set horizontal {}
    set vertical {}
    foreach port $ports {
        if {$port in $halves} continue
        set west [on_side $edges $port west]
        set south [on_side $edges $port south]
        if {$port in $shared} {
            set kinds {row column}
        } elseif {[llength $west] && [llength $south]} {
            hop::fail $command "port '$port' is labelled on both the west and the south edge; only a shared net may be both a row and a column line"
        } elseif {[llength $west]} {
            set kinds row
            lappend horizontal $port
        } elseif {[llength $south]} {
            set kinds column
            lappend vertical $port
        } else {
            hop::fail $command "port '$port' is labelled on neither the west nor the south edge, so the array cannot reach it"
        }
        foreach kind $kinds {
            lassign [dict get {row {west east} column {south north}} $kind] side opposite
            set labels [on_side $edges $port $side]
            if {![llength $labels]} {
                hop::fail $command "shared net '$port' is not labelled on the $side edge"
            }
            set through 0
            foreach label $labels {
                lassign $label layer box
                if {[reaches $drawn $layer $box $side]} {
                    set through 1
                }
            }
            if {!$through} {
                lassign [lindex $labels 0] layer box
                hop::fail $command "$kind line '$port' ([lindex $labels 0 0] at [join [lmap v $box {format %.3f $v}] { }] on the $side edge) does not reach the $opposite edge on that layer"
            }
        }
    }
    return [list $horizontal $vertical]
}

# Each half must meet its partner on the opposite edge: the same layer over the same span.
proc hop::array::check_halves {command edges ports} {
    foreach {half side partner other axis} {
        e east w west y
        n north s south x
        ne north ft south x
        ft east sw west y
    } {
        if {$half ni $ports && $partner ni $ports} continue
        foreach {port edge} [list $half $side $partner $other] {
            if {$port ni $ports} {
                hop::fail $command "half connection '[expr {$port eq $half ? $partner : $half}]' has no partner '$port' in the cell"
            }
            if {![llength [on_side $edges $port $edge]]} {
                hop::fail $command "half connection '$port' is not labelled on the $edge edge"
            }
        }
        lassign [lindex [on_side $edges $half $side] 0] layer box
        lassign [lindex [on_side $edges $partner $other] 0] partner_layer partner_box
        set index [expr {$axis eq "y" ? 1 : 0}]
        set span [list [lindex $box $index] [lindex $box [expr {$index + 2}]]]
        set partner_span [list [lindex $partner_box $index] [lindex $partner_box [expr {$index + 2}]]]
        set apart [expr {max(abs([lindex $span 0] - [lindex $partner_span 0]), abs([lindex $span 1] - [lindex $partner_span 1]))}]
        if {$layer ne $partner_layer || $apart > 0.0025} {
            set where [list [format "%s %.3f to %.3f" $axis {*}$span] [format "%s %.3f to %.3f" $axis {*}$partner_span]]
            hop::fail $command "half connections '$half' and '$partner' do not line up: '$half' on $layer at [lindex $where 0] of the $side edge, '$partner' on $partner_layer at [lindex $where 1] of the $other edge"
        }
    }
}

# The array cell: the instances on the pitch, and a label for each of its ports at the first
# cell that reaches that edge.
proc hop::array::draw {cell drawn edges plan} {
    lassign [dict get $drawn bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set name [dict get $plan name]
    set rules [dict get $plan rules]

    load $cell -silent
    hop::place::new_cell $name
    foreach instance [dict get $plan instances] {
        lassign $instance label row column
        hop::place::instance $cell $label [hop::place::snap [expr {$column * $width - $x1}]] \
            [hop::place::snap [expr {$row * $height - $y1}]]
    }

    set index 0
    foreach port [dict get $plan ports] {
        if {[regexp {^(.*)_([0-9]+)$} $port -> base number] && [dict exists $rules $base]
                && [dict get $rules $base] in {horizontal vertical}} {
            set horizontal [expr {[dict get $rules $base] eq "horizontal"}]
            lassign [lindex [on_side $edges $base [expr {$horizontal ? "west" : "south"}]] 0] layer box
            lassign $box a1 b1 a2 b2
            set dx [expr {$horizontal ? 0 : $number * $width}]
            set dy [expr {$horizontal ? $number * $height : 0}]
        } else {
            lassign [lindex [dict get $edges $port] 0] layer box
            lassign $box a1 b1 a2 b2
            set dx 0
            set dy 0
        }
        box [hop::route::fmt [expr {$a1 - $x1 + $dx}]] [hop::route::fmt [expr {$b1 - $y1 + $dy}]] \
            [hop::route::fmt [expr {$a2 - $x1 + $dx}]] [hop::route::fmt [expr {$b2 - $y1 + $dy}]]
        label $port c $layer
        port make [incr index]
        select clear
    }

    set devices [lmap instance [dict get $plan instances] {
        lassign $instance label row column nets
        dict create name $label terminals $nets spice $cell params {}
    }]
    set record [dict create kind array ports [dict get $plan ports] devices $devices \
        extent [list 0 0 [expr {[dict get $plan columns] * $width}] [expr {[dict get $plan rows] * $height}]] \
        trans_boxes {} next_port [incr index] rings {} pins {} cell $cell]
    return [hop::write_views $name $record]
}

# SHARED NETS
# The user types the list as vdd,gnd or as a Tcl list. gnd stands for the cell's vss unless
# the cell has a port of that name.
proc hop::array::shared_ports {command ports share} {
    set shared {}
    foreach name [string map {, " "} $share] {
        set port $name
        if {$name eq "gnd" && "gnd" ni $ports && "vss" in $ports} {
            set port vss
        }
        if {$port ni $ports} {
            hop::fail $command "shared net '$name' is not a port of the cell"
        }
        if {$port ni $shared} {
            lappend shared $port
        }
    }
    return $shared
}

# PORT RULES
proc hop::array::rules {command ports horizontal vertical shared} {
    variable halves
    set rule [dict create]
    foreach {kind names} [list horizontal $horizontal vertical $vertical shared $shared] {
        foreach port $names {
            if {$port ni $ports} {
                hop::fail $command "$kind line '$port' is not a port of the cell"
            }
            if {$port in $halves} {
                hop::fail $command "port '$port' is a half connection and cannot be a $kind line"
            }
            if {[dict exists $rule $port] && [dict get $rule $port] ne $kind} {
                hop::fail $command "port '$port' is given as both a [dict get $rule $port] and a $kind line"
            }
            dict set rule $port $kind
        }
    }
    foreach port $ports {
        if {$port in $halves} {
            dict set rule $port half
        } elseif {![dict exists $rule $port]} {
            hop::fail $command \
                "port '$port' of the cell has no rule (a half connection, horizontal, vertical or shared)"
        }
    }
    return $rule
}

# HALF CONNECTIONS
# The net on half PORT of the cell in ROW and COLUMN. A connection is named after the cell to
# its south or west, and a half with no neighbour is left open on a net of its own.
proc hop::array::half_net {port row column rows columns through} {
    set here r${row}c${column}
    set open ${here}_$port
    set top [expr {$row == $rows - 1}]
    set right [expr {$column == $columns - 1}]
    switch -- $port {
        e  { return [expr {$right ? $open : "h_$here"}] }
        w  { return [expr {$column == 0 ? $open : "h_r${row}c[expr {$column - 1}]"}] }
        n  { return [expr {$top ? $open : "v_$here"}] }
        s  { return [expr {$row == 0 ? $open : "v_r[expr {$row - 1}]c$column"}] }
        ne { return [expr {$top || !$through ? $open : "d_$here"}] }
        ft { return [expr {$row == 0 ? $open : "d_r[expr {$row - 1}]c$column"}] }
        sw {
            if {$row == 0 || $column == 0 || !$through} {
                return $open
            }
            return "d_r[expr {$row - 1}]c[expr {$column - 1}]"
        }
    }
}

# PLAN
# The array's ports and each instance's nets, which the layout and the netlist share.
proc hop::array::plan {command cell ports columns rows name horizontal vertical shared} {
    if {[llength $ports] == 0} {
        hop::fail $command "cell '$cell' has no ports"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        hop::fail $command "cell '$cell' names a port twice"
    }
    set rule [rules $command $ports $horizontal $vertical $shared]

    # The diagonal reaches the north-east cell through the north cell's feed-through only.
    set through [expr {"ft" in $ports}]

    set tile_ports {}
    foreach kind {vertical horizontal} count [list $columns $rows] {
        foreach port $ports {
            if {[dict get $rule $port] ne $kind} continue
            for {set index 0} {$index < $count} {incr index} {
                lappend tile_ports ${port}_$index
            }
        }
    }
    foreach port $ports {
        if {[dict get $rule $port] eq "shared"} {
            lappend tile_ports $port
        }
    }

    set instances {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set nets {}
            foreach port $ports {
                switch -- [dict get $rule $port] {
                    vertical   { lappend nets ${port}_$column }
                    horizontal { lappend nets ${port}_$row }
                    shared     { lappend nets $port }
                    half       { lappend nets [half_net $port $row $column $rows $columns $through] }
                }
            }
            lappend instances [list xr${row}c$column $row $column $nets]
        }
    }
    return [dict create name $name ports $tile_ports instances $instances rules $rule \
        columns $columns rows $rows]
}

# NETLIST
proc hop::array::netlist {cell ports args} {
    set command hop::array::netlist
    set options [hop::parse_options $command {
        {-cols positive {}}
        {-rows positive {}}
        {-share text {}}
        {-horizontal text {}}
        {-vertical text {}}
        {-name name {}}
    } $args]
    set options [dict merge {-share {} -horizontal {} -vertical {}} $options]
    port_lists $command $options {-share -horizontal -vertical}
    lassign [size_and_name $command $cell $options] columns rows name
    set shared [shared_ports $command $ports [dict get $options -share]]
    set plan [plan $command $cell $ports $columns $rows $name \
        [dict get $options -horizontal] [dict get $options -vertical] $shared]

    set lines [list [join [list .subckt $name {*}[dict get $plan ports]]]]
    foreach instance [dict get $plan instances] {
        lassign $instance label row column nets
        lappend lines [join [list $label {*}$nets $cell] " "]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
