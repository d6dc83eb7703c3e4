source [file join [file dirname [info script]] .. .. tcl script.tcl]

set tolerance 0.30
set boltzmann 1.380649e-23
set charge 1.602176634e-19

# bench, figure, cell, device model, ratio that the figure subtracts
set judged {
    pair   dvbe_mv   pair_npn    npn13g2      {}
    mirror error_pct mirror_pmos sg13_lv_pmos 1
    tail   error_pct mirror_nmos sg13_lv_nmos 4
}

# NETLIST
# A SPICE number with an optional scale suffix, or {} when the text is not one.
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        return {}
    }
    if {$suffix eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Subcircuits by name, each with its ports and its device lines split into words.
proc read_netlist {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        set line [string tolower [string trim $line]]
        regsub {\s+[;$].*$} $line {} line
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set cells {}
    set current {}
    foreach line $lines {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                dict set cells $current [dict create ports $ports devices {}]
            }
            .ends {
                set current {}
            }
            default {
                if {$current ne {}} {
                    dict with cells $current {
                        lappend devices $words
                    }
                }
            }
        }
    }
    return $cells
}

# One device line as name, nodes, model and parameters; the model is the last word without '='.
proc split_device {words} {
    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params $key $value
        } else {
            lappend nodes $word
        }
    }
    return [dict create name [lindex $words 0] nodes [lrange $nodes 0 end-1] \
        model [lindex $nodes end] params $params]
}

proc device_param {cell device key default} {
    set params [dict get $device params]
    if {![dict exists $params $key]} {
        if {$default eq {}} {
            fail "device [dict get $device name] of $cell has no $key"
        }
        return $default
    }
    set value [spice_value [dict get $params $key]]
    if {$value eq {} || $value <= 0} {
        fail "device [dict get $device name] of $cell: $key is '[dict get $params $key]', not a positive number"
    }
    return $value
}

# The devices of CELL that reach a side node, sorted into sides by their connection. Each
# side is a list of devices; a device that reaches a side node in no side's way fails.
proc sort_sides {cells cell model side_nodes patterns} {
    set sides [dict create]
    foreach side [dict keys $patterns] {
        dict set sides $side {}
    }
    foreach words [dict get $cells $cell devices] {
        set device [split_device $words]
        set nodes [dict get $device nodes]
        set touches 0
        foreach node $nodes {
            if {$node in $side_nodes} { set touches 1 }
        }
        if {!$touches} {
            continue
        }
        set name [dict get $device name]
        if {![string match x* $name] || [dict get $device model] ne $model} {
            fail "device $name of $cell reaches [join $side_nodes {, }] but is not a $model"
        }
        set found {}
        dict for {side pattern} $patterns {
            if {[lrange $nodes 0 [llength $pattern]-1] eq $pattern && [llength $nodes] == 4} {
                set found $side
            }
        }
        if {$found eq {}} {
            fail "device $name of $cell connects [join $nodes { }], which is no side's connection"
        }
        dict lappend sides $found $device
    }
    dict for {side devices} $sides {
        if {![llength $devices]} {
            fail "$cell has no device on its $side side"
        }
    }
    return $sides
}

# KIT
proc kit_param {path name} {
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)" [string trim $line] -> value]} {
            if {![is_number $value]} {
                fail "$name in $path is '$value', not a number"
            }
            return $value
        }
    }
    fail "no $name in $path"
}

# The spread of the area factor that the kit draws for every npn13G2 instance.
proc hbt_area_sigma {path} {
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+npn13g2\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\.ends} $line]} { break }
        if {$inside && [regexp -nocase {qarea\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,} $line -> value]} {
            if {![is_number $value]} {
                fail "the npn13G2 area factor in $path has a spread of '$value', not a number"
            }
            return $value
        }
    }
    fail "no npn13G2 area factor (qarea) in $path"
}

# RUNS
proc last_figure {text name} {
    set value {}
    foreach {-> found} [regexp -all -inline -line "^$name\\s*=\\s*(.*?)\\s*$" $text] {
        set value $found
    }
    return $value
}

# Every sample's value of each name, from RUNS/BENCH/CORNER_sample_N/run.log.
proc sample_figures {bench names} {
    global runs corner samples
    set folders [glob -nocomplain -types d -directory [file join $runs $bench] ${corner}_sample_*]
    if {[llength $folders] != $samples} {
        fail "bench $bench has [llength $folders] sample runs at $corner in $runs, $samples expected"
    }
    set values [dict create]
    foreach name $names {
        dict set values $name {}
    }
    dict set values temp {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $runs $bench ${corner}_sample_$sample run.log]
        set text [read_file $log]
        foreach name $names {
            set value [last_figure $text $name]
            if {$value eq {}} {
                fail "$log has no figure $name"
            }
            if {![is_number $value]} {
                fail "$log: $name is '$value', not a number"
            }
            dict lappend values $name $value
        }
        # ngspice states the temperature before every analysis
        set temps {}
        foreach {-> temp} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text] {
            lappend temps $temp
        }
        set temps [lsort -unique $temps]
        if {[llength $temps] != 1 || ![is_number [lindex $temps 0]]} {
            fail "$log does not state one analysis temperature"
        }
        dict lappend values temp [lindex $temps 0]
    }
    return $values
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# With N - 1, as signoff reports sigma.
proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# HAND FIGURES
# Each prints what it read and returns the sample and hand sigma.
proc pair_sigmas {bench figure cell model} {
    global cells hbt_library boltzmann charge corner
    lassign [dict get $cells $cell ports] ca cb ba bb e
    set sides [sort_sides $cells $cell $model [list $ca $cb $ba $bb] \
        [dict create a [list $ca $ba $e] b [list $cb $bb $e]]]

    # The kit draws one area factor for each instance whatever its Nx, so a side averages
    # its instances weighted by Nx times m.
    set area_sigma [hbt_area_sigma $hbt_library]
    set variance 0.0
    set counts {}
    dict for {side devices} $sides {
        set weights {}
        foreach device $devices {
            lappend weights [expr {[device_param $cell $device nx 1] * [device_param $cell $device m 1]}]
        }
        set squares [tcl::mathop::+ {*}[lmap weight $weights {expr {$weight ** 2}}]]
        set variance [expr {$variance + $area_sigma ** 2 * $squares / [tcl::mathop::+ {*}$weights] ** 2}]
        lappend counts [llength $devices]
    }

    set values [sample_figures $bench [list $figure]]
    set temps [lsort -unique -real [dict get $values temp]]
    if {[llength $temps] != 1} {
        fail "the $bench samples at $corner ran at more than one temperature: [join $temps {, }] C"
    }
    set vt [expr {$boltzmann * ([lindex $temps 0] + 273.15) / $charge}]
    puts [format "%s %s: %s devices a side, V_T %.4g mV at %g C" \
        $corner $cell [join $counts " and "] [expr {$vt * 1e3}] [lindex $temps 0]]
    list [sigma [dict get $values $figure]] [expr {$vt * sqrt($variance) * 1e3}]
}

# Ports in, out and the rail, with the input side diode-connected. The figure is in % of
# I_in, so its sigma is the ratio times the relative one.
proc mirror_sigmas {bench figure cell model ratio} {
    global cells mos_library corner
    lassign [dict get $cells $cell ports] in out rail
    set sides [sort_sides $cells $cell $model [list $in $out] \
        [dict create input [list $in $in $rail] output [list $out $in $rail]]]
    set areas {}
    set strengths {}
    dict for {side devices} $sides {
        set area 0.0
        set strength 0.0
        foreach device $devices {
            set w [device_param $cell $device w {}]
            set l [device_param $cell $device l {}]
            set m [device_param $cell $device m 1]
            if {$w > 1e-3 || $l > 1e-3} {
                fail "device [dict get $device name] of $cell has w = $w and l = $l, not a size in metres"
            }
            set area [expr {$area + $m * $w * $l * 1e12}]
            set strength [expr {$strength + $m * $w / $l}]
        }
        dict set areas $side $area
        dict set strengths $side $strength
    }
    # The drawn W/L ratio must be the one that the figure subtracts, within 1 %.
    set drawn [expr {[dict get $strengths output] / [dict get $strengths input]}]
    if {abs($drawn / $ratio - 1) > 0.01} {
        fail [format "%s has a W/L ratio of %.4g, where %s.%s subtracts %g" $cell $drawn $bench $figure $ratio]
    }

    set kit_name [regsub {^sg13_} $model sg13g2_]
    set avt [kit_param $mos_library ${kit_name}_delvto_mm]
    set abeta [kit_param $mos_library ${kit_name}_factuo_mm]
    set inverse [expr {1 / [dict get $areas input] + 1 / [dict get $areas output]}]
    set sigma_vth [expr {$avt * sqrt($inverse)}]
    set sigma_beta [expr {$abeta * sqrt($inverse)}]

    # gm/Id is the mean of the bench's own gm_id_per_v over the samples.
    set values [sample_figures $bench [list $figure gm_id_per_v]]
    set gm_id [mean [dict get $values gm_id_per_v]]
    set relative [expr {sqrt(($gm_id * $sigma_vth) ** 2 + $sigma_beta ** 2)}]
    puts [format "%s %s: input %.4g um2, output %.4g um2, gm/Id %.4g /V from the bench, sigma(dVth) %.4g mV" \
        $corner $cell [dict get $areas input] [dict get $areas output] $gm_id [expr {$sigma_vth * 1e3}]]
    list [sigma [dict get $values $figure]] [expr {$ratio * $relative * 100}]
}

# MAIN
set corner {}
set netlist {}
set runs {}
set samples 30
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    if {![llength $arguments]} {
        fail "option $argument has no value"
    }
    set arguments [lassign $arguments value]
    switch -- $argument {
        -corner  { set corner $value }
        -netlist { set netlist $value }
        -runs    { set runs $value }
        -samples { set samples [count_value -samples $value 2] }
        default { fail "unknown option '$argument'" }
    }
}
if {$corner eq {} || $netlist eq {} || $runs eq {}} {
    fail "usage: matching.tcl -corner CORNER -netlist SPICE -runs SIGNOFF_SPEC_FOLDER ?-samples 30?"
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set mos_library [file join $models sg13g2_moslv_mismatch.lib]
set hbt_library [file join $models sg13g2_hbt_mod_mismatch.lib]
set cells [read_netlist $netlist]

set misses 0
foreach {bench figure cell model ratio} $judged {
    if {![dict exists $cells $cell]} {
        fail "$netlist has no subcircuit $cell"
    }
    if {$ratio eq {}} {
        lassign [pair_sigmas $bench $figure $cell $model] sample hand
        set unit mV
    } else {
        lassign [mirror_sigmas $bench $figure $cell $model $ratio] sample hand
        set unit %
    }
    set error [expr {$sample / $hand - 1}]
    set verdict ok
    if {abs($error) > $tolerance} {
        set verdict miss
        incr misses
    }
    puts [format "%-18s sample %-8.5g hand %-8.5g %-3s %+6.1f %%  %s" \
        $bench.$figure $sample $hand $unit [expr {$error * 100}] $verdict]
}

if {$misses} {
    puts "matching: $misses of [expr {[llength $judged] / 5}] sigmas outside [expr {round($tolerance * 100)}] % at $corner"
    exit 1
}
puts "matching: every sigma within [expr {round($tolerance * 100)}] % at $corner"
