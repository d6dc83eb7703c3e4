source [file join [file dirname [info script]] .. .. tcl script.tcl]

set tolerance 0.30

# hand figure, bench, bench figure; gains in dB are compared as ratios of volts
set pairs {
    idd_ua  op    idd_ua
    ib_ua   tanh  ib_ua
    gm_us   tanh  gm_us
    ugf_mhz loop  ugf_mhz
    pm_deg  loop  pm_deg
    gain_db loop  gain_db
    vn_uv   noise vn_uv
}
# the tanh fit at dV = 2 V_T against tanh(1)
set analytic [list tanh at_2vt [expr {tanh(1.0)}]]

# NAME = NUMBER lines; the last one of a name counts, as ngspice prints a measure twice.
proc read_figures {path pattern} {
    set figures {}
    foreach line [split [read_file $path] \n] {
        if {[regexp "^${pattern}\\s*=\\s*(.*?)\\s*$" $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where has no figure $name"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        fail "$where: $name is '$value', not a number"
    }
    return $value
}

# MAIN
set corner {}
set hand_path {}
set logs {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -glob -- $argument {
        -corner { set arguments [lassign $arguments corner] }
        -hand   { set arguments [lassign $arguments hand_path] }
        *=*     { dict set logs {*}[split $argument =] }
        default { fail "unknown argument '$argument'" }
    }
}
if {$corner eq {} || $hand_path eq {}} {
    fail "usage: compare.tcl -corner CORNER -hand SIZING_OUTPUT BENCH=RUN_LOG ..."
}

set hand [read_figures $hand_path "[string map {. \\.} $corner]\\.(\\w+)"]
set benches {}
dict for {bench path} $logs {
    dict set benches $bench [read_figures $path {(\w+)}]
}

proc bench_figure {bench name} {
    global benches logs
    if {![dict exists $benches $bench]} {
        fail "no run log was given for bench $bench"
    }
    figure [dict get $benches $bench] $name "bench $bench ([dict get $logs $bench])"
}

set misses 0
proc judge {label expected measured} {
    global tolerance misses
    if {$expected == 0} {
        fail "$label: the expected value is zero"
    }
    set error [expr {$measured / $expected - 1}]
    set verdict ok
    if {abs($error) > $tolerance} {
        set verdict miss
        incr misses
    }
    puts [format "%-20s expected %-10.4g measured %-10.4g %+6.1f %%  %s" $label $expected $measured [expr {$error * 100}] $verdict]
}

foreach {hand_name bench bench_name} $pairs {
    set expected [figure $hand $hand_name "the $corner hand figures of $hand_path"]
    set measured [bench_figure $bench $bench_name]
    if {[string match *_db $hand_name]} {
        set expected [expr {pow(10, $expected / 20.0)}]
        set measured [expr {pow(10, $measured / 20.0)}]
    }
    judge $bench.$bench_name $expected $measured
}
lassign $analytic bench bench_name expected
judge $bench.$bench_name $expected [bench_figure $bench $bench_name]

if {$misses} {
    puts "compare: $misses of [expr {[llength $pairs] / 3 + 1}] figures outside [expr {round($tolerance * 100)}] %"
    exit 1
}
puts "compare: every figure within [expr {round($tolerance * 100)}] % at $corner"
