package require tcltest
namespace import ::tcltest::*
package require hoptile

source [file join [file dirname [info script]] lib.tcl]

# A build folder of its own, beside the one that tests/run gives, so that the other tests'
# lists of written files hold.
if {[info exists ::env(HOPTILE_BUILD)]} {
    set ::env(HOPTILE_BUILD) [file join [file dirname $::env(HOPTILE_BUILD)] array_layout]
}

# TEST CELL
# A 10 um square in the manner of the pixel: vss rails on Metal1 at the bottom and top, vdd on
# a Metal5 strap and a Metal4 line, a column line on Metal2, a row line on Metal4, and the
# halves e and w on Metal3, n and s on Metal5. CHANGES replace a shape or a label by its key;
# {} leaves it out. A label's port is its key up to the first underscore.
proc unit_cell {name {changes {}}} {
    set shapes [dict create \
        rail_south {metal1 0 0 10 0.5} rail_north {metal1 0 9.5 10 10} \
        strap {metal5 6 0 6.5 10} vdd_line {metal4 0 4 10 4.5} \
        col_line {metal2 2 0 2.3 10} sel_line {metal4 0 6 10 6.5} \
        ew {metal3 0 8 10 8.3} ns {metal5 4 0 4.3 10}]
    set labels [dict create \
        col {metal2 2 0 2.3 0.3} sel {metal4 0 6 0.5 6.5} \
        e {metal3 9.5 8 10 8.3} w {metal3 0 8 0.5 8.3} \
        n {metal5 4 9.5 4.3 10} s {metal5 4 0 4.3 0.5} \
        vdd {metal5 6 0 6.5 0.5} vdd_west {metal4 0 4 0.5 4.5} \
        vss {metal1 0 0 0.5 0.5} vss_north {metal1 0 9.5 0.5 10}]
    foreach {key value} $changes {
        if {[dict exists $shapes $key]} {
            dict set shapes $key $value
        } else {
            dict set labels $key $value
        }
    }

    hop::place::new_cell $name
    dict for {key shape} $shapes {
        if {$shape ne ""} {
            hop::route::rect {*}$shape
        }
    }
    set ports {}
    set index 0
    dict for {key label} $labels {
        if {$label eq ""} continue
        set port [lindex [split $key _] 0]
        lassign $label layer x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        label $port c $layer
        if {$port ni $ports} {
            lappend ports $port
            port make [incr index]
        } else {
            port make [expr {[lsearch -exact $ports $port] + 1}]
        }
        select clear
    }
    set record [dict create kind block ports $ports devices {} extent {0 0 10 10} \
        trans_boxes {} next_port [incr index] rings {} pins {}]
    return [hop::write_views $name $record]
}

# The error of a call and the number of views of TILE left behind, or ok.
proc refusal {tile args} {
    set failed [catch {uplevel 1 $args} message]
    return [list [expr {$failed ? $message : "ok"}] [llength [views_of $tile]]]
}

# Label lines of a written .mag in um: {text layer x1 y1 x2 y2}.
proc mag_labels {cell} {
    set found {}
    foreach line [split [read_text [hop::build_dir mag $cell.mag]] \n] {
        if {[lindex $line 0] ne "rlabel"} continue
        lassign $line - layer x1 y1 x2 y2 - text
        lappend found [list $text $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.2f [expr {$value / 100.0}]}]]
    }
    return $found
}

unit_cell unit

# ARRAYS
test array-layout-views {hop::array draws tile_2x3 with its layout, GDS and netlist} -body {
    set cell [hop::array unit -cols 2 -rows 3 -abut -share vdd,gnd]
    list $cell [llength [views_of tile_2x3]]
} -result {tile_2x3 3}

test array-layout-netlist {the written netlist is hop::array::netlist with the lines that the edges give} -body {
    set ports [lrange [regexp -inline -line {^\.subckt unit .*$} [read_text [hop::build_dir spice unit.spice]]] 0 end]
    set ports [lrange [lindex $ports 0] 2 end]
    expr {[read_text [hop::build_dir spice tile_2x3.spice]] eq
        [hop::array::netlist unit $ports -cols 2 -rows 3 -share vdd,gnd -horizontal sel -vertical col]}
} -result 1

test array-layout-labels {column lines at the bottom edge, row lines at the west edge, vdd and vss once} -body {
    mag_labels tile_2x3
} -result {{col_0 metal2 2.00 0.00 2.30 0.30} {col_1 metal2 12.00 0.00 12.30 0.30} {sel_0 metal4 0.00 6.00 0.50 6.50} {sel_1 metal4 0.00 16.00 0.50 16.50} {sel_2 metal4 0.00 26.00 0.50 26.50} {vdd metal5 6.00 0.00 6.50 0.50} {vss metal1 0.00 0.00 0.50 0.50}}

test array-layout-instances {the cells sit on the pitch, never turned} -body {
    set uses {}
    set lines [split [read_text [hop::build_dir mag tile_2x3.mag]] \n]
    foreach index [lsearch -all -regexp $lines {^use unit }] {
        lappend uses [list [lindex [lindex $lines $index] 2] [lrange [lindex $lines [expr {$index + 2}]] 1 end]]
    }
    lsort -index 0 $uses
} -result {{xr0c0 {1 0 0 0 1 0}} {xr0c1 {1 0 1000 0 1 0}} {xr1c0 {1 0 0 0 1 1000}} {xr1c1 {1 0 1000 0 1 1000}} {xr2c0 {1 0 0 0 1 2000}} {xr2c1 {1 0 1000 0 1 2000}}}

test array-layout-name {-name names the array} -body {
    list [hop::array unit -cols 1 -rows 1 -abut -share vdd,gnd -name strip] [llength [views_of strip]]
} -result {strip 3}

# REFUSALS
# Each names the option or the ports, and leaves no view of the array.
test array-layout-no-cell {a cell with no layout is refused} -body {
    refusal tile_2x2 hop::array nocell -cols 2 -rows 2 -abut -share vdd,gnd
} -match glob -result {{hop::array: cell 'nocell' has no layout: nocell.mag is not in *} 0}

test array-layout-cols-zero {-cols 0 is refused} -body {
    refusal tile_0x2 hop::array unit -cols 0 -rows 2 -abut -share vdd,gnd
} -result {{hop::array: option -cols '0' is not a whole number of 1 or more} 0}

test array-layout-rows-missing {-rows must be given} -body {
    refusal tile_2x1 hop::array unit -cols 2 -abut -share vdd,gnd
} -result {{hop::array: option -rows must be given} 0}

test array-layout-no-abut {an array without -abut is refused} -body {
    refusal tile_2x2 hop::array unit -cols 2 -rows 2 -share vdd,gnd
} -result {{hop::array: option -abut must be given; cells are placed by abutment only} 0}

test array-layout-share-missing {a shared net that the cell lacks is named} -body {
    refusal tile_2x2 hop::array unit -cols 2 -rows 2 -abut -share vdd,vcc
} -result {{hop::array: shared net 'vcc' is not a port of the cell} 0}

test array-layout-unshared-supply {vss left out of -share is labelled on two edges and is named} -body {
    refusal tile_2x2 hop::array unit -cols 2 -rows 2 -abut -share vdd
} -result {{hop::array: port 'vss' is labelled on both the west and the south edge; only a shared net may be both a row and a column line} 0}

test array-layout-no-share {without -share no net is shared, and a supply labelled on two edges is named} -body {
    refusal tile_2x2 hop::array unit -cols 2 -rows 2 -abut
} -result {{hop::array: port 'vdd' is labelled on both the west and the south edge; only a shared net may be both a row and a column line} 0}

test array-layout-e-higher {e at another height than w is refused with both heights} -body {
    unit_cell unit_e {e {metal3 9.5 8.1 10 8.4} ew {metal3 0 8 10 8.4}}
    refusal tile_2x2 hop::array unit_e -cols 2 -rows 2 -abut -share vdd,gnd
} -result {{hop::array: half connections 'e' and 'w' do not line up: 'e' on metal3 at y 8.100 to 8.400 of the east edge, 'w' on metal3 at y 8.000 to 8.300 of the west edge} 0}

test array-layout-n-apart {n at another x than s is refused} -body {
    unit_cell unit_n {n {metal5 4.5 9.5 4.8 10} ns {metal5 4 0 4.8 10}}
    refusal tile_2x2 hop::array unit_n -cols 2 -rows 2 -abut -share vdd,gnd
} -result {{hop::array: half connections 'n' and 's' do not line up: 'n' on metal5 at x 4.500 to 4.800 of the north edge, 's' on metal5 at x 4.000 to 4.300 of the south edge} 0}

test array-layout-w-other-layer {w on another metal than e is refused} -body {
    unit_cell unit_w {w {metal4 0 8 0.5 8.3} ew {metal4 0 8 10 8.3}}
    lindex [refusal tile_2x2 hop::array unit_w -cols 2 -rows 2 -abut -share vdd,gnd] 0
} -result {hop::array: half connections 'e' and 'w' do not line up: 'e' on metal3 at y 8.000 to 8.300 of the east edge, 'w' on metal4 at y 8.000 to 8.300 of the west edge}

test array-layout-w-missing {a half without its partner is refused} -body {
    unit_cell unit_alone {w {}}
    refusal tile_2x2 hop::array unit_alone -cols 2 -rows 2 -abut -share vdd,gnd
} -result {{hop::array: half connection 'e' has no partner 'w' in the cell} 0}

test array-layout-row-short {a row line that stops short of the east edge is refused} -body {
    unit_cell unit_short {sel_line {metal4 0 6 9.9 6.5}}
    refusal tile_2x2 hop::array unit_short -cols 2 -rows 2 -abut -share vdd,gnd
} -result {{hop::array: row line 'sel' (metal4 at 0.000 6.000 0.500 6.500 on the west edge) does not reach the east edge on that layer} 0}

test array-layout-column-short {a column line that stops short of the north edge is refused} -body {
    unit_cell unit_low {col_line {metal2 2 0 2.3 9.9}}
    lindex [refusal tile_2x2 hop::array unit_low -cols 2 -rows 2 -abut -share vdd,gnd] 0
} -result {hop::array: column line 'col' (metal2 at 2.000 0.000 2.300 0.300 on the south edge) does not reach the north edge on that layer}

test array-layout-shared-one-way {a shared net labelled on the south edge alone is refused} -body {
    unit_cell unit_vdd {vdd_west {}}
    refusal tile_2x2 hop::array unit_vdd -cols 2 -rows 2 -abut -share vdd,gnd
} -result {{hop::array: shared net 'vdd' is not labelled on the west edge} 0}

test array-layout-inner-port {a port on no edge is refused} -body {
    unit_cell unit_inner {sel {metal4 3 6 3.5 6.5}}
    lindex [refusal tile_2x2 hop::array unit_inner -cols 2 -rows 2 -abut -share vdd,gnd] 0
} -result {hop::array: port 'sel' is labelled on neither the west nor the south edge, so the array cannot reach it}

test array-layout-own-name {an array named after its cell is refused} -body {
    lindex [refusal unit hop::array unit -cols 1 -rows 1 -abut -share vdd,gnd -name unit] 0
} -result {hop::array: option -name 'unit' is the cell's own name}

cleanupTests
