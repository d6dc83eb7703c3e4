# Helpers shared by the Tcl test files.

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Files that a command left for CELL in the three view folders; for tests run inside Magic
# with the package loaded.
proc views_of {cell} {
    set found {}
    foreach folder {mag gds spice} {
        lappend found {*}[glob -nocomplain -directory [hop::build_dir $folder] $cell.*]
    }
    return $found
}
