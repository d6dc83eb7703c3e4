namespace eval hop::rows {
    variable gap 0.36            ;# Activ to Activ in a row, so that pSD regions of neighbours meet
    variable track_pitch 0.6
    variable spine_pitch 0.6
    variable row_space 0.6
    variable well_space 1.2      ;# between rows of different kinds, for the NWell edge
    variable strip_gap 1.0       ;# device Activ to the tap strip below it
    variable strap_y 0.25        ;# in-row Metal2 straps, on the lower vias
}

# A cell of MOS devices in rows, each device exactly as a subcircuit of NETLIST lists it. Each
# row sits on a tap strip of its bulk net and between two routing channels of Metal3 tracks:
# sources, and every net of a device's first column, drop to the channel below, gates and the
# other columns rise to the channel above. Columns of one net that lie side by side in a row
# join on Metal2 at the row's foot and need no track. Nets that reach more than one channel or
# strip, and every port, meet on a Metal2 spine beside the rows, on the side where most of their
# terminals lie, and a port's spine runs to the top edge, where it is labelled.
proc hop::rows {name args} {
    set spec {
        {-netlist text {}}
        {-rows    text {}}
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        hop::fail hop::rows "'$name' is not a cell name"
    }
    set options [hop::parse_options hop::rows $spec $args]
    foreach option {-netlist -rows} {
        if {![dict exists $options $option]} {
            hop::fail hop::rows "option $option is required"
        }
    }
    set subcircuit [rows::read_subcircuit $name [dict get $options -netlist]]
    set rows [rows::check_rows $subcircuit [dict get $options -rows]]
    return [rows::draw $name $subcircuit $rows]
}

# NETLIST
# The subcircuit NAME of FILE as {ports {...} devices {NAME {model .. nets {..} params {..}}}}.
# Device lines are x lines of the kit's models; a line that is neither a device, a comment nor
# the subcircuit's end is an error.
proc hop::rows::read_subcircuit {name path} {
    if {![file readable $path]} {
        hop::fail hop::rows "option -netlist '$path' is not a readable file"
    }
    set lines [split [hop::read_file $path] \n]

    set inside 0
    set ports {}
    set devices [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports devices $devices]
        }
        if {[string index $first 0] ne "x"} {
            hop::fail hop::rows "$path line $number is not a device of subcircuit $name: $line"
        }
        set split [lsearch -glob $words *=*]
        if {$split < 3} {
            hop::fail hop::rows "$path line $number has no model and sizes: $line"
        }
        set device [lindex $words 0]
        if {[dict exists $devices $device]} {
            hop::fail hop::rows "$path line $number names device $device again"
        }
        set params [dict create]
        foreach word [lrange $words $split end] {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        }
        dict set devices $device [dict create model [lindex $words [expr {$split - 1}]] \
            nets [lrange $words 1 [expr {$split - 2}]] params $params line $number]
    }
    if {$inside} {
        hop::fail hop::rows "subcircuit $name in $path has no .ends"
    }
    hop::fail hop::rows "option -netlist '$path' holds no subcircuit $name"
}

# The MOS lines of subcircuit NAME in NETLIST as a subcircuit CELL, written under the build for
# hop::rows, for a cell whose other devices its own script draws: hop::rows labels every port of
# the subcircuit that it reads, so CELL's ports are those of NAME that a MOS device reaches, then
# EXTRA. Returns the file's path.
proc hop::rows::mos_netlist {name netlist cell {extra {}}} {
    set subcircuit [read_subcircuit $name $netlist]
    set lines [split [hop::read_file $netlist] \n]
    set kept {}
    set reached {}
    dict for {device info} [dict get $subcircuit devices] {
        set model [dict get $info model]
        if {![hop::device::known $model] || [dict get [hop::device::model_info $model] kind] ni {nmos pmos}} continue
        lappend kept [lindex $lines [expr {[dict get $info line] - 1}]]
        lappend reached {*}[dict get $info nets]
    }
    set ports [lmap port [dict get $subcircuit ports] {
        if {$port ni $reached} continue
        set port
    }]
    set path [hop::build_dir tmp ${cell}_mos.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle ".subckt $cell [join [concat $ports $extra]]"
    puts $handle [join $kept \n]
    puts $handle ".ends $cell"
    close $handle
    return $path
}

# A SPICE size in metres as um (4u, 0.5u, 1e-6).
proc hop::rows::um {device key value} {
    set metres [hop::quantity hop::rows "$key of $device" $value {} size]
    return [expr {$metres * 1e6}]
}

# Every MOS device stands in exactly one row, a row holds one kind on one bulk net, and no
# other device of the subcircuit is placed. Returns the rows as lists of device dicts.
proc hop::rows::check_rows {subcircuit rows} {
    set devices [dict get $subcircuit devices]
    if {[catch {llength $rows} count] || $count == 0} {
        hop::fail hop::rows "option -rows is not a list of rows"
    }
    set placed [dict create]
    set result {}
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] == 0} {
            hop::fail hop::rows "row $index of option -rows is empty"
        }
        set kind {}
        set bulk {}
        set entries {}
        foreach name $row {
            if {![dict exists $devices $name]} {
                hop::fail hop::rows "row $index names '$name', which the subcircuit does not hold"
            }
            if {[dict exists $placed $name]} {
                hop::fail hop::rows "device $name stands in rows [dict get $placed $name] and $index"
            }
            dict set placed $name $index
            set device [dict get $devices $name]
            set model [dict get $device model]
            if {![hop::device::known $model] || [hop::device::kind $model] ni {nmos pmos}} {
                hop::fail hop::rows "device $name is a $model, and rows hold only sg13_lv_nmos and sg13_lv_pmos"
            }
            if {[llength [dict get $device nets]] != 4} {
                hop::fail hop::rows "device $name has [llength [dict get $device nets]] terminals, not drain, gate, source and bulk"
            }
            lassign [dict get $device nets] drain gate source device_bulk
            if {$kind eq ""} {
                set kind [hop::device::kind $model]
                set bulk $device_bulk
            } elseif {[hop::device::kind $model] ne $kind} {
                hop::fail hop::rows "row $index holds both $kind and [hop::device::kind $model] devices"
            } elseif {$device_bulk ne $bulk} {
                hop::fail hop::rows "row $index holds bulks $bulk and $device_bulk, and a row's tap strip ties one"
            }
            set params [dict get $device params]
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    hop::fail hop::rows "device $name has no $key"
                }
            }
            set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            if {![string is integer -strict $fingers] || $fingers < 1} {
                hop::fail hop::rows "device $name has ng '$fingers', not a whole number of 1 or more"
            }
            set width [um $name w [dict get $params w]]
            set length [um $name l [dict get $params l]]
            hop::device::check_mos_size hop::rows "[dict get $params w] of $name" $width $length $fingers
            lappend entries [dict create name $name model $model kind $kind drain $drain gate $gate \
                source $source bulk $device_bulk w $width l $length ng $fingers \
                spice_params [dict get $device params]]
        }
        lappend result [dict create kind $kind bulk $bulk devices $entries]
    }
    dict for {name device} $devices {
        set model [dict get $device model]
        if {[hop::device::known $model] && [hop::device::kind $model] in {nmos pmos} && ![dict exists $placed $name]} {
            hop::fail hop::rows "device $name stands in no row"
        }
    }
    return $result
}

# DRAWING
proc hop::rows::draw {name subcircuit rows} {
    variable gap
    variable track_pitch
    variable spine_pitch
    variable row_space
    variable well_space
    variable strip_gap
    variable strap_y

    set ports [dict get $subcircuit ports]
    set contact [hop::device::generate_pcell via_stack poly_contact \
        "b_layer=GatPoly t_layer=Metal1 vn_columns=1 vn_rows=1"]

    # ROW PLANS
    # Each device's geometry and its terminals in the row's own frame, Activ feet at y = 0.
    set plans {}
    foreach row $rows {
        set cursor 0.0
        set placed {}
        set terminals {}
        set gate_top 0
        set top 0
        set right 0
        set left {}
        foreach device [dict get $row devices] {
            set variant [hop::device::generate [dict get $device model] \
                [list w [dict get $device w] l [dict get $device l] ng [dict get $device ng]]]
            set info [hop::device::info $variant]
            lassign [dict get [dict get $info layers] 1/0] ax1 ay1 ax2 ay2
            lassign [dict get $info bbox] ox1 oy1 ox2 oy2
            set fingers [dict get $device ng]
            set pitch [expr {($ax2 - $ax1 - 0.3) / $fingers}]
            set x [hop::place::snap [expr {$cursor - $ax1}]]
            set gate_y [expr {$ay2 + 0.65}]
            lappend placed [dict merge $device [dict create variant $variant x $x y [expr {-$ay1}] \
                activ [list $ax1 $ay1 $ax2 $ay2] pitch $pitch gate_y $gate_y]]
            for {set column 0} {$column <= $fingers} {incr column} {
                lappend terminals [dict create device [dict get $device name] type column index $column \
                    x [expr {$x + $ax1 + 0.15 + $column * $pitch}] height [expr {$ay2 - $ay1}] \
                    net [dict get $device [expr {$column % 2 ? "drain" : "source"}]]]
            }
            lappend terminals [dict create device [dict get $device name] type gate index 0 \
                x [expr {$x + $ax1 + 0.15}] net [dict get $device gate] y [expr {$gate_y - $ay1}]]
            set gate_top [expr {max($gate_top, $gate_y - $ay1 + 0.15)}]
            set top [expr {max($top, $oy2 - $ay1)}]
            set right [expr {max($right, $x + $ox2)}]
            if {$left eq ""} {
                set left [expr {$x + $ox1}]
            }
            set cursor [expr {$x + $ax2 + $gap}]
        }
        lappend plans [dict create kind [dict get $row kind] bulk [dict get $row bulk] devices $placed \
            terminals [directions $terminals [dict get $row bulk]] gate_top $gate_top top $top \
            left $left right $right]
    }

    # NET PLACES
    # A place is a channel (lower or upper of a row) or a row's strip. Runs of lower columns
    # on one net are joined at the foot and drop once.
    set places [dict create]
    set index 0
    foreach plan $plans {
        set runs [foot_runs [dict get $plan terminals]]
        set lower [dict create]
        set upper [dict create]
        set strip {}
        foreach run $runs {
            set net [dict get $run net]
            if {$net eq [dict get $plan bulk]} {
                lappend strip [dict get $run drop]
            } else {
                dict lappend lower $net [dict get $run drop]
            }
        }
        foreach terminal [dict get $plan terminals] {
            if {[dict get $terminal direction] eq "up"} {
                dict lappend upper [dict get $terminal net] [dict get $terminal x]
            }
        }
        lset plans $index [dict merge $plan [dict create runs $runs lower $lower upper $upper strip $strip]]
        foreach {side table} [list lower $lower upper $upper] {
            dict for {net xs} $table {
                dict lappend places $net [list $index $side $xs]
            }
        }
        dict lappend places [dict get $plan bulk] [list $index strip $strip]
        incr index
    }

    # SPINE
    # Ports first, in port order, then the other nets that reach more than one place.
    set spine_nets {}
    foreach port $ports {
        if {![dict exists $places $port]} {
            hop::fail hop::rows "port $port reaches no device of a row"
        }
        lappend spine_nets $port
    }
    foreach net [lsort [dict keys $places]] {
        if {$net ni $spine_nets && [llength [dict get $places $net]] > 1} {
            lappend spine_nets $net
        }
    }
    set span_left [tcl::mathfunc::min {*}[lmap plan $plans {dict get $plan left}]]
    set span_right [tcl::mathfunc::max {*}[lmap plan $plans {dict get $plan right}]]
    set middle [expr {($span_left + $span_right) / 2.0}]
    set spine [dict create]
    set counts {left 0 right 0}
    foreach net $spine_nets {
        set xs {}
        foreach place [dict get $places $net] {
            lassign $place index side points
            if {$side eq "strip"} {
                set plan [lindex $plans $index]
                lappend xs [expr {([dict get $plan left] + [dict get $plan right]) / 2.0}]
            } else {
                lappend xs {*}$points
            }
        }
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set side [expr {$mean < $middle ? "left" : "right"}]
        set offset [expr {1.2 + [dict get $counts $side] * $spine_pitch}]
        dict incr counts $side
        dict set spine $net [hop::place::snap [expr {$side eq "left" ? $span_left - $offset : $span_right + $offset}]]
    }

    # TRACKS
    # A net needs a track in a channel unless it drops there once and goes nowhere else.
    set index 0
    foreach plan $plans {
        foreach side {lower upper} {
            set intervals {}
            dict for {net xs} [dict get $plan $side] {
                if {[llength $xs] == 1 && ![dict exists $spine $net]} continue
                if {[dict exists $spine $net]} {
                    lappend xs [dict get $spine $net]
                }
                lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
            lset plans $index [dict merge [lindex $plans $index] \
                [dict create ${side}_tracks [assign_tracks $intervals]]]
        }
        incr index
    }

    # ROW HEIGHTS
    set y 0
    set previous {}
    set index 0
    foreach plan $plans {
        set strip_height [hop::guardring::strip [expr {[dict get $plan kind] eq "nmos" ? "ptap" : "ntap"}]]
        set lower_count [track_count [dict get $plan lower_tracks]]
        set upper_count [track_count [dict get $plan upper_tracks]]
        set below [expr {max($strip_gap + $strip_height, $lower_count > 0 ? 0.6 + ($lower_count - 1) * $track_pitch + 0.15 : 0)}]
        set upper_y0 [expr {[dict get $plan gate_top] + 0.45}]
        set above [expr {max([dict get $plan top], $upper_count > 0 ? $upper_y0 + ($upper_count - 1) * $track_pitch + 0.15 : [dict get $plan gate_top])}]
        if {$previous ne ""} {
            set space [expr {[dict get $previous kind] eq [dict get $plan kind] ? $row_space : $well_space}]
            set y [expr {$y + [dict get $previous above] + $space + $below}]
        } else {
            set y $below
        }
        set y [hop::place::snap $y]
        set plan [dict merge $plan [dict create y $y below $below above $above upper_y0 $upper_y0 \
            strip_height $strip_height]]
        lset plans $index $plan
        set previous $plan
        incr index
    }
    set cell_top [expr {[dict get $previous y] + [dict get $previous above] + 0.6}]

    foreach plan $plans {
        foreach device [dict get $plan devices] {
            hop::device::load [dict get $device variant]
        }
    }
    hop::device::load $contact
    hop::place::new_cell $name

    # DEVICES, GATES AND COLUMNS
    set connections [dict create]     ;# net -> {y ...} on its spine
    set strips {}
    set below_well {}       ;# bulk and box of the well of the row below, if a pmos row
    foreach plan $plans {
        set row_y [dict get $plan y]
        foreach device [dict get $plan devices] {
            lassign [dict get $device activ] ax1 ay1 ax2 ay2
            set x [dict get $device x]
            set origin [expr {$row_y + [dict get $device y]}]
            hop::place::instance [dict get $device variant] [dict get $device name] $x $origin
            hop::place::instance $contact [dict get $device name]_gate [expr {$x + $ax1 + 0.15}] \
                [expr {$origin + [dict get $device gate_y]}]
            hop::route::mos_gate $x $ax1 $ay2 [dict get $device ng] [dict get $device pitch] \
                [dict get $device l] [dict get $device gate_y] $origin 1
        }

        set lower_tracks [dict get $plan lower_tracks]
        set upper_tracks [dict get $plan upper_tracks]
        set strip_top [expr {$row_y - $strip_gap}]
        set strip_bottom [expr {$strip_top - [dict get $plan strip_height]}]
        set strip_y [expr {($strip_top + $strip_bottom) / 2.0}]

        # foot straps and drops
        foreach run [dict get $plan runs] {
            set xs [dict get $run xs]
            set net [dict get $run net]
            set foot [expr {$row_y + $strap_y}]
            if {[llength $xs] == 1 && $net ne [dict get $plan bulk] && ![dict exists $lower_tracks $net]} continue
            foreach x $xs {
                hop::route::via 1 $x $foot
            }
            if {[llength $xs] > 1} {
                hop::route::wire 2 0.3 [lindex $xs 0] $foot [lindex $xs end] $foot
            }
            set x [dict get $run drop]
            if {$net eq [dict get $plan bulk]} {
                hop::route::wire 2 0.3 $x $foot $x $strip_y
                hop::route::via 1 $x $strip_y
            } elseif {[dict exists $lower_tracks $net]} {
                set track_y [expr {$row_y - 0.6 - [dict get $lower_tracks $net] * $track_pitch}]
                hop::route::wire 2 0.3 $x $foot $x $track_y
                hop::route::via 2 $x $track_y
            }
        }

        # rising columns and gates
        foreach terminal [dict get $plan terminals] {
            if {[dict get $terminal direction] ne "up"} continue
            set net [dict get $terminal net]
            set x [dict get $terminal x]
            if {[dict get $terminal type] eq "gate"} {
                set start [expr {$row_y + [dict get $terminal y]}]
            } else {
                set start [expr {$row_y + [dict get $terminal height] - 0.25}]
            }
            if {![dict exists $upper_tracks $net]} continue
            hop::route::via 1 $x $start
            set track_y [expr {$row_y + [dict get $plan upper_y0] + [dict get $upper_tracks $net] * $track_pitch}]
            hop::route::wire 2 0.3 $x $start $x $track_y
            hop::route::via 2 $x $track_y
        }

        # tracks
        foreach {side tracks table} [list lower $lower_tracks [dict get $plan lower] upper $upper_tracks [dict get $plan upper]] {
            dict for {net track} $tracks {
                set track_y [expr {$side eq "lower" ? $row_y - 0.6 - $track * $track_pitch
                    : $row_y + [dict get $plan upper_y0] + $track * $track_pitch}]
                set xs [dict get $table $net]
                if {[dict exists $spine $net]} {
                    lappend xs [dict get $spine $net]
                    hop::route::via 2 [dict get $spine $net] $track_y
                    dict lappend connections $net $track_y
                }
                hop::route::wire 3 0.3 [tcl::mathfunc::min {*}$xs] $track_y [tcl::mathfunc::max {*}$xs] $track_y
            }
        }

        # tap strip, whose Metal1 runs on to the bulk net's spine
        set tap [expr {[dict get $plan kind] eq "nmos" ? "ptap" : "ntap"}]
        set strip_x1 [hop::place::snap [expr {[dict get $plan left] - 0.3}]]
        set strip_x2 [hop::place::snap [expr {[dict get $plan right] + 0.3}]]
        set variant [hop::device::generate [expr {$tap eq "ptap" ? "ptap1" : "ntap1"}] \
            [list w [expr {$strip_x2 - $strip_x1}] l [dict get $plan strip_height]]]
        hop::device::load $variant
        load $name -silent
        hop::place::instance $variant strip[llength $strips] $strip_x1 $strip_bottom
        set inset [expr {$tap eq "ptap" ? 0.17 : 0.08}]
        set bulk [dict get $plan bulk]
        set spine_x [dict get $spine $bulk]
        hop::route::rect metal1 [expr {min($strip_x1 + $inset, $spine_x - 0.15)}] [expr {$strip_bottom + $inset}] \
            [expr {max($strip_x2 - $inset, $spine_x + 0.15)}] [expr {$strip_top - $inset}]
        hop::route::via 1 $spine_x $strip_y
        dict lappend connections $bulk $strip_y
        lappend strips [list $tap $strip_x1 $strip_bottom $strip_x2 $strip_top]

        # NWell over a pmos row, its strip and its gates. Magic writes nBuLay under each NWell
        # that holds an ntap, and two of those must stand 1.5 um apart (NBL.b), more than the
        # channel between two rows; so the well of a pmos row on the bulk of the pmos row below
        # it reaches down over the channel and the two are one well.
        if {$tap eq "ntap"} {
            set well [list [expr {min($strip_x1, [dict get $plan left]) - 0.3}] [expr {$strip_bottom - 0.3}] \
                [expr {max($strip_x2, [dict get $plan right]) + 0.3}] [expr {$row_y + max([dict get $plan top], [dict get $plan gate_top] + 0.3)}]]
            hop::route::rect nwell {*}$well
            if {$below_well ne "" && [lindex $below_well 0] eq $bulk} {
                lassign $below_well - bx1 - bx2 by2
                lassign $well wx1 wy1 wx2
                hop::route::rect nwell [expr {min($bx1, $wx1)}] $by2 [expr {max($bx2, $wx2)}] $wy1
            }
            set below_well [list $bulk {*}$well]
        } else {
            set below_well {}
        }
    }

    # SPINE AND PORTS
    set pins [dict create]
    dict for {net x} $spine {
        set ys [dict get $connections $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {
            set y2 $cell_top
        }
        if {$y2 > $y1} {
            hop::route::wire 2 0.3 $x $y1 $x $y2
        }
    }
    set number 0
    foreach port $ports {
        set x [dict get $spine $port]
        hop::route::label_port $port 2 [incr number] [expr {$x - 0.15}] [expr {$cell_top - 0.3}] \
            [expr {$x + 0.15}] $cell_top
        dict set pins $port [list 2 [expr {$x - 0.15}] [expr {$cell_top - 0.3}] [expr {$x + 0.15}] $cell_top]
    }

    # NETLIST
    set devices {}
    foreach plan $plans {
        foreach device [dict get $plan devices] {
            set params {}
            foreach key {w l ng} {
                if {[dict exists [dict get $device spice_params] $key]} {
                    lappend params $key [dict get [dict get $device spice_params] $key]
                }
            }
            lappend devices [dict create name [dict get $device name] \
                terminals [list [dict get $device drain] [dict get $device gate] [dict get $device source] [dict get $device bulk]] \
                spice [dict get [hop::device::model_info [dict get $device model]] spice] params $params]
        }
    }
    set xs [concat [dict values $spine] [lmap strip $strips {lindex $strip 1}] [lmap strip $strips {lindex $strip 3}]]
    set extent [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[lindex [lindex $strips 0] 2] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $cell_top]
    set record [dict create kind rows ports $ports devices $devices pins $pins extent $extent \
        trans_boxes {} next_port [incr number] rings {} spine $spine \
        rows [lmap plan $plans {dict create kind [dict get $plan kind] y [dict get $plan y] \
            left [dict get $plan left] right [dict get $plan right]}]]
    return [hop::write_views $name $record]
}

# DIRECTIONS
# A first column drops, because the gate contact stands above it. So do the bulk's columns and
# every column of a net that drops somewhere in the row. Gates and the rest rise.
proc hop::rows::directions {terminals bulk} {
    set dropping [dict create $bulk 1]
    foreach terminal $terminals {
        if {[dict get $terminal type] eq "column" && [dict get $terminal index] == 0} {
            dict set dropping [dict get $terminal net] 1
        }
    }
    set result {}
    foreach terminal $terminals {
        set dropping_net [dict exists $dropping [dict get $terminal net]]
        if {[dict get $terminal type] eq "column" && $dropping_net} {
            dict set terminal direction down
        } else {
            dict set terminal direction up
        }
        lappend result $terminal
    }
    return $result
}

# FOOT RUNS
# Dropping columns in x order, grouped while the net stays the same. A rising column of a
# device under 1 um between two columns breaks the run, because its via sits too near the strap.
proc hop::rows::foot_runs {terminals} {
    set columns [lsort -real -index 1 [lmap terminal $terminals {
        if {[dict get $terminal type] ne "column"} continue
        list [dict get $terminal direction] [dict get $terminal x] [dict get $terminal net] [dict get $terminal height]
    }]]
    set runs {}
    set run {}
    foreach column $columns {
        lassign $column direction x net height
        if {$direction eq "up"} {
            if {$height < 1.01 && $run ne ""} {
                lappend runs $run
                set run {}
            }
            continue
        }
        if {$run ne "" && [dict get $run net] eq $net} {
            dict lappend run xs $x
            continue
        }
        if {$run ne ""} {
            lappend runs $run
        }
        set run [dict create net $net xs [list $x] drop $x]
    }
    if {$run ne ""} {
        lappend runs $run
    }
    return $runs
}

# TRACKS
# Left-edge packing: each interval {net x1 x2} takes the lowest track whose last interval ends
# 0.6 um or more before it starts, so neighbouring track ends keep the Metal3 space.
proc hop::rows::assign_tracks {intervals} {
    set ends {}
    set tracks [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set chosen -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {[lindex $ends $track] + 0.6 <= $x1} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x2
        } else {
            lset ends $chosen $x2
        }
        dict set tracks $net $chosen
    }
    return $tracks
}

proc hop::rows::track_count {tracks} {
    if {[dict size $tracks] == 0} {
        return 0
    }
    return [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
}
