# Helpers shared by the project's tclsh scripts; sourcing it defines fail, read_file, is_number,
# count_value and read_corners.

set script_name [file rootname [file tail $argv0]]

proc fail {message} {
    puts stderr "$::script_name: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# A plain decimal number. Tcl's own 'string is double' also takes nan and inf.
proc is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# A whole-number option value of at least LEAST.
proc count_value {option value least} {
    if {![string is integer -strict $value] || $value < $least} {
        fail "$option takes a whole number of $least or more, not '$value'"
    }
    return $value
}

# Corners of the specification, read from the locked limits file.
proc read_corners {path} {
    set corners {}
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $current]} { lappend corners $current }
            set current {name {}}
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            continue
        }
        if {[dict size $current] && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $current]} { lappend corners $current }
    if {![llength $corners]} {
        fail "no \[\[corner\]\] in $path"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key] || [dict get $corner $key] eq {}} {
                fail "a corner of $path has no $key"
            }
        }
        if {![is_number [dict get $corner vdd]] || ![is_number [dict get $corner temp]]} {
            fail "corner [dict get $corner name] of $path has a vdd or temp that is not a number"
        }
    }
    return $corners
}

# Bounds of the named [[spec]] rows of a limits file, as {NAME {min VALUE max VALUE}}; each named
# row must be there with at least one bound.
proc read_spec_limits {path names} {
    set rows {}
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $current name]} { dict set rows [dict get $current name] [dict remove $current name] }
            set current [expr {$line eq {[[spec]]} ? {spec 1} : {}}]
            continue
        }
        if {![dict exists $current spec]} { continue }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            dict set current name $name
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)} $line -> bound value]} {
            if {![is_number $value]} { fail "$path: the $bound of a spec row is '$value', not a number" }
            dict set current $bound $value
        }
    }
    if {[dict exists $current name]} { dict set rows [dict get $current name] [dict remove $current name] }
    set limits {}
    foreach name $names {
        if {![dict exists $rows $name]} { fail "$path has no spec row $name" }
        set bounds [dict remove [dict get $rows $name] spec]
        if {![dict size $bounds]} { fail "spec row $name of $path has no min or max" }
        dict set limits $name $bounds
    }
    return $limits
}
