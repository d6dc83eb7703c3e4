namespace eval hop {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
    variable build [file join $root build]
    variable cells [dict create]
    variable spice_scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    namespace export pair mirror guardring array block check
}

# KIT AND TOOLS
proc hop::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc hop::kit {} {
    return [file join [pdk_root] ihp-sg13g2]
}

# The Python whose KLayout module runs the helpers under klayout/: PYTHON_EXE, as the
# Makefile takes it, or python3.
proc hop::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc hop::build_dir {args} {
    variable build
    if {[info exists ::env(HOPTILE_BUILD)] && $::env(HOPTILE_BUILD) ne ""} {
        return [file join [file normalize $::env(HOPTILE_BUILD)] {*}$args]
    }
    return [file join $build {*}$args]
}

# FILES
proc hop::read_file {path} {
    set handle [open $path]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# ERRORS
proc hop::fail {command message} {
    return -code error -errorcode [list HOPTILE $command] "$command: $message"
}

# OPTION PARSING
# A spec is a list of {option kind default}. Kinds: flag, name, text, count (0 or more),
# positive (1 or more), length (a number above zero, optional unit u), current and
# capacitance (SPICE numbers such as 5u or 1pF, kept in A and F), pattern, ratio, and
# one-of:a|b. A default of {} means the option is absent unless given.
proc hop::parse_options {command spec arguments} {
    set kinds [dict create]
    set values [dict create]
    foreach entry $spec {
        lassign $entry option kind default
        dict set kinds $option $kind
        if {$kind eq "flag"} {
            dict set values $option 0
        } elseif {$default ne ""} {
            dict set values $option $default
        }
    }

    set index 0
    set count [llength $arguments]
    while {$index < $count} {
        set option [lindex $arguments $index]
        if {![dict exists $kinds $option]} {
            fail $command "unknown option '$option'"
        }
        set kind [dict get $kinds $option]
        if {$kind eq "flag"} {
            dict set values $option 1
            incr index
            continue
        }
        if {$index + 1 >= $count} {
            fail $command "option $option needs a value"
        }
        set value [lindex $arguments [expr {$index + 1}]]
        dict set values $option [check_value $command $option $kind $value]
        incr index 2
    }
    return $values
}

proc hop::check_value {command option kind value} {
    switch -glob -- $kind {
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                fail $command "option $option '$value' is not a cell or net name"
            }
            return $value
        }
        text {
            return $value
        }
        count {
            if {![string is integer -strict $value] || $value < 0} {
                fail $command "option $option '$value' is not a whole number of 0 or more"
            }
            return [expr {int($value)}]
        }
        positive {
            if {![string is integer -strict $value] || $value < 1} {
                fail $command "option $option '$value' is not a whole number of 1 or more"
            }
            return [expr {int($value)}]
        }
        length {
            return [length_um $command $option $value]
        }
        current {
            return [quantity $command $option $value A current]
        }
        capacitance {
            return [quantity $command $option $value F capacitance]
        }
        pattern {
            return [parse_pattern $command $option $value]
        }
        ratio {
            return [parse_ratio $command $option $value]
        }
        one-of:* {
            set choices [split [string range $kind 7 end] |]
            if {$value ni $choices} {
                fail $command "option $option '$value' is not one of [join $choices {, }]"
            }
            return $value
        }
        default {
            error "hop::check_value: no kind '$kind'"
        }
    }
}

# Lengths are given in um, with or without the unit (2, 2u, 0.5um).
proc hop::length_um {command option value} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u|um)?$} $value -> number]} {
        fail $command "option $option '$value' is not a length in um"
    }
    if {$number <= 0} {
        fail $command "option $option '$value' must be above zero"
    }
    return [expr {double($number)}]
}

# A SPICE number with an optional scale letter and unit (5u, 5uA, 1p, 1pF, 1e-12), in A or F.
proc hop::quantity {command option value unit noun} {
    variable spice_scales
    set scales [dict merge $spice_scales {{} 1}]
    set pattern {^(\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)}
    append pattern $unit {?$}
    if {![regexp $pattern $value -> number scale]} {
        fail $command "option $option '$value' is not a $noun (such as [expr {$unit eq "A" ? "5u" : "1p"}])"
    }
    set result [expr {double($number) * [dict get $scales $scale]}]
    if {$result <= 0} {
        fail $command "option $option '$value' must be above zero"
    }
    return $result
}

# The shortest SPICE form of a value in A or F (5e-06 gives 5u).
proc hop::spice_number {value} {
    variable spice_scales
    foreach {scale factor} $spice_scales {
        if {abs($value) < $factor * 1000} {
            return "[format %g [expr {$value / $factor}]]$scale"
        }
    }
    return [format %g $value]
}

proc hop::parse_pattern {command option value} {
    if {$value eq ""} {
        fail $command "option $option is empty"
    }
    foreach letter [split $value ""] {
        if {$letter ni {A B}} {
            fail $command "option $option '$value' has the letter '$letter', only A and B are allowed"
        }
    }
    set sides [split $value ""]
    set a [llength [lsearch -all $sides A]]
    set b [llength [lsearch -all $sides B]]
    if {$a == 0 || $b == 0} {
        fail $command "option $option '$value' needs at least one A and one B"
    }
    return $value
}

proc hop::parse_ratio {command option value} {
    if {![regexp {^([0-9]+):([0-9]+)$} $value -> a b] || $a == 0 || $b == 0} {
        fail $command "option $option '$value' is not a ratio of two whole numbers above zero (a:b)"
    }
    return [list [scan $a %d] [scan $b %d]]
}

# Letters of a pattern counted by side, in the order A then B.
proc hop::pattern_counts {pattern} {
    set sides [split $pattern ""]
    return [list [llength [lsearch -all $sides A]] [llength [lsearch -all $sides B]]]
}

# CELL REGISTRY
# What each command drew, kept so that a later command (a ring, an array) can build on it.
proc hop::register {cell record} {
    variable cells
    dict set cells $cell $record
}

proc hop::record {command cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        fail $command "no cell '$cell' has been made in this session"
    }
    return [dict get $cells $cell]
}

foreach part {device place route symmetry netlist pair guardring mirror rows array block check} {
    set path [file join $hop::library $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide hoptile 0.1
