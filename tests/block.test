package require tcltest
namespace import ::tcltest::*
package require hoptile

source [file join [file dirname [info script]] lib.tcl]

# SCRATCH BUILD FOLDER
# The block's cells get a folder of their own beside the one of tests/hoptile.test, because
# that file lists every view in its folder and would find colamp and its primitives there.
if {[info exists env(HOPTILE_BUILD)] && $env(HOPTILE_BUILD) ne ""} {
    set env(HOPTILE_BUILD) [file join [file dirname [file normalize $env(HOPTILE_BUILD)]] block]
} else {
    set env(HOPTILE_BUILD) [file join $hop::root build test block]
}
file delete -force $env(HOPTILE_BUILD)
file mkdir $env(HOPTILE_BUILD)

source [file join $hop::root blocks colamp colamp.tcl]

proc options_file {} {
    return [hop::build_dir colamp.options]
}

proc save_options {text} {
    write_text [options_file] "$text\n"
}

# Options files of CELL, whole or partly written.
proc options_left {cell} {
    return [llength [glob -nocomplain -directory [hop::build_dir] $cell.options*]]
}

# Error, message, colamp's views and its options files that a command left.
proc block_error {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message [llength [views_of colamp]] [options_left colamp]]
}

proc spice_lines {cell} {
    return [split [string trim [read_text [hop::build_dir spice $cell.spice]]] \n]
}

proc instance_cells {cell} {
    set cells {}
    foreach line [spice_lines $cell] {
        if {[string match x* $line]} {
            lappend cells [lindex $line end]
        }
    }
    return $cells
}

proc count_lines {cell pattern} {
    set count 0
    foreach line [spice_lines $cell] {
        if {[string match $pattern $line]} {
            incr count
        }
    }
    return $count
}

# HOP::BLOCK NAMES AND OPTIONS
# These run first, on an empty folder, so that any view or options file is theirs.
test block-no-folder {a block without a folder under blocks is named} -body {
    set failed [catch {hop::block nokit} message]
    list $failed $message [llength [views_of nokit]] [options_left nokit]
} -result {1 {hop::block: no block 'nokit': blocks/nokit/nokit.tcl does not exist} 0 0}

test block-bad-name {a name that is not a block name is refused before any file is looked for} -body {
    block_error {hop::block ../colamp}
} -result {1 {hop::block: '../colamp' is not a block name} 0 0}

test block-option-unknown {an unknown option is named, and nothing is written} -body {
    block_error {hop::block colamp -gain 3}
} -result {1 {hop::block: unknown option '-gain'} 0 0}

test block-option-missing-value {an option without its value is named} -body {
    block_error {hop::block colamp -tail 5u -cl}
} -result {1 {hop::block: option -cl needs a value} 0 0}

test block-tail-garbled {a tail current that is not a number is named} -body {
    block_error {hop::block colamp -tail 5x}
} -result {1 {hop::block: option -tail '5x' is not a current (such as 5u)} 0 0}

test block-tail-negative {a negative tail current is refused} -body {
    block_error {hop::block colamp -tail -5u}
} -match glob -result {1 {hop::block: option -tail '-5u' *} 0 0}

test block-tail-zero {a tail current of zero is refused} -body {
    block_error {hop::block colamp -tail 0}
} -result {1 {hop::block: option -tail '0' must be above zero} 0 0}

test block-tail-capacitance {a capacitance given as the tail current is refused} -body {
    block_error {hop::block colamp -tail 1pF}
} -result {1 {hop::block: option -tail '1pF' is not a current (such as 5u)} 0 0}

test block-cl-garbled {a load capacitance that is not a number is named} -body {
    block_error {hop::block colamp -cl 5x}
} -result {1 {hop::block: option -cl '5x' is not a capacitance (such as 1p)} 0 0}

test block-cl-negative {a negative load capacitance is refused} -body {
    block_error {hop::block colamp -cl -5u}
} -match glob -result {1 {hop::block: option -cl '-5u' *} 0 0}

test block-cl-zero {a load capacitance of zero is refused} -body {
    block_error {hop::block colamp -cl 0}
} -result {1 {hop::block: option -cl '0' must be above zero} 0 0}

test block-cl-current {a current given as the load capacitance is refused} -body {
    block_error {hop::block colamp -cl 5uA}
} -result {1 {hop::block: option -cl '5uA' is not a capacitance (such as 1p)} 0 0}

test block-tail-above-limit {a tail of 16 reference units is refused before any cell is drawn} -body {
    list {*}[block_error {hop::block colamp -tail 20u}] [llength [views_of mirror_nmos*]]
} -result {1 {hop::block: option -tail '20u' is not 1 to 15 times the 1.25u reference at ibias} 0 0 0}

# TAIL RATIO
test tail-ratio-top {15 reference units is the largest tail} -body {
    hop::blocks::colamp::tail_ratio 18.75e-6
} -result 15

test tail-ratio-above-top {16 reference units is refused} -body {
    list [catch {hop::blocks::colamp::tail_ratio 20e-6} message] $message
} -result {1 {hop::block: option -tail '20u' is not 1 to 15 times the 1.25u reference at ibias}}

test tail-ratio-bottom {one reference unit is the smallest tail} -body {
    hop::blocks::colamp::tail_ratio 1.25e-6
} -result 1

test tail-ratio-below-bottom {half a reference unit is refused} -body {
    list [catch {hop::blocks::colamp::tail_ratio 0.625e-6} message] $message
} -result {1 {hop::block: option -tail '625n' is not 1 to 15 times the 1.25u reference at ibias}}

test tail-ratio-not-multiple {a tail between two multiples of the reference is refused} -body {
    list [catch {hop::blocks::colamp::tail_ratio 4.4e-6} message] $message
} -result {1 {hop::block: option -tail '4.4u' is not 1 to 15 times the 1.25u reference at ibias}}

test tail-ratio-design {the design's 5 uA tail is four reference units} -body {
    hop::blocks::colamp::design_ratio
} -result 4

# BUILDS
# The first build makes every device variant and takes most of this file's time. The later
# ones reuse the variants and read one another's views where they can.
test block-cl-saved {a build saves every option, the given -cl and the default -tail} -body {
    set cell [hop::block colamp -cl 4p]
    list $cell [read_text [options_file]] [options_left colamp] [llength [views_of colamp]]
} -result [list colamp "-tail 5u -cl 4p\n" 1 3]

test block-instances {the block's subcircuit places the pair and both mirrors} -body {
    list [lindex [spice_lines colamp] 0] [lsort [instance_cells colamp]]
} -result {{.subckt colamp inp inn out ibias vdd vss} {mirror_nmos mirror_pmos pair_npn}}

test block-design-tail-cell {the design's tail cell is the 1:4 mirror_nmos, four output units of two halves} -body {
    list [lindex [spice_lines mirror_nmos] 0] [count_lines mirror_nmos xmo*] [count_lines mirror_nmos xmi*]
} -result {{.subckt mirror_nmos in out vss} 8 2}

test block-rebuild-saved {a rebuild takes the saved options and fills in the defaults} -body {
    save_options "-cl 2p"
    set cell [hop::block::rebuild colamp]
    list $cell [read_text [options_file]]
} -result [list colamp "-tail 5u -cl 2p\n"]

test block-default {a build without options saves the design's values} -body {
    hop::block colamp
    read_text [options_file]
} -result "-tail 5u -cl 1p\n"

test block-tail-own-cell {a tail of 10 uA builds the tail cell mirror_nmos_1to8} -body {
    set design_tail [read_text [hop::build_dir spice mirror_nmos.spice]]
    hop::block colamp -tail 10u
    list [read_text [options_file]] [llength [views_of mirror_nmos_1to8]]
} -result [list "-tail 10u -cl 1p\n" 3]

test block-tail-own-cell-units {the 1:8 tail cell has eight output units of two halves} -body {
    list [lindex [spice_lines mirror_nmos_1to8] 0] [count_lines mirror_nmos_1to8 xmo*] \
        [count_lines mirror_nmos_1to8 xmi*]
} -result {{.subckt mirror_nmos_1to8 in out vss} 16 2}

test block-tail-own-cell-named {the block's subcircuit places the 1:8 tail cell} -body {
    lsort [instance_cells colamp]
} -result {mirror_nmos_1to8 mirror_pmos pair_npn}

test block-tail-design-cell-kept {the design's mirror_nmos stays the 1:4 mirror} -body {
    list [expr {[read_text [hop::build_dir spice mirror_nmos.spice]] eq $design_tail}] \
        [count_lines mirror_nmos xmo*]
} -result {1 8}

# DECLARED SYMMETRY
proc symmetry_lines {} {
    return [lmap line [split [string trim [read_text [hop::symmetry::path colamp]]] \n] {
        if {[string match #* $line]} continue
        set line
    }]
}

proc symmetry_groups {} {
    set groups {}
    foreach line [lrange [symmetry_lines] 2 end] {
        lappend groups [lrange $line 0 [expr {[lindex $line 0] eq "equal" ? 2 : 1}]]
    }
    return [lsort -unique $groups]
}

test block-symmetry-written {the 1:8 build declares the pair's axis, three departures and two equal routes} -body {
    list {*}[lrange [symmetry_lines] 0 1] [symmetry_groups]
} -match glob -result {{cell colamp} {axis x *} {{departure ibias} {departure load_outline} {departure out} {equal base_wires a} {equal base_wires b} {equal collector_legs a} {equal collector_legs b}}}

test block-symmetry-axis {the declared axis is the middle of the block's outline} -body {
    lassign [lindex [symmetry_lines] 1] - - axis
    lassign [dict get [hop::record test colamp] extent] x1 - x2 -
    expr {abs($axis - ($x1 + $x2) / 2.0) < 1e-9}
} -result 1

test symmetry-no-axis-no-file {a draw that names no axis leaves no declaration, and an old one goes} -body {
    write_text [hop::symmetry::path nokit] "cell nokit\n"
    hop::symmetry::reset
    list [hop::symmetry::write nokit] [file exists [hop::symmetry::path nokit]]
} -result {{} 0}

proc symmetry_error {script} {
    hop::place::new_cell symmetry_scratch
    hop::symmetry::reset
    set failed [catch {uplevel 1 $script} message]
    hop::symmetry::reset
    return [list $failed $message]
}

test symmetry-departure-without-axis {departures without an axis are refused} -body {
    symmetry_error {
        hop::symmetry::departure stub {hop::route::rect metal1 0 0 1 1}
        hop::symmetry::write nokit
    }
} -result {1 {hop::symmetry: nokit declares departures but no axis}}

test symmetry-one-side {an equal route with one side is refused} -body {
    symmetry_error {
        hop::symmetry::axis x 0
        hop::symmetry::equal legs a {hop::route::rect metal2 0 0 1 1}
        hop::symmetry::write nokit
    }
} -result {1 {hop::symmetry: equal route legs has sides a, not two}}

test symmetry-poly-refused {a shape off the wiring layers is refused in a group} -body {
    symmetry_error {hop::symmetry::departure gate {hop::route::rect poly 0 0 1 1}}
} -result {1 {hop::symmetry: gate: poly is not a wiring layer}}

test symmetry-bad-axis {an axis that is not x or y, or not a number, is refused} -body {
    list [symmetry_error {hop::symmetry::axis z 1}] [symmetry_error {hop::symmetry::axis x 1x}]
} -result {{1 {hop::symmetry: axis direction 'z' is not x or y}} {1 {hop::symmetry: axis position '1x' is not a number}}}

test symmetry-innermost-group {a shape goes to the innermost group only, and the group ends with its body} -body {
    hop::place::new_cell symmetry_scratch
    hop::symmetry::reset
    hop::symmetry::axis y 0.5
    hop::symmetry::departure outer {
        hop::route::rect metal1 0 0 1 1
        hop::symmetry::equal inner a {hop::route::rect metal2 0 0 1 0.3}
    }
    hop::symmetry::equal inner b {hop::route::rect metal2 0 0.7 1 1}
    hop::route::rect metal3 0 0 1 1
    set path [hop::symmetry::write nokit]
    set lines [lrange [split [string trim [read_text $path]] \n] 1 end]
    file delete $path
    hop::symmetry::reset
    set lines
} -result {{cell nokit} {axis y 0.500} {departure outer shape Metal1 0.000 0.000 1.000 1.000} {equal inner a shape Metal2 0.000 0.000 1.000 0.300} {equal inner b shape Metal2 0.000 0.700 1.000 1.000}}

test symmetry-turned-instance {a turned instance cannot be declared} -body {
    symmetry_error {hop::symmetry::departure turned {hop::place::instance pair_npn xturned 0 0 90}}
} -result {1 {hop::symmetry: turned: instance xturned is turned, and only unturned instances can be declared}}

# REBUILD FROM A GARBLED FILE
test block-rebuild-not-list {a rebuild from an options file that is not a list fails and leaves the file} -body {
    save_options "-tail 5u -cl \{1p"
    list [catch {hop::block::rebuild colamp} message] $message [read_text [options_file]]
} -result [list 1 {hop::block: colamp.options is not a list of options} "-tail 5u -cl \{1p\n"]

test block-rebuild-bad-value {a rebuild from a saved value that is not a current fails naming the option} -body {
    save_options "-tail five -cl 1p"
    list [catch {hop::block::rebuild colamp} message] $message
} -result {1 {hop::block: option -tail 'five' is not a current (such as 5u)}}

test block-rebuild-unknown-option {a rebuild from a saved option that the block does not have fails} -body {
    save_options "-tail 5u -gain 3"
    list [catch {hop::block::rebuild colamp} message] $message
} -result {1 {hop::block: unknown option '-gain'}}

# HOP::CHECK STUBS
# The stubs in tests/cases/check_stub stand in for make and signoff. STUB_MODE picks what they
# do, and each call appends a line to the file named by STUB_RECORD.
set stubs [file join $hop::root tests cases check_stub]
set path_before $env(PATH)

proc record_file {} {
    return [hop::build_dir stub_calls]
}

# The calls the stubs saw, without the folder they ran in.
proc stub_calls {} {
    if {![file exists [record_file]]} {
        return {}
    }
    set calls {}
    foreach line [split [string trim [read_text [record_file]]] \n] {
        regexp {^(.*) in (.*)$} $line -> call folder
        lappend calls $call
    }
    return $calls
}

proc with_stubs {mode path body} {
    global env
    set saved [list $env(PATH) [array get env STUB_MODE] [array get env STUB_RECORD]]
    file delete [record_file]
    set env(PATH) $path
    set env(STUB_MODE) $mode
    set env(STUB_RECORD) [record_file]
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) [lindex $saved 0]
        unset -nocomplain env(STUB_MODE) env(STUB_RECORD)
        foreach pairs [lrange $saved 1 end] {
            array set env $pairs
        }
    }
}

proc check_with {mode} {
    global stubs env
    with_stubs $mode $stubs:$env(PATH) {
        set failed [catch {hop::check colamp} message]
    }
    return [list $failed $message [stub_calls]]
}

# Lines put on stdout while SCRIPT runs, each with the time it came, passed on as well.
proc printed_by {script} {
    global printed
    set printed {}
    rename ::puts ::block_test_puts
    # Magic renames clock, so the time is read from ::tcl::clock.
    proc ::puts {args} {
        if {[llength $args] == 1} {
            lappend ::printed [list [::tcl::clock::milliseconds] [lindex $args 0]]
        }
        ::block_test_puts {*}$args
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::block_test_puts ::puts
    }
    return $printed
}

# HOP::CHECK OPTIONS AGAINST THE BENCHES
test check-cl-above {a saved -cl above the design's is named, and nothing is run} -body {
    save_options "-tail 5u -cl 4p"
    check_with pass
} -result {1 {hop::check: colamp was built with -cl 4p (the benches of signoff/colamp.toml judge 1p); nothing was built or run} {}}

test check-cl-below {a saved -cl below the design's is named} -body {
    save_options "-tail 5u -cl 0.5p"
    check_with pass
} -result {1 {hop::check: colamp was built with -cl 500f (the benches of signoff/colamp.toml judge 1p); nothing was built or run} {}}

test check-tail-above {a saved -tail above the design's is named} -body {
    save_options "-tail 10u -cl 1p"
    check_with pass
} -result {1 {hop::check: colamp was built with -tail 10u (the benches of signoff/colamp.toml judge 5u); nothing was built or run} {}}

test check-tail-below {a saved -tail below the design's is named} -body {
    save_options "-tail 2.5u -cl 1p"
    check_with pass
} -result {1 {hop::check: colamp was built with -tail 2.5u (the benches of signoff/colamp.toml judge 5u); nothing was built or run} {}}

test check-both-differ {both options are named when both differ} -body {
    save_options "-tail 10u -cl 4p"
    check_with pass
} -result {1 {hop::check: colamp was built with -tail 10u (the benches of signoff/colamp.toml judge 5u), -cl 4p (the benches of signoff/colamp.toml judge 1p); nothing was built or run} {}}

test check-options-not-list {an options file that is not a list fails naming the file} -body {
    save_options "-tail 5u -cl \{1p"
    check_with pass
} -match glob -result {1 {hop::check: *colamp.options*} {}}

test check-options-bad-value {a saved value that is not a current fails naming the file and the option} -body {
    save_options "-tail five -cl 1p"
    lassign [check_with pass] failed message calls
    list $failed [string match *colamp.options* $message] [string match "*option -tail 'five'*" $message] $calls
} -result {1 1 1 {}}

test check-options-unknown {a saved option that the block does not have fails naming the file} -body {
    save_options "-tail 5u -gain 3"
    lassign [check_with pass] failed message calls
    list $failed [string match *colamp.options* $message] [string match *-gain* $message] $calls
} -result {1 1 1 {}}

test check-no-configuration {a name without a configuration fails, and nothing is run} -body {
    with_stubs pass $stubs:$env(PATH) {
        set failed [catch {hop::check nokit} message]
    }
    list $failed $message [stub_calls]
} -result {1 {hop::check: no configuration signoff/nokit.toml} {}}

test check-bad-name {a name that is not a configuration name is refused} -body {
    with_stubs pass $stubs:$env(PATH) {
        set failed [catch {hop::check ../nokit} message]
    }
    list $failed $message [stub_calls]
} -result {1 {hop::check: '../nokit' is not a configuration name} {}}

# HOP::CHECK RUNS
test check-no-options-file {without saved options the design is taken, and make runs before signoff} -body {
    file delete [options_file]
    check_with pass
} -result {0 {SIGNOFF PASS colamp (signed off)} {{make colamp} {signoff run signoff/colamp.toml}}}

test check-runs-in-root {make and signoff run in the project's root} -body {
    lsort -unique [lmap line [split [string trim [read_text [record_file]]] \n] {
        regsub {^.* in } $line {}
    }]
} -result [list [file normalize $hop::root]]

test check-pass {saved design values and SIGNOFF PASS with exit 0 return the verdict line and keep both logs} -body {
    save_options "-tail 5u -cl 1p"
    list {*}[check_with pass] [read_text [hop::build_dir check colamp.make.log]] \
        [read_text [hop::build_dir check colamp.log]]
} -result [list 0 {SIGNOFF PASS colamp (signed off)} {{make colamp} {signoff run signoff/colamp.toml}} \
    "make: Nothing to be done for 'colamp'.\n" "drc   colamp   ok\nSIGNOFF PASS colamp (signed off)\n"]

test check-options-other-spelling {saved design values in another SPICE spelling pass} -body {
    save_options "-tail 5uA -cl 1e-12"
    lrange [check_with pass] 0 1
} -result {0 {SIGNOFF PASS colamp (signed off)}}

test check-open-streamed {SIGNOFF OPEN with exit 0 is returned, and each line is printed as it comes} -body {
    file delete [options_file]
    set lines [printed_by {
        set result [lrange [check_with open] 0 1]
    }]
    set texts [lmap line $lines {lindex $line 1}]
    set gap [expr {[lindex $lines end 0] - [lindex $lines 1 0]}]
    list $result $texts [expr {$gap >= 500}]
} -result {{0 {SIGNOFF OPEN colamp (not signed off)}} {{make: Nothing to be done for 'colamp'.} {drc   colamp   ok} {SIGNOFF OPEN colamp (not signed off)}} 1}

test check-no-verdict-line {exit 0 without a verdict line fails} -body {
    check_with silent
} -match glob -result {1 {hop::check: verdict: no verdict line at the end of the run, last line: 'lvs   colamp   ok'*} {{make colamp} {signoff run signoff/colamp.toml}}}

test check-signoff-fail {SIGNOFF FAIL with exit 1 fails} -body {
    check_with fail
} -match glob -result {1 {hop::check: verdict: the run exited 1: SIGNOFF FAIL colamp (not signed off)*} {{make colamp} {signoff run signoff/colamp.toml}}}

test check-signoff-killed {a signoff killed by SIGKILL after a verdict line fails with 137} -body {
    check_with killed
} -match glob -result {1 {hop::check: verdict: the run exited 137: SIGNOFF OPEN colamp (not signed off)*} {{make colamp} {signoff run signoff/colamp.toml}}}

test check-signoff-killed-usr1 {a signoff killed by SIGUSR1 counts as 128 plus 10} -body {
    check_with killed-usr1
} -match glob -result {1 {hop::check: verdict: the run exited 138: SIGNOFF OPEN colamp (not signed off)*} {{make colamp} {signoff run signoff/colamp.toml}}}

test check-verdict-message {a refused run's error holds the verdict and no line of Tcl's own} -body {
    lindex [check_with fail] 1
} -result {hop::check: verdict: the run exited 1: SIGNOFF FAIL colamp (not signed off)}

test check-make-fail {a failing make stops the check before signoff} -body {
    check_with make-fail
} -result {1 {hop::check: make colamp exited 2} {{make colamp}}}

test check-signoff-missing {a signoff that is not on PATH fails the check} -body {
    set only_make [hop::build_dir make_only]
    file mkdir $only_make
    file copy -force [file join $stubs make] $only_make
    # The real signoff must not be found, so PATH holds the system folders only.
    set path $only_make:/usr/bin:/bin
    set found [lmap folder [split $path :] {
        expr {[file executable [file join $folder signoff]] ? $folder : [continue]}
    }]
    if {[llength $found]} {
        error "signoff is installed in $found, so this case cannot hide it"
    }
    with_stubs pass $path {
        set failed [catch {hop::check colamp} message]
    }
    list $failed [string match "hop::check: can't run signoff: *" $message] [stub_calls]
} -result {1 1 {{make colamp}}}

test check-environment-restored {PATH and the stub variables are as they were after the cases} -body {
    list [expr {$env(PATH) eq $path_before}] [info exists env(STUB_MODE)] [info exists env(STUB_RECORD)]
} -result {1 0 0}

cleanupTests
