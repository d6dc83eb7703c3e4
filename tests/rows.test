package require tcltest
namespace import ::tcltest::*
package require hoptile

source [file join [file dirname [info script]] lib.tcl]

set cases [file join $hop::root tests cases rows_cases.spice]

proc rows_error {cell rows} {
    set failed [catch {hop::rows $cell -netlist $::cases -rows $rows} message]
    return [list $failed $message [llength [views_of $cell]]]
}

# OPTIONS AND NETLIST
test rows-no-netlist {a netlist that is not there is named} -body {
    set failed [catch {hop::rows rows_small -netlist /nonexistent/cells.spice -rows {{xload}}} message]
    list $failed $message
} -result {1 {hop::rows: option -netlist '/nonexistent/cells.spice' is not a readable file}}

test rows-no-subcircuit {a netlist without the cell's subcircuit is named} -body {
    rows_error rows_absent {{xone}}
} -match glob -result {1 {hop::rows: option -netlist '*rows_cases.spice' holds no subcircuit rows_absent} 0}

test rows-no-ends {a subcircuit without its end fails} -body {
    rows_error rows_open {{xone}}
} -match glob -result {1 {hop::rows: subcircuit rows_open in * has no .ends} 0}

test rows-garbled-line {a line that is not a device of the kit fails with its number} -body {
    rows_error rows_garbled {{xone}}
} -match glob -result {1 {hop::rows: *rows_cases.spice line 26 is not a device of subcircuit rows_garbled: r1 a b 1k} 0}

test rows-garbled-size {a size that is not a SPICE number fails} -body {
    rows_error rows_size {{xone}}
} -result {1 {hop::rows: option w of xone '1x' is not a size (such as 1p)} 0}

test rows-narrow-finger {a finger just under 0.3 um, whose gate the strap would not reach, fails} -body {
    rows_error rows_narrow {{xone}}
} -result {1 {hop::rows: option -w '0.29u of xone' gives 0.29 um a finger; hoptile joins the gates of fingers of 0.3 um or more} 0}

test rows-mos-netlist {the MOS lines alone, under the ports that they reach and the extra ones} -body {
    split [string trim [hop::read_file [hop::rows::mos_netlist rows_resistor $::cases rows_resistor_mos {level}]]] \n
} -result {{.subckt rows_resistor_mos a b vss level} {xone a b vss vss sg13_lv_nmos w=1u l=1u} {.ends rows_resistor_mos}}

test rows-no-rows {an empty row list fails} -body {
    rows_error rows_small {}
} -result {1 {hop::rows: option -rows is not a list of rows} 0}

test rows-device-left-out {a MOS device that stands in no row fails} -body {
    rows_error rows_small {{xlow_a xlow_b}}
} -result {1 {hop::rows: device xload stands in no row} 0}

test rows-device-twice {a device placed twice fails with both rows} -body {
    rows_error rows_small {{xlow_a xlow_b} {xload xlow_a}}
} -result {1 {hop::rows: device xlow_a stands in rows 1 and 2} 0}

test rows-unknown-device {a row that names a device the subcircuit lacks fails} -body {
    rows_error rows_small {{xlow_a xlow_b xnone} {xload}}
} -result {1 {hop::rows: row 1 names 'xnone', which the subcircuit does not hold} 0}

test rows-mixed-kinds {a row of nmos and pmos fails} -body {
    rows_error rows_mixed {{xn xp}}
} -result {1 {hop::rows: row 1 holds both nmos and pmos devices} 0}

test rows-two-bulks {a row of two bulk nets fails} -body {
    rows_error rows_bulks {{xone xtwo}}
} -result {1 {hop::rows: row 1 holds bulks vss and other, and a row's tap strip ties one} 0}

test rows-port-unreached {a port that no device reaches fails} -body {
    rows_error rows_unreached {{xone}}
} -result {1 {hop::rows: port lonely reaches no device of a row} 0}

# DRAWING
test rows-small-netlist {the written subcircuit holds the netlist's devices, in row order} -body {
    hop::rows rows_small -netlist $cases -rows {{xlow_a xlow_b} {xload}}
    read_text [hop::build_dir spice rows_small.spice]
} -result {.subckt rows_small out in vdd vss
xlow_a mid in vss vss sg13_lv_nmos w=2u l=1u
xlow_b out in mid vss sg13_lv_nmos w=4u l=1u ng=2
xload out out vdd vdd sg13_lv_pmos w=2u l=1u
.ends rows_small
}

test rows-small-ports {every port is labelled on the top edge, in port order} -body {
    set record [hop::record test rows_small]
    set top [lindex [dict get $record extent] 3]
    lmap port {out in vdd vss} {expr {[lindex [dict get $record pins $port] 4] == $top}}
} -result {1 1 1 1}

test rows-small-spine {the stacked pair's middle joins at the foot and takes no spine} -body {
    dict keys [dict get [hop::record test rows_small] spine]
} -result {out in vdd vss}

# WELLS
# Whether every 0.01 um square on the vertical line at X from Y1 to Y2, in steps of 0.05 um, lies
# in NWell of the top cell.
proc all_in_well {cell x y1 y2} {
    load $cell -silent
    set missing 0
    for {set y $y1} {$y <= $y2} {set y [expr {$y + 0.05}]} {
        box [hop::route::fmt $x] [hop::route::fmt $y] [hop::route::fmt [expr {$x + 0.01}]] [hop::route::fmt [expr {$y + 0.01}]]
        select clear
        select area nwell
        if {"nwell" ni [lindex [what -list] 0]} {
            incr missing
        }
        select clear
    }
    return [expr {$missing == 0}]
}

proc rows_between {cell} {
    set rows [dict get [hop::record test $cell] rows]
    lassign $rows low high
    set x [expr {([dict get $low left] + [dict get $low right]) / 2.0}]
    return [list $x [dict get $low y] [dict get $high y]]
}

test rows-pmos-wells-joined {two pmos rows on one bulk stand in one NWell, over the channel between them (NBL.b)} -body {
    hop::rows rows_two_pmos -netlist $cases -rows {{xlow} {xhigh}}
    all_in_well rows_two_pmos {*}[rows_between rows_two_pmos]
} -result 1

test rows-nmos-pmos-wells-apart {an nmos row under a pmos row gets no NWell} -body {
    hop::rows rows_small -netlist $cases -rows {{xlow_a xlow_b} {xload}}
    all_in_well rows_small {*}[rows_between rows_small]
} -result 0

# TRACKS
test tracks-just-clear {an interval starting 0.6 um after another's end shares its track} -body {
    hop::rows::assign_tracks {{a 0 1} {b 1.6 3}}
} -result {a 0 b 0}

test tracks-just-short {an interval starting 0.59 um after another's end takes a new track} -body {
    hop::rows::assign_tracks {{a 0 1} {b 1.59 3}}
} -result {a 0 b 1}

test tracks-order {the intervals are packed by their left ends, whatever their order} -body {
    list [hop::rows::assign_tracks {{b 1.6 3} {a 0 1} {c 0.5 2}}] [hop::rows::assign_tracks {{c 0.5 2} {a 0 1} {b 1.6 3}}]
} -result {{a 0 c 1 b 0} {a 0 c 1 b 0}}

test tracks-count {the count is one past the highest track, and zero for none} -body {
    list [hop::rows::track_count {a 0 b 2}] [hop::rows::track_count {}]
} -result {3 0}

# FOOT RUNS
proc column {x net direction {height 4}} {
    dict create type column index 1 x $x net $net direction $direction height $height
}

test foot-run-joined {dropping columns of one net join across a rising column of a tall device} -body {
    lmap run [hop::rows::foot_runs [list [column 0 a down] [column 1 b up 4] [column 2 a down]]] {dict get $run xs}
} -result {{0 2}}

test foot-run-broken-short {a rising column of a device under 1 um breaks the run} -body {
    lmap run [hop::rows::foot_runs [list [column 0 a down] [column 1 b up 1] [column 2 a down]]] {dict get $run xs}
} -result {0 2}

test foot-run-other-net {a dropping column of another net breaks the run} -body {
    lmap run [hop::rows::foot_runs [list [column 2 a down] [column 1 b down] [column 0 a down]]] {dict get $run net}
} -result {a b a}

# MARKERS
test marker-bad-box {a marker box without its layer is refused} -body {
    catch {hop::device::marker bad_marker {{0 0 1 1}}} message
    set message
} -result {hop::device::marker: box '0 0 1 1' of bad_marker is not {LAYER/DATATYPE x1 y1 x2 y2}}

test marker-bad-argument {the marker helper refuses an argument that is not one of its three} -body {
    set command [list [hop::python] [file join $hop::root klayout marker.py] cell=bad_marker \
        out=[hop::build_dir devices bad_marker.gds] {boxes=1/0 0 0 1 1} -rd]
    list [catch {exec {*}$command 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {marker.py: argument '-rd' is not cell=, out= or boxes=}}

test marker-empty-box {a marker box of no area is refused by the helper, and no GDS is left} -body {
    set failed [catch {hop::device::marker empty_marker {{1/23 0 0 0 1}}} message]
    list $failed [string match "klayout: marker.py: box '1/23 0.000 0.000 0.000 1.000' is empty*" $message] \
        [file exists [hop::build_dir devices empty_marker.gds]]
} -result {1 1 0}

# PIXEL CELLS
# Both scripts draw from the subcircuits that the sizing script writes, and write them back. The
# photoreceptor is drawn here, and the other cells are read as make built them, which make test needs.
proc written_against_committed {cell written} {
    set committed [lsearch -all -inline -not -glob [split [read_text [file join $hop::root blocks pixel $cell.spice]] \n] {\**}]
    set written [split [read_text $written] \n]
    list [llength $written] [expr {[lsort $written] eq [lsort $committed]}]
}

test pixel-cell-netlist-photoreceptor {the photoreceptor that its layout script writes holds the sizing script's devices} -body {
    uplevel #0 [list source [file join $hop::root blocks pixel photoreceptor.tcl]]
    written_against_committed photoreceptor [hop::build_dir spice photoreceptor.spice]
} -result {5 1}

test pixel-cell-netlist-hres {the hres cell that its layout script writes holds the sizing script's devices} -body {
    written_against_committed hres [file join $hop::root build spice hres.spice]
} -result {49 1}

test pixel-cell-netlist-follower {follower G as its layout script writes it holds the sizing script's devices} -body {
    written_against_committed follower [file join $hop::root build spice follower.spice]
} -result {23 1}

test pixel-cell-netlist-outamp {the output amplifier as its layout script writes it holds the sizing script's devices} -body {
    written_against_committed outamp [file join $hop::root build spice outamp.spice]
} -result {25 1}

test photoreceptor-fill-blocks {the photodiode's opening carries the three fill blocks 1 um past its well} -body {
    set record [hop::record test photoreceptor]
    set photodiode [dict get $record photodiode]
    list [expr {[dict get $photodiode opening] eq [hop::place::grow [dict get $photodiode well] 1.0]}] \
        [lsort [lsearch -all -inline -glob [cellname list children photoreceptor] *nofill*]]
} -result {1 photoreceptor_nofill}

cleanupTests
