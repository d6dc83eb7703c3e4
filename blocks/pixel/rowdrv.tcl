package require hoptile

# The row driver, as tall as the pixel and placed at the west end of its row. The two inverters
# stand in a cell of hop::rows just under the row lines, and the top cell carries the pixel's
# vss rails, sel and selb on Metal4 at the pixel's heights and widths, and vdd on Metal4 at the
# height of the pixel's vdd line, all three out at the east edge. Coordinates are um from the
# cell's lower left corner.
namespace eval hop::rowdrv {
    variable width 10.0
    # lower left corner of the devices' cell
    variable devices_at {1.0 62.2}
    # the row input on Metal2, in at the west edge
    variable row_y 73.0
}

# The pixel's pitch, rail and line heights, from the variables at the head of its script, which
# is not sourced because sourcing it draws the pixel.
proc hop::rowdrv::pixel_variables {} {
    set path [file join $hop::root blocks pixel pixel.tcl]
    set block {}
    foreach line [split [hop::read_file $path] \n] {
        if {$block eq "" && ![string match "namespace eval hop::pixel *" $line]} continue
        append block $line \n
        if {[info complete $block]} {
            uplevel #0 $block
            return
        }
    }
    error "hop::rowdrv: $path holds no complete namespace eval hop::pixel"
}

proc hop::rowdrv::line_y {name} {
    return [dict get $hop::pixel::lines $name]
}

proc hop::rowdrv::draw {} {
    variable width
    variable devices_at
    variable row_y
    pixel_variables
    set pitch $hop::pixel::pitch
    set rail $hop::pixel::rail

    # DEVICES
    # hop::rows names its cell after the subcircuit, so that cell is renamed and placed in a
    # fresh top cell of the same name.
    set folder [file join $hop::root blocks pixel]
    hop::rows rowdrv -netlist [file join $folder rowdrv.spice] -rows {{xselb_n xsel_n} {xselb_p xsel_p}}
    set record [hop::record hop::rows rowdrv]
    cellname rename rowdrv rowdrv_devices
    lassign [dict get $record extent] x1 y1
    lassign $devices_at left bottom
    set dx [hop::place::snap [expr {$left - $x1}]]
    set dy [hop::place::snap [expr {$bottom - $y1}]]
    set top [expr {[lindex [dict get $record extent] 3] + $dy}]
    set spine [dict map {net x} [dict get $record spine] {expr {$x + $dx}}]
    if {$top > $row_y - 0.5} {
        error "hop::rowdrv: the devices reach y = $top, into the row input at $row_y"
    }

    hop::place::new_cell rowdrv
    hop::place::instance rowdrv_devices xdevices $dx $dy

    # RAILS
    hop::route::rect metal1 0 0 $width $rail
    hop::route::rect metal1 0 [expr {$pitch - $rail}] $width $pitch
    # vss runs on Metal2 through the whole height, so that it abuts the driver of the next row
    set vss_x [dict get $spine vss]
    hop::route::wire 2 0.3 $vss_x 0 $vss_x $pitch
    hop::route::via 1 $vss_x [expr {$rail / 2.0}]
    hop::route::via 1 $vss_x [expr {$pitch - $rail / 2.0}]

    # ROW INPUT
    set row_x [dict get $spine row]
    hop::route::wire 2 0.3 $row_x $top $row_x [expr {$row_y + 0.15}]
    hop::route::wire 2 0.3 0 $row_y [expr {$row_x + 0.15}] $row_y

    # OUTPUTS AND VDD
    foreach net {sel selb vdd} {
        set x [dict get $spine $net]
        set y [line_y $net]
        hop::route::wire 2 0.3 $x $top $x $y
        hop::route::stack 2 4 $x $y
        hop::route::wire 4 0.5 [expr {$x - 0.2}] $y $width $y
    }

    # PORTS
    set ports [dict get $record ports]
    set pins {}
    foreach {name level x1 y1 x2 y2} [list \
        row 2 0 [expr {$row_y - 0.15}] 0.5 [expr {$row_y + 0.15}] \
        sel 4 [expr {$width - 0.5}] [expr {[line_y sel] - 0.25}] $width [expr {[line_y sel] + 0.25}] \
        selb 4 [expr {$width - 0.5}] [expr {[line_y selb] - 0.25}] $width [expr {[line_y selb] + 0.25}] \
        vdd 4 [expr {$width - 0.5}] [expr {[line_y vdd] - 0.25}] $width [expr {[line_y vdd] + 0.25}] \
        vss 1 0 0 0.5 $rail] {
        hop::route::label_port $name $level [expr {[lsearch -exact $ports $name] + 1}] $x1 $y1 $x2 $y2
        dict set pins $name [list $level $x1 $y1 $x2 $y2]
    }
    # vss again on the top rail, as the same port
    box 0 [hop::route::fmt [expr {$pitch - $rail}]] 0.5 [hop::route::fmt $pitch]
    label vss c metal1
    port make [expr {[lsearch -exact $ports vss] + 1}]
    select clear

    # VIEWS
    # The devices' cell is saved beside the top cell, whose .mag names it.
    set here [pwd]
    try {
        cd [hop::build_dir mag]
        load rowdrv_devices -silent
        save rowdrv_devices
    } finally {
        cd $here
    }
    dict set record extent [list 0 0 $width $pitch]
    dict set record pins $pins
    dict set record kind block
    return [hop::write_views rowdrv $record]
}

hop::rowdrv::draw
