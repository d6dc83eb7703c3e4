# Helpers shared by the project's tclsh scripts; sourcing it defines fail, read_file and is_number.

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
