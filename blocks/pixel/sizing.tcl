set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl script.tcl]

# SIZES
# Widths and lengths in metres. Every device of the hres cell is a stacked pair on one gate,
# {narrow_w narrow_l wide_w wide_l wide_fingers}, the narrow device at its source and the wide
# one towards its drain. The pass devices and the units of Q_d are one size, with the narrow
# device at the node. A current source unit carries Ib/2.
set sizes {
    diode_w       10e-6
    diode_l       10e-6
    well_area_um2 124.8912
    well_perimeter_um 44.76
    load_w        40e-6
    load_l        1e-6
    load_ng       4
    bias_current  5e-9
    divider       {14 13}
    divider_unit  {0.5e-6 20e-6}
    ib            10e-9
    qd_units      4
    unit          {4e-6 1e-6 16e-6 1e-6 2}
    input         {8e-6 2e-6 16e-6 1e-6 2}
    source        {1e-6 10e-6 16e-6 2e-6 2}
    mirror        {8e-6 2e-6 8e-6 2e-6 1}
    ig            0.5e-9
    follower_source {0.5e-6 20e-6 4e-6 2e-6 1}
    io            40e-9
    output_source {2e-6 4e-6 16e-6 2e-6 2}
    output_mirror {8e-6 1e-6 8e-6 1e-6 1}
    switch        {1e-6 0.5e-6}
    column_load   {0.5e-6 676e-6}
    vref          0.9
}

# The photoreceptor's gate bias: a replica of its load, its drain on vdd as the load's is, whose
# source an amplifier holds at a level of divider_unit rhigh units, {above below} it, while a
# sink draws bias_current from it. The level follows VDD and not the load's threshold.

# The pixel's two amplifiers, whose nmos input pairs must keep their tails in saturation at the
# brightest light.
proc amplifiers {sizes} {
    dict with sizes {}
    dict create follower [list tail $ig input $input] output [list tail $io input $input]
}

# LIMITS
set gate_room   0.15
set sweep       0.5
set least_window 0.5
set dimmest     100e-12
set brightest   1e-6
set weak_excess 0.10
set tile_size   4

set boltzmann 1.380649e-23
set charge    1.602176634e-19

# The kit has no card for the photodiode well's junction to the substrate. Its capacitance is
# taken from the zero-bias area and sidewall values of the ddnwpsub card (F/um2, F/um), the
# kit's only junction of an n region against the substrate. The well's area and perimeter are
# those of the drawn photoreceptor, as klayout/rules/well_cap.py measures them.
set well_cap_per_um2 0.07013e-15
set well_cap_per_um 0.4713008e-15

proc thermal_voltage {temp} {
    global boltzmann charge
    expr {$boltzmann * ($temp + 273.15) / $charge}
}

proc metres {value} {
    format %gu [expr {$value * 1e6}]
}

proc nmos {name drain gate source width length {fingers 1}} {
    set line "$name $drain $gate $source vss sg13_lv_nmos w=[metres $width] l=[metres $length]"
    if {$fingers > 1} { append line " ng=$fingers" }
    return $line
}

proc pmos {name drain gate source width length {fingers 1}} {
    set line "$name $drain $gate $source vdd sg13_lv_pmos w=[metres $width] l=[metres $length]"
    if {$fingers > 1} { append line " ng=$fingers" }
    return $line
}

# A stacked pair on one gate, the narrow device at LOW and the wide one at HIGH; SIZE is
# {narrow_w narrow_l wide_w wide_l wide_fingers}.
proc stack {name high gate low size} {
    lassign $size narrow_w narrow_l wide_w wide_l wide_ng
    list [nmos ${name}_a ${name}_mid $gate $low $narrow_w $narrow_l] \
        [nmos ${name}_b $high $gate ${name}_mid $wide_w $wide_l $wide_ng]
}

# The same for pmos, the narrow device at HIGH (its source) and the wide one at LOW.
proc pstack {name low gate high size} {
    lassign $size narrow_w narrow_l wide_w wide_l wide_ng
    list [pmos ${name}_a ${name}_mid $gate $high $narrow_w $narrow_l] \
        [pmos ${name}_b $low $gate ${name}_mid $wide_w $wide_l $wide_ng]
}

# CELLS
proc photoreceptor_cell {sizes} {
    dict with sizes {}
    set lines [list "* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file." \
        ".subckt photoreceptor out vb vdd vss" \
        "xdiode vss out dpantenna w=[metres $diode_w] l=[metres $diode_l]" \
        [nmos xload vdd vb out $load_w $load_l $load_ng] \
        ".ends photoreceptor"]
    return "[join $lines \n]\n"
}

proc tilebias_cell {sizes} {
    dict with sizes {}
    lassign $divider above below
    lassign $divider_unit unit_w unit_l
    set lines [list "* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file." \
        ".subckt tilebias vb iref vdd vss"]
    lappend lines "* amplifier from the level against the replica's source to vb, and the replica's sink"
    lappend lines {*}[amplifier xb_ level replica vb iref $source $input $mirror] {*}[stack xsink replica iref vss $source]
    lappend lines "* replica of the photoreceptor's load" [nmos xreplica vdd vb replica $load_w $load_l $load_ng]
    lappend lines "* level: [expr {$above + $below}] equal rhigh units from vdd to vss, $below of them below it"
    set nodes vdd
    for {set index 1} {$index < $above} {incr index} { lappend nodes upper$index }
    lappend nodes level
    for {set index 1} {$index < $below} {incr index} { lappend nodes lower$index }
    lappend nodes vss
    for {set index 0} {$index < $above + $below} {incr index} {
        lappend lines "xdivider$index [lindex $nodes $index] [lindex $nodes [expr {$index + 1}]] vss rhigh w=[metres $unit_w] l=[metres $unit_l]"
    }
    lappend lines ".ends tilebias"
    return "[join $lines \n]\n"
}

proc hres_cell {sizes} {
    dict with sizes {}
    set lines [list "* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file." \
        ".subckt hres node e w n s ne sw ib vdd vss"]
    lappend lines "* current input, tail of Ib, and the sink of Ib/2 that sets the current of Q_d"
    foreach name {xbias1 xbias2} { lappend lines {*}[stack $name ib ib vss $source] }
    foreach name {xtail1 xtail2} { lappend lines {*}[stack $name tail ib vss $source] }
    lappend lines {*}[stack xsink x ib vss $source]
    lappend lines "* follower amplifier, symmetrical, its output vg on the gates of Q_d and of the pass devices"
    lappend lines {*}[stack xin in_load node tail $input] {*}[stack xfeedback feedback_load x tail $input] \
        {*}[pstack xin_load in_load in_load vdd $mirror] {*}[pstack xfeedback_load feedback_load feedback_load vdd $mirror] \
        {*}[pstack xsource vg in_load vdd $mirror] {*}[pstack xturn turn feedback_load vdd $mirror] \
        {*}[stack xturn_load turn turn vss $source] {*}[stack xdrain vg turn vss $source]
    lappend lines "* Q_d, in saturation as the pass devices are, its source x held at the node"
    for {set index 1} {$index <= $qd_units} {incr index} {
        lappend lines {*}[stack xqd$index vdd vg x $unit]
    }
    lappend lines "* pass devices, one to each connection"
    foreach port {e w n s ne sw} {
        lappend lines {*}[stack xpass_$port $port vg node $unit]
    }
    lappend lines ".ends hres"
    return "[join $lines \n]\n"
}

# A symmetrical transconductance amplifier, as the hres cell's follower: an nmos input pair on a
# tail mirrored from BIAS, pmos mirrors from both input drains, and an nmos mirror that turns the
# MINUS side's current, so OUT sources I_tail tanh(kappa (PLUS - MINUS) / 2 U_T). Device names
# begin with PREFIX.
proc amplifier {prefix plus minus out bias sources input mirrors} {
    concat [stack ${prefix}bias $bias $bias vss $sources] \
        [stack ${prefix}tail ${prefix}tail $bias vss $sources] \
        [stack ${prefix}plus ${prefix}plus_load $plus ${prefix}tail $input] \
        [stack ${prefix}minus ${prefix}minus_load $minus ${prefix}tail $input] \
        [pstack ${prefix}plus_load ${prefix}plus_load ${prefix}plus_load vdd $mirrors] \
        [pstack ${prefix}minus_load ${prefix}minus_load ${prefix}minus_load vdd $mirrors] \
        [pstack ${prefix}source $out ${prefix}plus_load vdd $mirrors] \
        [pstack ${prefix}turn ${prefix}turn ${prefix}minus_load vdd $mirrors] \
        [stack ${prefix}turn_load ${prefix}turn ${prefix}turn vss $sources] \
        [stack ${prefix}sink $out ${prefix}turn vss $sources]
}

# Follower G, which drives the network node towards the photoreceptor, as a cell of its own so
# that it is drawn by hop::rows.
proc follower_cell {sizes} {
    dict with sizes {}
    set lines [list "* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file." \
        ".subckt follower photo node ibg vdd vss"]
    lappend lines {*}[amplifier xg_ photo node node ibg $follower_source $input $mirror]
    lappend lines ".ends follower"
    return "[join $lines \n]\n"
}

# The output amplifier, network minus photoreceptor, with its row switches. HOLD false gives
# the cell with a series switch alone, for the study of a row selected again.
proc outamp_cell {sizes {name outamp} {hold true}} {
    dict with sizes {}
    lassign $switch switch_w switch_l
    set lines [list "* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file." \
        ".subckt $name col sel selb vref node photo ibo vdd vss"]
    lappend lines {*}[amplifier xo_ node photo amp ibo $output_source $input $output_mirror]
    if {$hold} {
        lappend lines "* row switches: amp onto the column while selected, held at vref otherwise"
        lappend lines [pmos xswitch col selb amp $switch_w $switch_l] [pmos xhold vref sel amp $switch_w $switch_l]
    } else {
        lappend lines "* series row switch alone; amp is left to the amplifier while deselected"
        lappend lines [pmos xswitch col selb amp $switch_w $switch_l]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# The pixel joins its four cells. HOLD false gives the pixel with a series switch alone, whose
# output cell is written with it.
proc pixel_cell {sizes {name pixel} {hold true}} {
    set output [expr {$hold ? "outamp" : "outamp_series"}]
    set lines [list "* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file." \
        ".subckt $name col sel selb vref vb ib ibg ibo e w n s ne sw ft vdd vss" \
        "xphoto photo vb vdd vss photoreceptor" \
        "xhres node e w n s ne sw ib vdd vss hres" \
        "xfollower photo node ibg vdd vss follower" \
        "xoutamp col sel selb vref node photo ibo vdd vss $output" \
        ".ends $name"]
    set text "[join $lines \n]\n"
    if {!$hold} {
        set text "[outamp_cell $sizes $output false]$text"
    }
    return $text
}

# DEVICE RUN
# One ngspice run a corner on the kit's model cards: the log load at both ends of the range
# and swept, one unit of Q_d at its current with its source at the dimmest level and at the top
# of the hres bench's sweep, each nmos input at its tail current and at twice that with its
# source at the edge of the tail's saturation (4 U_T), and the column load.
proc device_deck {corner sizes models osdi} {
    global dimmest brightest sweep
    dict with sizes {}
    set vdd [dict get $corner vdd]
    set ut [thermal_voltage [dict get $corner temp]]
    set unit_current [expr {$ib / 2.0 / $qd_units}]
    set res typ
    if {[dict exists $corner res]} { set res [dict get $corner res] }
    lassign $column_load load_width load_length
    set lines [list "* pixel sizing, corner [dict get $corner name]" \
        ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib $models/cornerRES.lib res_$res" \
        ".temp [dict get $corner temp]" \
        ".options gmin=1e-15" \
        "vdd vdd 0 $vdd" "vss vss 0 0"]
    lappend lines "* gate bias" {*}[lrange [split [tilebias_cell $sizes] \n] 1 end-1] \
        "xbias vb iref vdd vss tilebias" "iiref vdd iref $bias_current"
    lappend lines "* log load" \
        [nmos xdim vdd vb dim $load_w $load_l $load_ng] "idim dim 0 $dimmest" \
        [nmos xlevel_100n vdd vb level_100n $load_w $load_l $load_ng] "ilevel_100n level_100n 0 100n" \
        [nmos xbright vdd vb bright $load_w $load_l $load_ng] "ibright bright 0 $brightest" \
        [nmos xswept vdd vb swept $load_w $load_l $load_ng] \
        "bswept swept 0 i = $dimmest * pow(10, v(decade))" "vdecade decade 0 0"
    # Devices swept together share one gate source, each with its own drain source to read.
    lappend lines "* Q_d units at the dimmest level, at the 100 nA level and at the top of the hres bench's sweep" \
        "vqd_gate qd_gate 0 0" "bqd_dim qd_dim_source 0 v = v(dim)" \
        "vqd_dim_drain qd_dim_drain 0 $vdd" {*}[stack xqd_dim qd_dim_drain qd_gate qd_dim_source $unit] \
        "bqd_100n qd_100n_source 0 v = v(level_100n)" \
        "vqd_100n_drain qd_100n_drain 0 $vdd" {*}[stack xqd_100n qd_100n_drain qd_gate qd_100n_source $unit] \
        "bqd_top qd_top_source 0 v = v(bright) + $sweep" \
        "vqd_top_drain qd_top_drain 0 $vdd" {*}[stack xqd_top qd_top_drain qd_gate qd_top_source $unit]
    lappend lines "* a pass device on Q_d's gate at each background's level, its drain U_T ln 2 above"
    foreach {background level} {100p dim 100n level_100n} {
        lappend lines "vpass_${background}_gate pass_${background}_gate 0 0" \
            "bpass_${background}_source pass_${background}_source 0 v = v($level)" \
            "bpass_${background}_drain pass_${background}_level 0 v = v($level) + [expr {$ut * log(2)}]" \
            "vpass_${background}_drain pass_${background}_level pass_${background}_drain 0" \
            {*}[stack xpass_$background pass_${background}_drain pass_${background}_gate pass_${background}_source $unit]
    }
    lappend lines "* inputs at the tails' saturation edge" "vedge edge 0 [expr {4 * $ut}]" "vinput_gate input_gate 0 0"
    set inputs [list bias [expr {$ib / 2.0}] $input]
    dict for {name amplifier} [amplifiers $sizes] {
        lappend inputs $name [expr {[dict get $amplifier tail] / 2.0}] [dict get $amplifier input]
    }
    foreach {name current size} $inputs {
        lappend lines "vdrain_$name drain_$name 0 $vdd" {*}[stack xinput_$name drain_$name input_gate edge $size]
    }
    # the amplifiers' tails sit about 0.15 V under their inputs, which gives their kappa
    lappend lines "* amplifier inputs at their working source level on each background" "vworking_gate working_gate 0 0"
    foreach {background level} {100p dim 100n level_100n} {
        lappend lines "bworking_$background working_$background 0 v = v($level) - 0.15"
        dict for {name amplifier} [amplifiers $sizes] {
            set tag ${name}_$background
            lappend lines "vdrain_${tag}_working drain_${tag}_working 0 $vdd" \
                {*}[stack xworking_$tag drain_${tag}_working working_gate working_$background [dict get $amplifier input]]
        }
    }
    lappend lines "* column load, 1 V across" "vload load 0 1" \
        "xload load 0 vss rhigh w=[metres $load_width] l=[metres $load_length]"
    # ngspice's device load otherwise takes a second thread, which spins for as long again
    lappend lines ".control" "set num_threads=1" {*}[lmap path $osdi {format "pre_osdi %s" $path}] "op" \
        "let dim_v = v(dim)" "let bright_v = v(bright)" "let load_ohm = -1 / i(vload)" \
        "let vb_v = v(vb)" "let level_v = v(xbias.level)" "print dim_v bright_v load_ohm vb_v level_v" \
        "dc vqd_gate 0 2 0.5m" "meas dc qd_dim_gate_v when i(vqd_dim_drain)=-$unit_current" \
        "meas dc qd_100n_gate_v when i(vqd_100n_drain)=-$unit_current" \
        "meas dc qd_top_gate_v when i(vqd_top_drain)=-$unit_current" \
        {alter vpass_100p_gate dc = $&qd_dim_gate_v} {alter vpass_100n_gate dc = $&qd_100n_gate_v} "op" \
        "let pass_half_100p_a = i(vpass_100p_drain)" "let pass_half_100n_a = i(vpass_100n_drain)" \
        "print pass_half_100p_a pass_half_100n_a"
    # The last crossing, because a high drain voltage gives a gate-induced leakage at negative gates.
    lappend lines "dc vinput_gate -0.5 1.2 0.5m"
    foreach {name current size} $inputs {
        lappend lines "meas dc low_${name}_v when i(vdrain_$name)=-$current cross=last"
    }
    lappend lines "dc vworking_gate 0 1.32 0.5m"
    foreach background {100p 100n} {
        dict for {name amplifier} [amplifiers $sizes] {
            set current [expr {[dict get $amplifier tail] / 2.0}]
            set tag ${name}_$background
            lappend lines "meas dc working_${tag}_v when i(vdrain_${tag}_working)=-$current cross=last" \
                "meas dc twice_${tag}_v when i(vdrain_${tag}_working)=-[expr {2 * $current}] cross=last"
        }
    }
    lappend lines "dc vdecade 0 6 0.05" "print v(swept)" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Runs a corner's device deck; REQUIRED names the figures the run must give.
proc run_devices {deck_path required} {
    if {[catch {exec ngspice -b $deck_path 2>@1} output]} {
        fail "ngspice failed on $deck_path: [lindex [split $output \n] end]"
    }
    parse_devices $deck_path $output $required
}

# NAME = NUMBER lines from the run's output, and the swept load's levels from its print.
proc parse_devices {deck_path output required} {
    set figures {}
    set swept {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {![is_number $value]} { fail "$deck_path: $name is '$value', not a number" }
            dict set figures $name $value
        } elseif {[regexp {^\d+\s+\S+\s+(\S+)\s*$} $line -> value] && [is_number $value]} {
            lappend swept $value
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            fail "$deck_path: the run gave no $name, so a device did not reach its current within its sweep"
        }
    }
    if {[llength $swept] != 121} {
        fail "$deck_path: the swept load gave [llength $swept] points, not 121"
    }
    dict set figures swept $swept
    return $figures
}

# FIGURES
proc figures {corner sizes devices} {
    global gate_room sweep weak_excess dimmest
    dict with sizes {}
    set vdd [dict get $corner vdd]
    set ut [thermal_voltage [dict get $corner temp]]
    set dim [dict get $devices dim_v]
    set bright [dict get $devices bright_v]

    # Slope: the load's gate is held and its source is the sense node
    set slope [expr {$ut * log(10)}]
    set swept [dict get $devices swept]
    set slope_low [expr {([lindex $swept 0] - [lindex $swept 20])}]
    set weak_end {}
    for {set index 0} {$index + 5 < [llength $swept]} {incr index} {
        set local [expr {4 * ([lindex $swept $index] - [lindex $swept [expr {$index + 5}]])}]
        if {$local > (1 + $weak_excess) * $slope_low} {
            set weak_end [expr {$dimmest * pow(10, $index / 20.0)}]
            break
        }
    }
    # past the sweep's end, 100 uA
    if {$weak_end eq {}} { set weak_end [expr {$dimmest * 1e6}] }

    # Saturation current: each pass device is one unit of Q_d, which carries Ib/2 over its units
    set vgs_dim [expr {[dict get $devices qd_dim_gate_v] - $dim}]
    set vgs_top [expr {[dict get $devices qd_top_gate_v] - ($bright + $sweep)}]
    set isat [expr {$ib / 2.0 / $qd_units}]

    # Headroom
    set gate [expr {$dim + $vgs_dim}]
    set gate_limit [expr {$vdd - $gate_room}]
    set low_bias [dict get $devices low_bias_v]
    set low $low_bias
    dict for {name amplifier} [amplifiers $sizes] {
        set low [expr {max($low, [dict get $devices low_${name}_v])}]
    }
    set window_top [expr {$gate_limit - $vgs_dim}]
    set sweep_top [expr {$vdd - 4 * $ut - $vgs_top}]

    set result [dict create \
        ut_mv [expr {$ut * 1e3}] \
        slope_mv_dec [expr {$slope * 1e3}] \
        load_slope_mv_dec [expr {$slope_low * 1e3}] \
        weak_end_ua [expr {$weak_end * 1e6}] \
        vb_v [dict get $devices vb_v] \
        level_v [dict get $devices level_v] \
        dim_v $dim \
        bright_v $bright \
        swing_v [expr {$dim - $bright}] \
        qd_vgs_v $vgs_dim \
        isat_na [expr {$isat * 1e9}] \
        r_mohm [expr {2 * $ut / $isat / 1e6}] \
        gate_v $gate \
        gate_limit_v $gate_limit \
        gate_margin_v [expr {$gate_limit - $gate}] \
        low_bias_v $low_bias]
    dict for {name amplifier} [amplifiers $sizes] {
        dict set result low_${name}_v [dict get $devices low_${name}_v]
    }
    dict set result low_v $low
    dict set result low_margin_v [expr {$bright - $low}]
    dict set result window_v [expr {$window_top - $low_bias}]
    dict set result sweep_low_margin_v [expr {$dim - $sweep - $low_bias}]
    dict set result sweep_top_v $sweep_top
    dict set result sweep_high_margin_v [expr {$sweep_top - ($bright + $sweep)}]
    return [dict merge $result [network_figures $sizes $ut $devices]]
}

# NETWORK
# Conductances in weak inversion: a connection passes I_s tanh((V1 - V2)/2 U_T), and follower G
# and the output amplifier I_tail tanh(kappa (V+ - V-)/2 U_T). With V1 = V2 each half of a
# connection has U_T ln 2 across it and carries I_s/2, so I_s is taken from a pass device run
# there. At its own drain voltage Q_d carries about 16 % more at tt, which a hand I_s of Ib/8
# would count. Kappa comes from each input's gate step between its current and twice that,
# with its source at the working level. Each background has its own levels, so its own figures.
proc network_figures {sizes ut devices} {
    global tile_size
    dict with sizes {}
    set load [dict get $devices load_ohm]
    set result [dict create output_max_na [expr {$io * 1e9}] column_load_mohm [expr {$load / 1e6}]]
    set swept [dict get $devices swept]
    foreach {background first} {100p 0 100n 60} {
        set kappa_follower [expr {$ut * log(2) / ([dict get $devices twice_follower_${background}_v] - [dict get $devices working_follower_${background}_v])}]
        set kappa_output [expr {$ut * log(2) / ([dict get $devices twice_output_${background}_v] - [dict get $devices working_output_${background}_v])}]
        set half [dict get $devices pass_half_${background}_a]
        set connection [expr {2 * $half / (2 * $ut)}]
        set follower [expr {$kappa_follower * $ig / (2 * $ut)}]
        set ratio [expr {$connection / $follower}]
        set result [dict merge $result [dict create \
            kappa_follower_$background $kappa_follower \
            kappa_output_$background $kappa_output \
            pass_isat_na_$background [expr {2 * $half * 1e9}] \
            connection_ns_$background [expr {$connection * 1e9}] \
            follower_ns_$background [expr {$follower * 1e9}] \
            conductance_ratio_$background $ratio \
            space_constant_$background [expr {sqrt($ratio)}] \
            output_gm_ns_$background [expr {$kappa_output * $io / (2 * $ut) * 1e9}] \
            column_gain_$background [expr {$load * $kappa_output * $io / (2 * $ut)}]]]

        # a lone pixel at the second row and column, and a vertical edge between the second and
        # third columns over one decade of the swept load, twenty points a decade
        set lone [network $ratio [lmap index [tile_indices] {expr {$index eq {1 1} ? 1.0 : 0.0}}]]
        set centre [lindex $lone [tile_index 1 1]]
        set step [expr {[lindex $swept $first] - [lindex $swept [expr {$first + 20}]]}]
        set photo [lmap index [tile_indices] {expr {[lindex $index 1] >= $tile_size / 2 ? -$step : 0.0}}]
        set outputs {}
        foreach level [network $ratio $photo] input $photo {
            lappend outputs [expr {$load * $io * tanh($kappa_output * ($level - $input) / (2 * $ut))}]
        }
        dict set result spread_e_$background [expr {[lindex $lone [tile_index 1 2]] / $centre}]
        dict set result spread_ne_$background [expr {[lindex $lone [tile_index 2 2]] / $centre}]
        dict set result spread_ratio_$background [dict get $result spread_e_$background]
        dict set result step_mv_$background [expr {$step * 1e3}]
        dict set result edge_mv_$background [expr {[least_edge $outputs] * 1e3}]
    }
    return $result
}

# Bright minus dark output across the edge, the least row.
proc least_edge {outputs} {
    global tile_size
    set column [expr {$tile_size / 2}]
    set edge {}
    for {set row 0} {$row < $tile_size} {incr row} {
        set difference [expr {[lindex $outputs [tile_index $row $column]] - [lindex $outputs [tile_index $row [expr {$column - 1}]]]}]
        if {$edge eq {} || $difference < $edge} { set edge $difference }
    }
    return $edge
}

# Nodes of the tile in rows from the south, {row column}, and their place in a node list.
proc tile_indices {} {
    global tile_size
    set indices {}
    for {set row 0} {$row < $tile_size} {incr row} {
        for {set column 0} {$column < $tile_size} {incr column} { lappend indices [list $row $column] }
    }
    return $indices
}

proc tile_index {row column} {
    global tile_size
    expr {$row * $tile_size + $column}
}

# Node levels of a linear network on the tile, each node tied to its photoreceptor level by G and
# to its east, north and north-east neighbours by RATIO times G, with open edges.
proc network {ratio photo} {
    global tile_size
    set count [expr {$tile_size * $tile_size}]
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    for {set node 0} {$node < $count} {incr node} { lset matrix $node $node 1.0 }
    foreach index [tile_indices] {
        lassign $index row column
        foreach {up right} {0 1 1 0 1 1} {
            set other_row [expr {$row + $up}]
            set other_column [expr {$column + $right}]
            if {$other_row >= $tile_size || $other_column >= $tile_size} { continue }
            set a [tile_index $row $column]
            set b [tile_index $other_row $other_column]
            lset matrix $a $a [expr {[lindex $matrix $a $a] + $ratio}]
            lset matrix $b $b [expr {[lindex $matrix $b $b] + $ratio}]
            lset matrix $a $b [expr {[lindex $matrix $a $b] - $ratio}]
            lset matrix $b $a [expr {[lindex $matrix $b $a] - $ratio}]
        }
    }
    solve $matrix $photo
}

# Gaussian elimination with partial pivoting.
proc solve {matrix vector} {
    set count [llength $vector]
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} { set best $row }
        }
        if {[lindex $matrix $best $pivot] == 0} { error "the network matrix is singular" }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            if {$factor == 0} { continue }
            for {set column $pivot} {$column < $count} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Limits a corner's figures must hold; returns one line for each that does not. SPEC holds the
# bounds of the specification's image rows, as read_spec_limits gives them.
proc misses_of {name result spec} {
    global least_window brightest
    set bounds [list gate_margin_v 0 {} low_margin_v 0 {} window_v $least_window {} \
        sweep_low_margin_v 0 {} sweep_high_margin_v 0 {} weak_end_ua [expr {$brightest * 1e6}] {}]
    foreach {row figure} {surround_smoothing spread_ratio edge_response edge_mv} {
        set least {}
        set most {}
        if {[dict exists $spec $row min]} { set least [dict get $spec $row min] }
        if {[dict exists $spec $row max]} { set most [dict get $spec $row max] }
        foreach background {100p 100n} { lappend bounds ${figure}_$background $least $most }
    }
    set misses {}
    foreach {figure least most} $bounds {
        if {![dict exists $result $figure]} {
            lappend misses "$name.$figure is missing"
            continue
        }
        set value [dict get $result $figure]
        if {![is_number $value]} {
            lappend misses "$name.$figure is '$value', not a number"
        } elseif {$least ne {} && $value < $least} {
            lappend misses "$name.$figure = [format %.4g $value], limit >= $least"
        } elseif {$most ne {} && $value > $most} {
            lappend misses "$name.$figure = [format %.4g $value], limit <= $most"
        }
    }
    return $misses
}

# MAIN
proc main {argv} {
    global root sizes well_cap_per_um2 well_cap_per_um env
    set cells_dir {}
    set series_path {}
    set work [file join $root build pixel_sizing]
    set limits [file join $root signoff tile.limits.toml]
    set spec_limits $limits
    foreach {option value} $argv {
        switch -- $option {
            -cells { set cells_dir $value }
            -work  { set work $value }
            -limits { set limits $value }
            -ib    {
                if {![is_number $value] || $value <= 0} { fail "-ib takes a current in amperes, not '$value'" }
                dict set sizes ib $value
            }
            -series-cell {
                set series_path $value
            }
            -divider {
                if {![regexp {^([1-9][0-9]*),([1-9][0-9]*)$} $value -> above below]} {
                    fail "-divider takes the units above and below the level as ABOVE,BELOW, not '$value'"
                }
                dict set sizes divider [list $above $below]
            }
            default { fail "unknown option '$option'; usage: sizing.tcl ?-cells DIR? ?-series-cell FILE? ?-work DIR? ?-limits TOML? ?-ib AMPERES? ?-divider ABOVE,BELOW?" }
        }
    }
    if {[llength $argv] % 2} {
        fail "option [lindex $argv end] has no value"
    }

    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models]
    set osdi [list [file join $kit osdi psp103.osdi] [file join $kit osdi r3_cmc.osdi]]
    foreach path [list [file join $models cornerMOSlv.lib] [file join $models cornerRES.lib] {*}$osdi] {
        if {![file readable $path]} { fail "can't read $path" }
    }
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice is not on PATH"
    }
    file mkdir $work

    dict for {name value} $sizes {
        if {[llength $value] == 1} {
            puts [format "size.%s = %g" $name $value]
        } elseif {[llength $value] == 2} {
            foreach key {w l} part $value { puts [format "size.%s_%s = %g" $name $key $part] }
        } else {
            foreach key {narrow_w narrow_l wide_w wide_l wide_ng} part $value {
                puts [format "size.%s_%s = %g" $name $key $part]
            }
        }
    }
    puts [format "well_cap_ff = %.4g" [expr {([dict get $sizes well_area_um2] * $well_cap_per_um2
        + [dict get $sizes well_perimeter_um] * $well_cap_per_um) * 1e15}]]

    set required {dim_v bright_v load_ohm vb_v level_v qd_dim_gate_v qd_100n_gate_v pass_half_100p_a pass_half_100n_a qd_top_gate_v low_bias_v}
    foreach name [dict keys [amplifiers $sizes]] {
        lappend required low_${name}_v
        foreach background {100p 100n} { lappend required working_${name}_${background}_v twice_${name}_${background}_v }
    }
    # The image rows' bounds come from the specification, whichever file gives the corners.
    set spec [read_spec_limits $spec_limits {edge_response surround_smoothing}]
    set misses {}
    foreach corner [read_corners $limits] {
        set name [dict get $corner name]
        set deck [file join $work $name.sp]
        set handle [open $deck w]
        puts -nonewline $handle [device_deck $corner $sizes $models $osdi]
        close $handle
        set result [figures $corner $sizes [run_devices $deck $required]]
        dict for {figure value} $result {
            puts [format "%s.%s = %.4g" $name $figure $value]
        }
        lappend misses {*}[misses_of $name $result $spec]
    }

    if {$cells_dir ne {}} {
        file mkdir $cells_dir
        foreach {cell text} [list photoreceptor [photoreceptor_cell $sizes] tilebias [tilebias_cell $sizes] hres [hres_cell $sizes] \
            follower [follower_cell $sizes] outamp [outamp_cell $sizes] pixel [pixel_cell $sizes]] {
            set handle [open [file join $cells_dir $cell.spice] w]
            puts -nonewline $handle $text
            close $handle
        }
    }

    if {$series_path ne {}} {
        file mkdir [file dirname $series_path]
        set handle [open $series_path w]
        puts -nonewline $handle [pixel_cell $sizes pixel_series false]
        close $handle
    }

    foreach miss $misses { puts "miss: $miss" }
    if {[llength $misses]} {
        exit 1
    }
}

# Sourced by a test, the script only defines its procedures.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
