source [file join [file dirname [info script]] .. tcl script.tcl]

# A pairs file holds one line a figure: the hand figure's name, the bench, the bench figure's
# name and the tolerance in percent, or 'analytic', the bench, its figure, the expected value
# and the tolerance. Gains in dB are compared as ratios of volts.
proc read_pairs {path} {
    set pairs {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "analytic" && [llength $fields] == 5} {
            lassign $fields - bench name expected tolerance
            if {![is_number $expected]} { fail "$path: '$line' has an expected value that is not a number" }
        } elseif {[llength $fields] == 4} {
            lassign $fields hand bench name tolerance
            set expected {}
        } else {
            fail "$path: can't read the line '$line'"
        }
        if {![is_number $tolerance] || $tolerance <= 0} { fail "$path: '$line' has a tolerance that is not a positive number" }
        lappend pairs [dict create hand [lindex $fields 0] bench $bench name $name expected $expected tolerance [expr {$tolerance / 100.0}]]
    }
    if {![llength $pairs]} { fail "$path holds no pair" }
    return $pairs
}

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
set pairs_path {}
set logs {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -glob -- $argument {
        -corner { set arguments [lassign $arguments corner] }
        -hand   { set arguments [lassign $arguments hand_path] }
        -pairs  { set arguments [lassign $arguments pairs_path] }
        *=*     { dict set logs {*}[split $argument =] }
        default { fail "unknown argument '$argument'" }
    }
}
if {$corner eq {} || $hand_path eq {} || $pairs_path eq {}} {
    fail "usage: compare.tcl -corner CORNER -hand SIZING_OUTPUT -pairs PAIRS BENCH=RUN_LOG ..."
}
set pairs [read_pairs $pairs_path]

set hand_figures [read_figures $hand_path "[string map {. \\.} $corner]\\.(\\w+)"]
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
proc judge {label expected measured tolerance} {
    global misses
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

foreach pair $pairs {
    set bench [dict get $pair bench]
    set name [dict get $pair name]
    set hand [dict get $pair hand]
    set measured [bench_figure $bench $name]
    if {$hand eq "analytic"} {
        set expected [dict get $pair expected]
    } else {
        set expected [figure $hand_figures $hand "the $corner hand figures of $hand_path"]
    }
    if {[string match *_db $hand]} {
        set expected [expr {pow(10, $expected / 20.0)}]
        set measured [expr {pow(10, $measured / 20.0)}]
    }
    judge $bench.$name $expected $measured [dict get $pair tolerance]
}

set tolerances [lsort -unique -real [lmap pair $pairs {expr {round([dict get $pair tolerance] * 100)}}]]
if {$misses} {
    puts "compare: $misses of [llength $pairs] figures outside their tolerance ([join $tolerances {, }] %)"
    exit 1
}
puts "compare: every figure within its tolerance ([join $tolerances {, }] %) at $corner"
