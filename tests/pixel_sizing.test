package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set sizing [file join $root blocks pixel sizing.tcl]
set compare [file join $root benches compare.tcl]
set pairs [file join $root benches pixel hand_pairs.txt]
set work [file normalize [makeDirectory pixel_sizing_work]]

proc run_sizing {args} {
    global sizing work
    set code [catch {exec tclsh $sizing -work [file join $work devices] {*}$args 2>@1} output]
    return [list $code $output]
}

# Figures of one corner from the script's output.
proc corner_figures {output corner} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line "^$corner\\.(\\w+) = (\\S+)$" $output] {
        dict set figures $name $value
    }
    return $figures
}

# The sizing script's procedures, in an interpreter of their own.
interp create sized
sized eval [list set argv0 [info script]]
sized eval [list set argv {}]
sized eval [list source $sizing]

set good {gate_margin_v 0.2 low_margin_v 0.2 window_v 0.7 sweep_low_margin_v 0.02 sweep_high_margin_v 0.02 weak_end_ua 2.5
    spread_ratio_100p 0.5 spread_ratio_100n 0.5 edge_mv_100p 60 edge_mv_100n 60}
set spec {surround_smoothing {min 0.1 max 0.9} edge_response {min 20}}

# DESIGN
set written [file join $work cells]
set design [run_sizing -cells $written]

test sizing-design-passes {the design's sizing exits 0} -body {
    lindex $design 0
} -result 0

test sizing-both-limits {both headroom limits, the window and the sweep margins are printed at every corner} -body {
    set missing {}
    foreach corner {tt ss ff} {
        set figures [corner_figures [lindex $design 1] $corner]
        foreach name {gate_v gate_limit_v gate_margin_v low_v low_margin_v window_v sweep_low_margin_v sweep_high_margin_v slope_mv_dec weak_end_ua isat_na r_mohm} {
            if {![dict exists $figures $name]} { lappend missing $corner.$name }
        }
    }
    set missing
} -result {}

test sizing-window-ss {the node window at ss is at least 0.5 V} -body {
    expr {[dict get [corner_figures [lindex $design 1] ss] window_v] >= 0.5}
} -result 1

test sizing-cells-current {the committed cells are those the sizing script writes} -body {
    set differ {}
    foreach cell {photoreceptor tilebias hres follower outamp pixel} {
        if {[read_text [file join $written $cell.spice]] ne [read_text [file join $root blocks pixel $cell.spice]]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

test sizing-bench-sources {the benches bias the cells as the size table does, the image bench four pixels to a row line} -body {
    set output [lindex $design 1]
    foreach name {ib ig io bias_current} { regexp -line "^size\\.$name = (\\S+)\$" $output -> size($name) }
    set found {}
    set count 0
    foreach {bench pixels} {photo 1 hres 1 hres_step 1 image 4} {
        set deck [read_text [file join $root benches pixel $bench.sp]]
        lappend found [regexp -line {^xbias vb iref vdd 0 tilebias$} $deck] [regexp -line {^v\w* vb } $deck]
        set reference none
        regexp -line {^iiref vdd iref (\S+)$} $deck -> reference
        lappend found [expr {[string is double [string map {n e-9} $reference]] && abs([string map {n e-9} $reference] / $size(bias_current) - 1) < 1e-9}]
        foreach {- line current} [regexp -all -inline -line {^i\w+ vdd (ib|ibg|ibo)\w* (\S+)$} $deck] {
            incr count
            set name [dict get {ib ib ibg ig ibo io} $line]
            lappend found [expr {abs([string map {n e-9} $current] / double($pixels) / $size($name) - 1) < 1e-9}]
        }
    }
    list $count [lsort -unique $found]
} -result {17 {0 1}}

test sizing-well-cap-bench {the photo bench adds the well capacitance that the sizing script works out} -body {
    regexp -line {^well_cap_ff = (\S+)$} [lindex $design 1] -> hand
    regexp -line {^\.param cwell = ([0-9.]+)f$} [read_text [file join $root benches pixel photo.sp]] -> bench
    expr {abs($bench / $hand - 1) < 1e-3}
} -result 1

# LIMITS
test limits-good {figures inside every limit give no miss} -body {
    sized eval [list misses_of tt $good $spec]
} -result {}

test limits-at-edge {figures exactly at each limit give no miss} -body {
    sized eval [list misses_of tt {gate_margin_v 0 low_margin_v 0 window_v 0.5 sweep_low_margin_v 0 sweep_high_margin_v 0 weak_end_ua 1.0
        spread_ratio_100p 0.1 spread_ratio_100n 0.9 edge_mv_100p 20 edge_mv_100n 20} $spec]
} -result {}

foreach {figure value} {gate_margin_v -0.001 low_margin_v -0.001 window_v 0.499 sweep_low_margin_v -0.001 sweep_high_margin_v -0.001 weak_end_ua 0.999
        spread_ratio_100p 0.0999 spread_ratio_100n 0.0999 edge_mv_100p 19.99 edge_mv_100n 19.99} {
    test limits-past-$figure "$figure just past its lower limit is a miss" -body {
        sized eval [list misses_of ss [dict replace $good $figure $value] $spec]
    } -match glob -result "{ss.$figure = $value, limit >= *}"
}

foreach figure {spread_ratio_100p spread_ratio_100n} {
    test limits-above-$figure "$figure just past its upper limit is a miss" -body {
        sized eval [list misses_of ss [dict replace $good $figure 0.9001] $spec]
    } -result "{ss.$figure = 0.9001, limit <= 0.9}"
}

test limits-missing {a missing figure is a miss} -body {
    sized eval [list misses_of ff [dict remove $good window_v] $spec]
} -result {{ff.window_v is missing}}

test limits-missing-edge {a missing image figure is a miss} -body {
    sized eval [list misses_of ff [dict remove $good edge_mv_100n] $spec]
} -result {{ff.edge_mv_100n is missing}}

test limits-garbled {a figure that is not a number is a miss} -body {
    sized eval [list misses_of ff [dict replace $good low_margin_v nan] $spec]
} -result {{ff.low_margin_v is 'nan', not a number}}

test limits-from-file {the image rows' bounds are read from the locked limits} -body {
    sized eval [list read_spec_limits [file join $root signoff tile.limits.toml] {edge_response surround_smoothing}]
} -result {edge_response {min 20} surround_smoothing {min 0.1 max 0.9}}

test limits-file-no-row {a limits file without an image row fails} -body {
    set path [file join $work no_row.toml]
    write_text $path "\[\[spec\]\]\nname = \"edge_response\"\nmin = 20\n"
    list [catch {exec tclsh << [format {set argv0 x; set argv {}; source %s; read_spec_limits %s {edge_response surround_smoothing}} [list $sizing] [list $path]] 2>@1} output] $output
} -match glob -result {1 {*has no spec row surround_smoothing*}}

test limits-file-garbled {a bound that is not a number fails} -body {
    set path [file join $work garbled.toml]
    write_text $path "\[\[spec\]\]\nname = \"edge_response\"\nmin = twenty\n"
    list [catch {exec tclsh << [format {set argv0 x; set argv {}; source %s; read_spec_limits %s {edge_response}} [list $sizing] [list $path]] 2>@1} output] $output
} -match glob -result {1 {*the min of a spec row is 'twenty', not a number*}}

# FIGURES FROM DEVICE RESULTS
# A device run's results, made up. The swept load falls 60 mV a decade, and 70 mV a decade from
# index BEND of the sweep (twentieth decades from 100 pA). With BEND 40 the quarter decade from
# index 39 falls 3 + 4 x 3.5 = 17 mV, 68 mV a decade, the first past 1.1 x 60: 100 pA x 10^(39/20).
proc devices {{bend 121} {bias 0.15} {follower 0.12} {output 0.13}} {
    set swept {}
    set level 0.8
    for {set index 0} {$index < 121} {incr index} {
        lappend swept $level
        set level [expr {$level - ($index < $bend ? 0.003 : 0.0035)}]
    }
    # kappa 0.8 on both amplifiers: a gate step of U_T ln 2 / 0.8 at 27 C
    set step [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log(2) / 0.8}]
    set result [dict create dim_v 0.70 bright_v 0.45 vb_v 0.60 level_v 0.58 load_ohm 2e6 qd_dim_gate_v 0.81 qd_100n_gate_v 0.62 qd_top_gate_v 1.06 \
        low_bias_v $bias low_follower_v $follower low_output_v $output swept $swept]
    foreach background {100p 100n} {
        dict set result pass_half_${background}_a 0.625e-9
        dict set result working_follower_${background}_v 0.5
        dict set result twice_follower_${background}_v [expr {0.5 + $step}]
        dict set result working_output_${background}_v 0.6
        dict set result twice_output_${background}_v [expr {0.6 + $step}]
    }
    return $result
}
set tt_corner {name tt process tt vdd 1.2 temp 27}

test figures-low-greatest {the lower limit is the greatest of the three inputs' limits, in each order} -body {
    lmap order {{0.20 0.10 0.15} {0.10 0.20 0.15} {0.10 0.15 0.20}} {
        dict get [sized eval [list figures $tt_corner [sized eval set sizes] [devices 121 {*}$order]]] low_v
    }
} -result {0.2 0.2 0.2}

test figures-weak-end {the load leaves weak inversion where its slope over a quarter decade first passes 1.1 times its slope at 100 pA} -body {
    set result [sized eval [list figures $tt_corner [sized eval set sizes] [devices 40]]]
    format %.4g [dict get $result weak_end_ua]
} -result 0.008913

test figures-weak-end-past {a slope that never rises puts the end past the sweep, at 100 uA} -body {
    set result [sized eval [list figures $tt_corner [sized eval set sizes] [devices]]]
    list [format %.4g [dict get $result weak_end_ua]] [format %.4g [dict get $result load_slope_mv_dec]]
} -result {100 60}

test figures-hand {slope, saturation current and gate of the hand figures} -body {
    set result [sized eval [list figures $tt_corner [sized eval set sizes] [devices]]]
    lmap name {slope_mv_dec isat_na r_mohm gate_v gate_margin_v} { format %.4g [dict get $result $name] }
} -result {59.56 1.25 41.38 0.81 0.24}

# With kappa 0.8, a pass device half at 0.625 nA (I_s 1.25 nA) and a follower tail of 0.5 nA the
# ratio is 1.25 / 0.4. The spread
# and edge were solved apart in numpy on the same 4x4 network: 0.558459 east, 0.550193 north-east,
# and with 2 MOhm, 40 nA and a 60 mV step, 59.0684 mV in rows 0 and 3 against 59.9013 in rows 1 and 2.
test figures-network {conductance ratio, space constant, spread and edge of the linear network} -body {
    set result [sized eval [list figures $tt_corner [sized eval set sizes] [devices]]]
    lmap name {kappa_follower_100p conductance_ratio_100p space_constant_100n spread_e_100p spread_ne_100n spread_ratio_100p edge_mv_100p edge_mv_100n} {
        format %.6g [dict get $result $name]
    }
} -result {0.8 3.125 1.76777 0.558459 0.550193 0.558459 59.0684 59.0684}

test figures-network-background {each background takes its own pass device} -body {
    set result [sized eval [list figures $tt_corner [sized eval set sizes] [dict replace [devices] pass_half_100n_a 1.25e-9]]]
    lmap name {conductance_ratio_100p conductance_ratio_100n} { format %.6g [dict get $result $name] }
} -result {3.125 6.25}

test figures-least-edge {the least row of the edge is picked wherever it stands} -body {
    set rows {}
    foreach least {0 3 1} {
        set outputs {}
        for {set row 0} {$row < 4} {incr row} {
            set step [expr {$row == $least ? 0.01 : 0.02 + 0.001 * $row}]
            lappend outputs 0.0 0.0 $step $step
        }
        lappend rows [sized eval [list least_edge $outputs]]
    }
    set rows
} -result {0.01 0.01 0.01}

test figures-network-uncoupled {with no connection each node sits at its photoreceptor} -body {
    sized eval {network 0.0 [lmap index [tile_indices] {expr {[lindex $index 0] + 0.1 * [lindex $index 1]}}]}
} -result {0.0 0.1 0.2 0.30000000000000004 1.0 1.1 1.2 1.3 2.0 2.1 2.2 2.3 3.0 3.1 3.2 3.3}

test figures-solve-singular {a singular network fails} -body {
    list [catch {sized eval {solve {{1.0 1.0} {1.0 1.0}} {1.0 2.0}}} message] $message
} -result {1 {the network matrix is singular}}

# The locked limits with the ss corner alone, where the gate margin is least.
proc ss_limits {} {
    global root work
    set text [read_text [file join $root signoff tile.limits.toml]]
    set blocks [regexp -all -inline {\[\[corner\]\][^\[]*} $text]
    set kept [lsearch -all -inline -regexp $blocks {name = "ss"}]
    set path [file join $work ss.limits.toml]
    write_text $path "[join $kept {}][string range $text [string first {[[spec]]} $text] end]"
    return $path
}

test sizing-gate-break {a level 18 of 27 units up, whose pass gate at ss is just past R6, exits 1 and names the gate margin} -body {
    lassign [run_sizing -divider 9,18 -limits [ss_limits]] code output
    list $code [regexp -line {^miss: ss\.gate_margin_v = -} $output] [regexp -line {^tt\.} $output]
} -result {1 1 0}

test sizing-out-of-reach {a device that can't reach its current in the run fails} -body {
    run_sizing -divider 8,19
} -match glob -result {1 *the run gave no qd_top_gate_v, so a device did not reach its current*}

# A run's output as ngspice prints it: NAME = NUMBER lines, then the swept load's 121 levels.
proc device_output {names} {
    set lines [lmap name $names { format "%-20s=  7.000000e-01" $name }]
    for {set index 0} {$index < 121} {incr index} {
        lappend lines [format "%d\t%e\t%e" $index [expr {$index * 0.05}] [expr {0.8 - 0.003 * $index}]]
    }
    join $lines \n
}
set required {dim_v bright_v load_ohm vb_v level_v qd_dim_gate_v qd_100n_gate_v pass_half_100p_a pass_half_100n_a qd_top_gate_v low_bias_v
    low_follower_v working_follower_100p_v twice_follower_100p_v working_follower_100n_v twice_follower_100n_v
    low_output_v working_output_100p_v twice_output_100p_v working_output_100n_v twice_output_100n_v}

# parse_devices in a tclsh of its own, because it exits on a failure; returns the exit code and
# what it printed.
proc parse_run {output} {
    global sizing work required
    set path [file join $work device_output.txt]
    set handle [open $path w]
    puts -nonewline $handle $output
    close $handle
    set script [format {
        set argv0 parse
        set argv {}
        source %s
        set figures [parse_devices deck.sp [read_file %s] %s]
        puts "[dict get $figures twice_output_100n_v] [llength [dict get $figures swept]]"
    } [list $sizing] [list $path] [list $required]]
    set code [catch {exec tclsh << $script 2>@1} result]
    return [list $code $result]
}

test parse-devices-all {a run that gives every figure and 121 levels is read} -body {
    parse_run [device_output $required]
} -result {0 {7.000000e-01 121}}

test parse-devices-no-output-input {a run without the output amplifier's input figure fails} -body {
    parse_run [device_output [lrange $required 0 end-1]]
} -match glob -result {1 *the run gave no twice_output_100n_v, so a device did not reach its current*}

test parse-devices-garbled {a figure that is not a number fails} -body {
    parse_run [string map {"low_bias_v          =  7.000000e-01" "low_bias_v          =  nan"} [device_output $required]]
} -match glob -result {1 *low_bias_v is 'nan', not a number*}

test parse-devices-short-sweep {a sweep of fewer than 121 levels fails} -body {
    parse_run [join [lrange [split [device_output $required] \n] 0 end-1] \n]
} -match glob -result {1 *gave 120 points, not 121*}

# BAD INPUT
test sizing-bad-option {an unknown option fails} -body {
    run_sizing -width 3
} -match glob -result {1 *unknown option '-width'*}

test sizing-no-value {an option without a value fails} -body {
    run_sizing -cells
} -match glob -result {1 *-cells has no value*}

test sizing-bad-ib {a current that is not a number fails} -body {
    run_sizing -ib ten
} -match glob -result {1 *-ib takes a current in amperes, not 'ten'*}

test sizing-bad-divider {a divider that is not two whole numbers of units fails} -body {
    run_sizing -divider 14:13
} -match glob -result {1 *-divider takes the units above and below the level as ABOVE,BELOW, not '14:13'*}

test sizing-no-kit {a kit that can't be read fails} -body {
    list [catch {exec env PDK_ROOT=[file join $work nokit] tclsh $sizing -work [file join $work devices]} output] $output
} -match glob -result {1 {sizing: can't read *nokit/ihp-sg13g2/*}}

test sizing-no-corner {a limits file without corners fails} -body {
    set copy [file join $work sizing_copy]
    file mkdir [file join $copy blocks pixel] [file join $copy signoff] [file join $copy tcl]
    file copy -force $sizing [file join $copy blocks pixel sizing.tcl]
    file copy -force [file join $root tcl script.tcl] [file join $copy tcl script.tcl]
    set limits [read_text [file join $root signoff tile.limits.toml]]
    write_text [file join $copy signoff tile.limits.toml] [regsub -all -line {^\[\[corner\]\]$} $limits {}]
    list [catch {exec tclsh [file join $copy blocks pixel sizing.tcl] -work [file join $work devices]} output] [lindex [split $output \n] end]
} -match glob -result {1 {*no \[\[corner\]\] in*tile.limits.toml}}

# HAND AGAINST BENCH
# The sizing script's slope, saturation current, edge and spreads against the benches on the
# schematic at tt, as signoff simulates them. The temperature is given so that a row's hot case
# adds no second run.
set hand [file join $work sizing.txt]
write_text $hand [lindex $design 1]
set out [file join $work sim]
set sim_code [catch {exec sh -c "cd '$root' && signoff sim signoff/tile.toml photo hres image --schematic --corner tt --at temp=27 --samples 0 --out '$out' >'$work/sim.log' 2>&1"}]
proc compare_hand {hand_path} {
    global compare pairs out
    set logs {}
    foreach bench {photo hres image} {
        lappend logs $bench=[lindex [glob -nocomplain [file join $out spec $bench tt* post.log]] 0]
    }
    set code [catch {exec tclsh $compare -corner tt -hand $hand_path -pairs $pairs {*}$logs 2>@1} output]
    return [list $code $output]
}

test hand-bench-tt {slope, saturation current, edge and spreads of the sizing script agree with the benches at tt} -body {
    list $sim_code [compare_hand $hand]
} -match glob -result {0 {0 *every figure within its tolerance (10, 15 %) at tt*}}

test hand-bench-no-diagonal {a north-east spread of a network without diagonals, 0.293, is caught} -body {
    set wrong [file join $work sizing_diagonal.txt]
    write_text $wrong [regsub -line {^tt\.spread_ne_100p = .*$} [lindex $design 1] {tt.spread_ne_100p = 0.293}]
    compare_hand $wrong
} -match glob -result {1 *image.spread_ne_step*miss*}

test hand-bench-edge-sign {an edge of photoreceptor minus network, the wrong sign, is caught} -body {
    set wrong [file join $work sizing_sign.txt]
    regexp -line {^tt\.edge_mv_100p = (\S+)$} [lindex $design 1] -> edge
    write_text $wrong [regsub -line {^tt\.edge_mv_100p = .*$} [lindex $design 1] "tt.edge_mv_100p = [expr {-$edge}]"]
    compare_hand $wrong
} -match glob -result {1 *image.edge_mv_100p*miss*}

test hand-bench-n-slope {a slope of n U_T ln 10 (n = 1.21) is caught} -body {
    set wrong [file join $work sizing_n.txt]
    write_text $wrong [regsub -line {^tt\.slope_mv_dec = .*$} [lindex $design 1] {tt.slope_mv_dec = 72.07}]
    compare_hand $wrong
} -match glob -result {1 *photo.slope_mv_dec*miss*}

test hand-bench-ib {a saturation current worked from Ib instead of Ib/2 through Q_d, twice the design's, is caught} -body {
    set wrong [file join $work sizing_ib.txt]
    write_text $wrong [regsub -line {^tt\.isat_na = .*$} [lindex $design 1] {tt.isat_na = 2.5}]
    compare_hand $wrong
} -match glob -result {1 *hres.isat_na*miss*}

interp delete sized
cleanupTests
