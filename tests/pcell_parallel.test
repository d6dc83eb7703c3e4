package require tcltest
namespace import ::tcltest::*

# R17: the kit's SG13_dev library writes a fixed-name file into the temporary folder while
# the helper loads it, so helper calls that start together must each run with a folder of
# their own. These cases start the calls as separate processes, as make -j or a second
# build on the machine does.

set root [file normalize [file join [file dirname [info script]] ..]]
set call [file join $root tests cases pcell_call.tcl]
source [file join $root tcl hoptile hoptile.tcl]
source [file join $root tests lib.tcl]

# Starts every call at once and returns {variant exit output} for each, in order.
proc run_together {build calls} {
    set handles {}
    foreach arguments $calls {
        set command [list env HOPTILE_BUILD=$build [info nameofexecutable] $::call {*}$arguments]
        lappend handles [open |[concat $command [list 2>@1]] r]
    }
    set results {}
    foreach handle $handles arguments $calls {
        set output [read $handle]
        set code [catch {close $handle}]
        lappend results [list [hop::device::variant_name [lindex $arguments 0] [lrange $arguments 1 end]] $code [string trim $output]]
    }
    return $results
}

proc fresh_build {name} {
    set build [file join [pwd] $name]
    file delete -force $build
    file mkdir $build
    return $build
}

# a variant is whole when its GDS holds a cell of its name and its extents file has a bbox
proc whole {build variant} {
    set gds [file join $build devices $variant.gds]
    set info [file join $build devices $variant.info]
    if {![file exists $gds] || ![file exists $info]} {
        return "missing files"
    }
    set handle [open $gds rb]
    set data [read $handle]
    close $handle
    if {[string first $variant $data] < 0} {
        return "GDS without a cell named $variant"
    }
    if {![regexp {^bbox \{[-0-9. ]+\}} [read_text $info]]} {
        return "extents file without a bbox"
    }
    return ok
}


proc whole_stub {build variant} {
    set devices [file join $build devices]
    if {[file exists [file join $devices $variant.gds]] && [file exists [file join $devices $variant.info]]} {
        return ok
    }
    return missing
}

# CASES
test pcell-parallel-eight-calls {eight helper calls started at once, two of them for one variant, all end with GDS and extents} -body {
    set build [fresh_build parallel_eight]
    set calls {
        {sg13_lv_nmos w 1 l 1 ng 1}
        {sg13_lv_nmos w 2 l 1 ng 1}
        {sg13_lv_nmos w 2 l 1 ng 1}
        {sg13_lv_pmos w 1 l 1 ng 1}
        {sg13_lv_pmos w 2 l 0.5 ng 1}
        {ptap1 w 1.2 l 0.6}
        {ntap1 w 1.2 l 1}
        {npn13G2 Nx 1}
    }
    set problems {}
    foreach result [run_together $build $calls] {
        lassign $result variant code output
        if {$code != 0} {
            lappend problems "$variant: exit $code: $output"
        } elseif {[set state [whole $build $variant]] ne "ok"} {
            lappend problems "$variant: $state"
        }
    }
    join $problems \n
} -result {}

test pcell-parallel-no-leftovers {after the calls, no partial file and no private temporary folder is left} -body {
    set build [file join [pwd] parallel_eight]
    set left {}
    foreach path [glob -nocomplain -directory [file join $build devices] *] {
        if {![regexp {\.(gds|info)$} $path]} {
            lappend left [file tail $path]
        }
    }
    foreach path [glob -nocomplain -directory [file join $build tmp] *] {
        lappend left [file tail $path]
    }
    join $left " "
} -result {}

# The stub Python records the environment of the call (tests/cases/pcell_stub).
proc with_stub {build body} {
    global env root
    set saved [list [array get env PYTHON_EXE] [array get env HOPTILE_BUILD] [array get env STUB_FAIL] \
        [array get env STUB_RECORD]]
    set env(PYTHON_EXE) [file join $root tests cases pcell_stub python]
    set env(HOPTILE_BUILD) $build
    set env(STUB_RECORD) [file join $build record]
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain env(PYTHON_EXE) env(HOPTILE_BUILD) env(STUB_FAIL) env(STUB_RECORD)
        foreach pairs $saved {
            array set env $pairs
        }
    }
}

proc recorded {build} {
    return [string trim [read_text [file join $build record]]]
}

test pcell-private-tmpdir {each call gets a TMPDIR of its own under build/tmp, a folder while the helper runs, gone afterwards} -body {
    set build [fresh_build stub_tmpdir]
    with_stub $build {
        hop::device::generate_pcell nmos stub_a "w=1u"
        set first [recorded $build]
        hop::device::generate_pcell nmos stub_b "w=1u"
        set second [recorded $build]
    }
    lassign $first tmp_a state_a
    lassign $second tmp_b state_b
    list [string match [file join $build tmp]/* $tmp_a] $state_a $state_b [expr {$tmp_a ne $tmp_b}] \
        [file exists $tmp_a] [file exists $tmp_b] [whole_stub $build stub_a] [whole_stub $build stub_b]
} -result {1 folder folder 1 0 0 ok ok}

test pcell-private-tmpdir-failed-call {a failing call removes its temporary folder and installs nothing} -body {
    set build [fresh_build stub_failed]
    with_stub $build {
        set ::env(STUB_FAIL) 1
        set failed [catch {hop::device::generate_pcell nmos stub_c "w=1u"} message]
        set words [recorded $build]
    }
    list $failed [string match "klayout: *stub failure*" $message] [file exists [lindex $words 0]] \
        [glob -nocomplain -directory [file join $build devices] *]
} -result {1 1 0 {}}

test pcell-lock-held {a variant whose lock another call holds is not installed, and the error names the lock} -body {
    set build [fresh_build stub_locked]
    file mkdir [file join $build devices]
    set lock [file join $build devices stub_d.lock]
    close [open $lock w]
    set saved $hop::device::lock_tries
    set hop::device::lock_tries 3
    try {
        with_stub $build {
            set failed [catch {hop::device::generate_pcell nmos stub_d "w=1u"} message]
        }
    } finally {
        set hop::device::lock_tries $saved
    }
    list $failed [string match "klayout: $lock stayed locked through 3 tries*" $message] \
        [file exists $lock] [file exists [file join $build devices stub_d.gds]] \
        [glob -nocomplain -directory [file join $build tmp] *]
} -result {1 1 1 0 {}}

test pcell-install-keeps-first {a call that finds the pair already installed leaves it as it is} -body {
    set build [fresh_build stub_first]
    set devices [file join $build devices]
    file mkdir $devices
    set private [file join $build other]
    file mkdir $private
    foreach {file text} {stub_e.gds first stub_e.info first} {
        write_text [file join $devices $file] $text
    }
    foreach {file text} {stub_e.gds second stub_e.info second} {
        write_text [file join $private $file] $text
    }
    hop::device::install $private $devices stub_e
    list [read_text [file join $devices stub_e.gds]] [file exists [file join $devices stub_e.lock]]
} -result {first 0}

test pcell-lock-cannot-make {a lock that cannot be made stops the call at once with the reason} -body {
    set build [fresh_build stub_nolock]
    set missing [file join $build no_such_folder]
    set failed [catch {hop::device::install $build $missing stub_f} message]
    list $failed [string match "klayout: cannot make the lock $missing/stub_f.lock: *no such file*" $message]
} -result {1 1}

foreach name {parallel_eight stub_tmpdir stub_failed stub_locked stub_first stub_nolock} {
    file delete -force [file join [pwd] $name]
}
cleanupTests
