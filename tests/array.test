package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl hoptile hoptile.tcl]
set tile [file join $root blocks pixel tile.tcl]
set work [file normalize [makeDirectory array_work]]

set ports {col sel e w n s ne sw ft vdd vss}

proc small {columns rows args} {
    global ports
    hop::array::netlist pix $ports -cols $columns -rows $rows -share vdd,gnd \
        -horizontal sel -vertical col {*}$args
}

proc lines {args} {
    return "[join $args \n]\n"
}

# The error of a call, or ok when it returns.
proc refusal {args} {
    if {[catch $args message]} {
        return $message
    }
    return ok
}

# SMALL ARRAYS
test array-1x1 {a single cell leaves every half open, in an array named tile_1x1} -body {
    small 1 1
} -result [lines \
    ".subckt tile_1x1 col_0 sel_0 vdd vss" \
    "xr0c0 col_0 sel_0 r0c0_e r0c0_w r0c0_n r0c0_s r0c0_ne r0c0_sw r0c0_ft vdd vss pix" \
    ".ends tile_1x1"]

test array-2x2 {the south-west cell's ne meets the north cell's ft and the north-east cell's sw} -body {
    small 2 2
} -result [lines \
    ".subckt tile_2x2 col_0 col_1 sel_0 sel_1 vdd vss" \
    "xr0c0 col_0 sel_0 h_r0c0 r0c0_w v_r0c0 r0c0_s d_r0c0 r0c0_sw r0c0_ft vdd vss pix" \
    "xr0c1 col_1 sel_0 r0c1_e h_r0c0 v_r0c1 r0c1_s d_r0c1 r0c1_sw r0c1_ft vdd vss pix" \
    "xr1c0 col_0 sel_1 h_r1c0 r1c0_w r1c0_n v_r0c0 r1c0_ne r1c0_sw d_r0c0 vdd vss pix" \
    "xr1c1 col_1 sel_1 r1c1_e h_r1c0 r1c1_n v_r0c1 r1c1_ne d_r0c0 d_r0c1 vdd vss pix" \
    ".ends tile_2x2"]

test array-3x2 {three columns of two rows, named with -name} -body {
    small 3 2 -name strip
} -result [lines \
    ".subckt strip col_0 col_1 col_2 sel_0 sel_1 vdd vss" \
    "xr0c0 col_0 sel_0 h_r0c0 r0c0_w v_r0c0 r0c0_s d_r0c0 r0c0_sw r0c0_ft vdd vss pix" \
    "xr0c1 col_1 sel_0 h_r0c1 h_r0c0 v_r0c1 r0c1_s d_r0c1 r0c1_sw r0c1_ft vdd vss pix" \
    "xr0c2 col_2 sel_0 r0c2_e h_r0c1 v_r0c2 r0c2_s d_r0c2 r0c2_sw r0c2_ft vdd vss pix" \
    "xr1c0 col_0 sel_1 h_r1c0 r1c0_w r1c0_n v_r0c0 r1c0_ne r1c0_sw d_r0c0 vdd vss pix" \
    "xr1c1 col_1 sel_1 h_r1c1 h_r1c0 r1c1_n v_r0c1 r1c1_ne d_r0c0 d_r0c1 vdd vss pix" \
    "xr1c2 col_2 sel_1 r1c2_e h_r1c1 r1c2_n v_r0c2 r1c2_ne d_r0c1 d_r0c2 vdd vss pix" \
    ".ends strip"]

test array-no-feed-through {without ft in the cell the diagonal halves stay open} -body {
    hop::array::netlist half {e w n s ne sw} -cols 2 -rows 2
} -result [lines \
    ".subckt tile_2x2" \
    "xr0c0 h_r0c0 r0c0_w v_r0c0 r0c0_s r0c0_ne r0c0_sw half" \
    "xr0c1 r0c1_e h_r0c0 v_r0c1 r0c1_s r0c1_ne r0c1_sw half" \
    "xr1c0 h_r1c0 r1c0_w r1c0_n v_r0c0 r1c0_ne r1c0_sw half" \
    "xr1c1 r1c1_e h_r1c0 r1c1_n v_r0c1 r1c1_ne r1c1_sw half" \
    ".ends tile_2x2"]

# PORT ORDER
test array-port-order {lines follow the cell's port order whatever order the options give} -body {
    set first [hop::array::netlist cell {a e b w c vdd} -cols 2 -rows 1 -horizontal {a c} -vertical b -share vdd]
    set second [hop::array::netlist cell {a e b w c vdd} -cols 2 -rows 1 -horizontal {c a} -vertical b -share vdd]
    list [expr {$first eq $second}] [lindex [split $first \n] 0]
} -result {1 {.subckt tile_2x1 b_0 b_1 a_0 c_0 vdd}}

test array-share-order {shared nets follow the cell's port order} -body {
    lindex [split [small 1 1 -share gnd,vdd] \n] 0
} -result {.subckt tile_1x1 col_0 sel_0 vdd vss}

# SHARED NETS
test array-gnd-is-vss {gnd in -share is the cell's vss, given with a comma or as a list} -body {
    set comma [small 2 1 -share vdd,gnd]
    set listed [small 2 1 -share {vdd gnd}]
    list [expr {$comma eq $listed}] [lindex [split $comma \n] 0] [lindex [split $comma \n] 1]
} -result {1 {.subckt tile_2x1 col_0 col_1 sel_0 vdd vss} {xr0c0 col_0 sel_0 h_r0c0 r0c0_w r0c0_n r0c0_s r0c0_ne r0c0_sw r0c0_ft vdd vss pix}}

test array-gnd-port {a cell with its own gnd port keeps it} -body {
    lindex [split [hop::array::netlist cell {e w gnd vss} -cols 1 -rows 1 -share gnd,vss] \n] 0
} -result {.subckt tile_1x1 gnd vss}

test array-share-missing {a shared name that the cell lacks is an error} -body {
    refusal small 1 1 -share vdd,vcc
} -result {hop::array::netlist: shared net 'vcc' is not a port of the cell}

test array-gnd-without-vss {gnd is an error for a cell with neither gnd nor vss} -body {
    refusal hop::array::netlist cell {e w vdd} -cols 1 -rows 1 -share vdd,gnd
} -result {hop::array::netlist: shared net 'gnd' is not a port of the cell}

test array-unshared-supply {a supply left out of -share has no rule} -body {
    refusal small 1 1 -share vdd
} -result {hop::array::netlist: port 'vss' of the cell has no rule (a half connection, horizontal, vertical or shared)}

set open_brace "\{"
test array-share-garbled {a -share or line list that is not a Tcl list is an error} -body {
    list [refusal small 1 1 -share vdd,${open_brace}gnd] [refusal small 1 1 -horizontal ${open_brace}sel]
} -result [list \
    "hop::array::netlist: option -share 'vdd,${open_brace}gnd' is not a list of port names" \
    "hop::array::netlist: option -horizontal '${open_brace}sel' is not a list of port names"]

# PORT RULES
test array-port-without-rule {a port that is no half, line or shared net is an error naming it} -body {
    refusal hop::array::netlist cell {e w clk vdd} -cols 2 -rows 2 -share vdd
} -result {hop::array::netlist: port 'clk' of the cell has no rule (a half connection, horizontal, vertical or shared)}

test array-line-missing {a horizontal line that the cell lacks is an error} -body {
    refusal small 1 1 -horizontal {sel row}
} -result {hop::array::netlist: horizontal line 'row' is not a port of the cell}

test array-two-rules {a port given as both a horizontal and a vertical line is an error} -body {
    refusal small 1 1 -horizontal {sel col}
} -result {hop::array::netlist: port 'col' is given as both a horizontal and a vertical line}

test array-half-as-line {a half connection given as a line is an error} -body {
    refusal small 1 1 -vertical {col n}
} -result {hop::array::netlist: port 'n' is a half connection and cannot be a vertical line}

test array-port-twice {a cell that names a port twice is an error} -body {
    refusal hop::array::netlist cell {e w e} -cols 1 -rows 1
} -result {hop::array::netlist: cell 'cell' names a port twice}

test array-no-ports {a cell without ports is an error} -body {
    refusal hop::array::netlist cell {} -cols 1 -rows 1
} -result {hop::array::netlist: cell 'cell' has no ports}

# SIZES
test array-size-one {one column and one row is the least array} -body {
    list [refusal small 1 3] [refusal small 3 1]
} -result {ok ok}

test array-cols-zero {-cols 0 is refused} -body {
    refusal small 0 2
} -result {hop::array::netlist: option -cols '0' is not a whole number of 1 or more}

test array-rows-zero {-rows 0 is refused} -body {
    refusal small 2 0
} -result {hop::array::netlist: option -rows '0' is not a whole number of 1 or more}

test array-size-garbled {a negative or non-numeric size is refused} -body {
    list [refusal small -1 2] [refusal small 2 four] [refusal small 2.5 2]
} -result [list \
    {hop::array::netlist: option -cols '-1' is not a whole number of 1 or more} \
    {hop::array::netlist: option -rows 'four' is not a whole number of 1 or more} \
    {hop::array::netlist: option -cols '2.5' is not a whole number of 1 or more}]

test array-size-missing {-cols and -rows must both be given} -body {
    list [refusal hop::array::netlist pix {e w} -rows 2] [refusal hop::array::netlist pix {e w} -cols 2]
} -result {{hop::array::netlist: option -cols must be given} {hop::array::netlist: option -rows must be given}}

test array-bad-option {an unknown option or a bad name is refused} -body {
    list [refusal small 1 1 -abut] [refusal small 1 1 -name 4x4]
} -result {{hop::array::netlist: unknown option '-abut'} {hop::array::netlist: option -name '4x4' is not a cell or net name}}

# PIXEL TILE
test array-tile-current {the committed tile_4x4.spice is what blocks/pixel/tile.tcl writes} -body {
    set written [file join $work tile_4x4.spice]
    exec tclsh $tile $written
    expr {[read_text $written] eq [read_text [file join $root blocks pixel tile_4x4.spice]]}
} -result 1

# A copy of the script beside a pixel deck of the test's own, in a tree of its own.
proc tile_with {pixel} {
    global root work
    set tree [file join $work tree]
    file delete -force $tree
    file mkdir [file join $tree blocks pixel]
    file copy [file join $root tcl] [file join $tree tcl]
    file copy [file join $root blocks pixel tile.tcl] [file join $tree blocks pixel tile.tcl]
    if {$pixel ne "none"} {
        write_text [file join $tree blocks pixel pixel.spice] $pixel
    }
    set output [file join $tree tile.spice]
    set code [catch {exec tclsh [file join $tree blocks pixel tile.tcl] $output} message]
    list $code [file exists $output] $message
}

test array-tile-no-pixel {the tile script fails without the pixel deck} -body {
    tile_with none
} -match glob -result {1 0 {tile: can't read */blocks/pixel/pixel.spice}}

test array-tile-garbled-pixel {the tile script fails on a deck without the .subckt pixel line} -body {
    tile_with ".subckt photoreceptor out vb vdd vss\n.ends photoreceptor\n"
} -match glob -result {1 0 {tile: */blocks/pixel/pixel.spice has no .subckt pixel line}}

test array-tile-unknown-port {the tile script fails on a pixel port with no rule} -body {
    tile_with ".subckt pixel col sel selb vref vb ib ibg ibo e w n s ne sw ft clk vdd vss\n.ends pixel\n"
} -result {1 0 {tile: hop::array::netlist: port 'clk' of the cell has no rule (a half connection, horizontal, vertical or shared)}}

cleanupTests
