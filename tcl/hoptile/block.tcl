namespace eval hop::block {}
namespace eval hop::blocks {}

# A block's script, blocks/NAME/NAME.tcl, defines in namespace hop::blocks::NAME a variable
# spec, its options in the form of hop::parse_options, and a proc draw that takes the parsed
# options and returns the cell. The defaults of spec are the design that signoff/NAME.toml
# judges. Sourcing the script draws nothing.
proc hop::block::load_script {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        hop::fail $command "'$name' is not a block name"
    }
    set path [file join $hop::root blocks $name $name.tcl]
    if {![file exists $path]} {
        hop::fail $command "no block '$name': blocks/$name/$name.tcl does not exist"
    }
    uplevel #0 [list source $path]
    set space ::hop::blocks::$name
    if {![info exists ${space}::spec] || [info procs ${space}::draw] eq ""} {
        hop::fail $command "blocks/$name/$name.tcl defines no spec and draw in $space"
    }
    return $space
}

proc hop::block {name args} {
    set space [block::load_script hop::block $name]
    set spec [set ${space}::spec]
    set options [hop::parse_options hop::block $spec $args]

    # The options are written before the views and put in place after them, so that make
    # finds them older than the views that they made. The declared symmetry is a view.
    set part [block::write_part $name $spec $options]
    hop::symmetry::reset
    try {
        set cell [${space}::draw $options]
        hop::symmetry::write $name
    } on error {message details} {
        file delete $part
        return -options $details $message
    }
    file rename -force $part [block::options_path $name]
    return $cell
}

# SAVED OPTIONS
# One line beside the views, every option of the spec with its value, currents and
# capacitances in SPICE form (-tail 5u -cl 1p).
proc hop::block::options_path {name} {
    return [hop::build_dir $name.options]
}

proc hop::block::options_text {spec options} {
    set words {}
    foreach entry $spec {
        lassign $entry option kind
        if {![dict exists $options $option]} continue
        set value [dict get $options $option]
        if {$kind eq "flag"} {
            if {$value} {
                lappend words $option
            }
            continue
        }
        if {$kind in {current capacitance}} {
            set value [hop::spice_number $value]
        }
        lappend words $option $value
    }
    return "[join $words]\n"
}

proc hop::block::write_part {name spec options} {
    set path [options_path $name].part
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [options_text $spec $options]
    close $handle
    return $path
}

# The saved options of NAME as words, or {} when none are saved.
proc hop::block::saved {command name} {
    set path [options_path $name]
    if {![file exists $path]} {
        return {}
    }
    set text [hop::read_file $path]
    if {[catch {llength $text}]} {
        hop::fail $command "[file tail $path] is not a list of options"
    }
    return [string trim $text]
}

# Remakes NAME from the options saved with its views, as make does.
proc hop::block::rebuild {name} {
    return [hop::block $name {*}[saved hop::block $name]]
}
