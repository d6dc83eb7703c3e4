namespace eval hop::array {
    variable halves {e w n s ne sw ft}
}

# The layout of an array is not drawn yet, so a session that names the command stops here.
# Its netlist is written by hop::array::netlist.
proc hop::array {args} {
    hop::fail hop::array \
        "not written yet; the array's layout is not drawn, its netlist comes from hop::array::netlist"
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
    foreach option {-share -horizontal -vertical} {
        if {![string is list [string map {, " "} [dict get $options $option]]]} {
            hop::fail $command "option $option '[dict get $options $option]' is not a list of port names"
        }
    }
    foreach option {-cols -rows} {
        if {![dict exists $options $option]} {
            hop::fail $command "option $option must be given"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        hop::fail $command "'$cell' is not a cell name"
    }
    if {[llength $ports] == 0} {
        hop::fail $command "cell '$cell' has no ports"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        hop::fail $command "cell '$cell' names a port twice"
    }
    set columns [dict get $options -cols]
    set rows [dict get $options -rows]
    set name ${cell}_${columns}x$rows
    if {[dict exists $options -name]} {
        set name [dict get $options -name]
    }

    set shared [shared_ports $command $ports [dict get $options -share]]
    set rule [rules $command $ports [dict get $options -horizontal] [dict get $options -vertical] $shared]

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

    set lines [list [join [list .subckt $name {*}$tile_ports]]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set line [list xr${row}c$column]
            foreach port $ports {
                switch -- [dict get $rule $port] {
                    vertical   { lappend line ${port}_$column }
                    horizontal { lappend line ${port}_$row }
                    shared     { lappend line $port }
                    half       { lappend line [half_net $port $row $column $rows $columns $through] }
                }
            }
            lappend line $cell
            lappend lines [join $line " "]
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
