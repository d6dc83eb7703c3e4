namespace eval hop::netlist {}

# One subcircuit per cell, written from the command's device list and never from geometry.
proc hop::netlist::text {cell record} {
    set lines [list ".subckt $cell [join [dict get $record ports]]"]
    foreach device [dict get $record devices] {
        set line [list [dict get $device name] {*}[dict get $device terminals] \
            [dict get $device spice]]
        foreach {key value} [dict get $device params] {
            lappend line "$key=$value"
        }
        lappend lines [join $line " "]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc hop::netlist::write {cell record} {
    set path [hop::build_dir spice $cell.spice]
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle [text $cell $record]
    close $handle
    file rename -force $path.part $path
    return $path
}

# MAGIC AND GDS VIEWS
proc hop::write_views {cell record} {
    set mag [hop::build_dir mag]
    set gds [hop::build_dir gds]
    file mkdir $mag $gds [hop::build_dir devices]

    load $cell -silent
    select top cell
    gds write [file join $gds $cell.gds]
    select clear

    # Saved from inside each folder, because a path given to save renames the cell. Device
    # cells sit beside their GDS, so build/mag holds only the cells that commands made.
    set here [pwd]
    try {
        cd [hop::build_dir devices]
        foreach child [cellname list children $cell] {
            if {[hop::device::is_device $child]} {
                load $child -silent
                save $child
            }
        }
        cd $mag
        load $cell -silent
        save $cell
    } finally {
        cd $here
    }

    hop::netlist::write $cell $record
    hop::register $cell $record
    return $cell
}
