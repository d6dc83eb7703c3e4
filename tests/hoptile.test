package require tcltest
namespace import ::tcltest::*
package require hoptile

source [file join [file dirname [info script]] lib.tcl]

proc error_and_views {cell script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message [llength [views_of $cell]]]
}

# HOP::PAIR OPTIONS
test pair-option-unknown {an unknown option is named, and nothing is written} -body {
    error_and_views bad1 {hop::pair npn13G2 -name bad1 -bogus 3}
} -result {1 {hop::pair: unknown option '-bogus'} 0}

test pair-option-missing-value {an option without its value is named} -body {
    error_and_views bad2 {hop::pair npn13G2 -name bad2 -pattern}
} -result {1 {hop::pair: option -pattern needs a value} 0}

test pair-option-bad-letter {a pattern letter other than A and B is named with the pattern} -body {
    error_and_views bad3 {hop::pair npn13G2 -name bad3 -pattern ABCA}
} -result {1 {hop::pair: option -pattern 'ABCA' has the letter 'C', only A and B are allowed} 0}

test pair-option-one-side {a pattern with one side only is refused} -body {
    error_and_views bad4 {hop::pair npn13G2 -name bad4 -pattern AAAA}
} -result {1 {hop::pair: option -pattern 'AAAA' needs at least one A and one B} 0}

test pair-option-zero-nx {an emitter count of zero is refused} -body {
    error_and_views bad5 {hop::pair npn13G2 -name bad5 -nx 0}
} -result {1 {hop::pair: option -nx '0' is not a whole number of 1 or more} 0}

test pair-option-nx-above-pcell {an emitter count above the PCell's 10 is refused} -body {
    error_and_views bad6 {hop::pair npn13G2 -name bad6 -nx 11}
} -result {1 {hop::pair: option -nx '11' is above the PCell's limit of 10 emitters} 0}

test pair-option-negative-width {a negative width is refused} -body {
    error_and_views bad7 {hop::pair sg13_lv_nmos -name bad7 -w -2 -l 1}
} -result {1 {hop::pair: option -w '-2' is not a length in um} 0}

test pair-option-zero-length {a zero length is refused} -body {
    error_and_views bad8 {hop::pair sg13_lv_pmos -name bad8 -w 2 -l 0}
} -result {1 {hop::pair: option -l '0' must be above zero} 0}

test pair-option-negative-dummies {a negative dummy count is refused} -body {
    error_and_views bad9 {hop::pair npn13G2 -name bad9 -dummies -1}
} -result {1 {hop::pair: option -dummies '-1' is not a whole number of 0 or more} 0}

test pair-option-wrong-kit-model {a model that the PCell library does not have is named} -body {
    error_and_views bad10 {hop::pair nokit -name bad10}
} -match glob -result {1 {hop::pair: model 'nokit' is not a device of the SG13_dev PCell library*} 0}

test pair-option-bad-guard {a guard type other than ptap is named} -body {
    error_and_views bad11 {hop::pair npn13G2 -name bad11 -guard nwell}
} -result {1 {hop::pair: option -guard 'nwell' is not one of ptap, ntap, none} 0}

test pair-option-no-name {the cell name is required} -body {
    lrange [error_and_views {} {hop::pair npn13G2 -nx 1}] 0 1
} -result {1 {hop::pair: option -name is required}}

test pair-option-finger-under-strap {a finger of 0.2 um, on the grid but under the 0.3 um that the gate strap reaches, is refused} -body {
    error_and_views bad17 {hop::pair sg13_lv_nmos -name bad17 -w 0.4 -l 1 -ng 2}
} -result {1 {hop::pair: option -w '0.4' gives 0.2 um a finger; hoptile joins the gates of fingers of 0.3 um or more} 0}

test pair-option-finger-below-minimum {a finger narrower than the kit's 0.15 um is refused} -body {
    error_and_views bad16 {hop::pair sg13_lv_nmos -name bad16 -w 0.2 -l 1 -ng 2}
} -result {1 {hop::pair: option -w '0.2' gives 0.1 um a finger, below the kit's 0.15 um} 0}

test pair-option-length-below-minimum {a length below the kit's 0.13 um is refused} -body {
    error_and_views bad17 {hop::pair sg13_lv_pmos -name bad17 -w 1 -l 0.1}
} -result {1 {hop::pair: option -l '0.1' is below the kit's 0.13 um} 0}

test pair-option-guard-wrong-bulk {a ring that does not tie a pmos bulk is refused} -body {
    error_and_views bad18 {hop::pair sg13_lv_pmos -name bad18 -w 1 -l 1 -guard ptap}
} -result {1 {hop::pair: option -guard 'ptap' does not tie the bulk of sg13_lv_pmos; use ntap} 0}

test pair-option-nx-on-mos {the emitter count is refused for a MOS model} -body {
    error_and_views bad19 {hop::pair sg13_lv_nmos -name bad19 -w 1 -l 1 -nx 2}
} -result {1 {hop::pair: option -nx applies to npn13G2 only} 0}

test pair-option-width-on-hbt {a width is refused for the HBT} -body {
    error_and_views bad20 {hop::pair npn13G2 -name bad20 -w 1}
} -result {1 {hop::pair: option -w does not apply to npn13G2, whose size is set by -nx} 0}

test pair-option-missing-length {a MOS pair needs its length} -body {
    error_and_views bad21 {hop::pair sg13_lv_nmos -name bad21 -w 1}
} -result {1 {hop::pair: option -l is required for sg13_lv_nmos} 0}

test pair-option-diode-model {a photodiode is refused, naming the model} -body {
    error_and_views bad22 {hop::pair dpantenna -name bad22 -w 10 -l 10}
} -match glob -result {1 {hop::pair: model 'dpantenna' is not a device of the SG13_dev PCell library that hop::pair draws*} 0}

# HOP::GUARDRING OPTIONS
test guardring-option-unknown {an unknown option is named} -body {
    error_and_views bad12 {hop::guardring -around bad12 -type ntap -shape round}
} -result {1 {hop::guardring: unknown option '-shape'} 0}

test guardring-option-bad-type {a ring type other than ptap and ntap is named} -body {
    error_and_views bad13 {hop::guardring -around bad13 -type nwell}
} -result {1 {hop::guardring: option -type 'nwell' is not one of ptap, ntap} 0}

test guardring-option-missing-around {the enclosed cell is required} -body {
    lrange [error_and_views {} {hop::guardring -type ntap -closed}] 0 1
} -result {1 {hop::guardring: option -around is required}}

test guardring-option-unknown-cell {a cell that no command made is named} -body {
    error_and_views bad14 {hop::guardring -around bad14 -type ptap}
} -result {1 {hop::guardring: no cell 'bad14' has been made in this session} 0}

test guardring-option-missing-value {an option without its value is named} -body {
    error_and_views bad15 {hop::guardring -around}
} -result {1 {hop::guardring: option -around needs a value} 0}

# PATTERN
test pattern-more-a {a pattern with more A than B counts each side} -body {
    hop::pattern_counts AABAB
} -result {3 2}

test pattern-more-b {a pattern with more B than A counts each side} -body {
    hop::pattern_counts BABBA
} -result {2 3}

proc side_counts {cell} {
    set a 0
    set b 0
    foreach line [split [read_text [hop::build_dir spice $cell.spice]] \n] {
        if {[string match "xqa*" $line]} {incr a}
        if {[string match "xqb*" $line]} {incr b}
    }
    return [list $a $b]
}

test pattern-netlist-more-a {the netlist has the pattern's count on each side, more A} -body {
    hop::pair npn13G2 -name pair_aab -pattern AAB
    side_counts pair_aab
} -result {2 1}

test pattern-netlist-more-b {the netlist has the pattern's count on each side, more B} -body {
    hop::pair npn13G2 -name pair_abb -pattern ABB
    side_counts pair_abb
} -result {1 2}

# NETLIST
test netlist-pair-expected {the subcircuit equals the one written out in tests/cases} -body {
    hop::pair npn13G2 -name pair_small -nx 2 -pattern ABBA -dummies 1
    read_text [hop::build_dir spice pair_small.spice]
} -result [read_text [file join [file dirname [info script]] cases pair_small.spice]]

test pair-files-only-own {a command writes its own three views and no other cell's} -body {
    hop::pair npn13G2 -name pair_own -pattern AB
    lsort [lmap path [concat [views_of *]] {file tail $path}]
} -result [lsort {pair_aab.gds pair_aab.mag pair_aab.spice pair_abb.gds pair_abb.mag pair_abb.spice
    pair_small.gds pair_small.mag pair_small.spice pair_own.gds pair_own.mag pair_own.spice}]

test guardring-adds-port {a ring adds its net as a port of the enclosed cell} -body {
    hop::pair npn13G2 -name pair_ring -pattern AB -guard ptap
    hop::guardring -around pair_ring -type ntap -closed
    lindex [split [read_text [hop::build_dir spice pair_ring.spice]] \n] 0
} -result {.subckt pair_ring ca cb ba bb e vss vdd}

test guardring-open-records-gap {a ring without -closed is recorded as open} -body {
    hop::pair npn13G2 -name pair_open -pattern AB
    hop::guardring -around pair_open -type ptap
    dict get [lindex [dict get [hop::record test pair_open] rings] end] closed
} -result 0

test netlist-nmos-pair-expected {a MOS pair's subcircuit equals the one written out in tests/cases} -body {
    hop::pair sg13_lv_nmos -name pair_nmos_small -w 1 -l 0.5 -ng 2 -pattern AB -dummies 1 -guard ptap
    read_text [hop::build_dir spice pair_nmos_small.spice]
} -result [read_text [file join [file dirname [info script]] cases pair_nmos_small.spice]]

test session-request-lines {the request's pair and ring lines, typed as given, leave their views} -body {
    hop::pair npn13G2 -name qin -nx 4 -pattern ABBA -dummies 1 -guard ptap
    hop::guardring -around qin -type ntap -closed
    list [llength [views_of qin]] [lindex [split [read_text [hop::build_dir spice qin.spice]] \n] 0]
} -result {3 {.subckt qin ca cb ba bb e vss vdd}}

test guardring-second-ptap-same-port {a second substrate ring keeps the one vss port} -body {
    hop::pair npn13G2 -name pair_two_ptap -pattern AB -guard ptap
    hop::guardring -around pair_two_ptap -type ptap -closed
    lindex [split [read_text [hop::build_dir spice pair_two_ptap.spice]] \n] 0
} -result {.subckt pair_two_ptap ca cb ba bb e vss}

test guardring-duplicate-net {a second ntap ring on a net that is already a port is refused} -body {
    hop::pair npn13G2 -name pair_two_ntap -pattern AB -guard ptap
    hop::guardring -around pair_two_ntap -type ntap -closed
    list [catch {hop::guardring -around pair_two_ntap -type ntap -closed} message] $message
} -result {1 {hop::guardring: cell 'pair_two_ntap' already has a port 'vdd'; name the ring's net with -net}}

# HOP::MIRROR OPTIONS
test mirror-option-unknown {an unknown option is named, and nothing is written} -body {
    error_and_views mbad1 {hop::mirror sg13_lv_pmos -name mbad1 -w 2 -l 1 -cascode}
} -result {1 {hop::mirror: unknown option '-cascode'} 0}

test mirror-option-missing-value {an option without its value is named} -body {
    error_and_views mbad2 {hop::mirror sg13_lv_pmos -name mbad2 -w 2 -l 1 -ratio}
} -result {1 {hop::mirror: option -ratio needs a value} 0}

test mirror-option-ratio-zero-input {a ratio with no input unit is refused} -body {
    error_and_views mbad3 {hop::mirror sg13_lv_nmos -name mbad3 -w 2 -l 1 -ratio 0:4}
} -result {1 {hop::mirror: option -ratio '0:4' is not a ratio of two whole numbers above zero (a:b)} 0}

test mirror-option-ratio-zero-output {a ratio with no output unit is refused} -body {
    error_and_views mbad4 {hop::mirror sg13_lv_nmos -name mbad4 -w 2 -l 1 -ratio 4:0}
} -result {1 {hop::mirror: option -ratio '4:0' is not a ratio of two whole numbers above zero (a:b)} 0}

test mirror-option-ratio-fraction {a ratio of fractions is refused} -body {
    error_and_views mbad5 {hop::mirror sg13_lv_nmos -name mbad5 -w 2 -l 1 -ratio 1.5:2}
} -result {1 {hop::mirror: option -ratio '1.5:2' is not a ratio of two whole numbers above zero (a:b)} 0}

test mirror-option-ratio-word {a ratio that is not a number is refused} -body {
    error_and_views mbad6 {hop::mirror sg13_lv_nmos -name mbad6 -w 2 -l 1 -ratio one:two}
} -result {1 {hop::mirror: option -ratio 'one:two' is not a ratio of two whole numbers above zero (a:b)} 0}

test mirror-option-centroid-row-full {a centroid ratio with 17 devices a row is refused} -body {
    error_and_views mbad7 {hop::mirror sg13_lv_nmos -name mbad7 -w 2 -l 1 -ratio 1:16 -centroid}
} -result {1 {hop::mirror: option -ratio '1:16' needs 17 devices a row under -centroid, more than the 16 that its two rows are drawn with} 0}

test mirror-option-finger-below-minimum {a finger below the kit's 0.15 um is refused} -body {
    error_and_views mbad8 {hop::mirror sg13_lv_nmos -name mbad8 -w 0.2 -l 1 -ng 2}
} -result {1 {hop::mirror: option -w '0.2' gives 0.1 um a finger, below the kit's 0.15 um} 0}

test mirror-option-centroid-half-below-minimum {a width whose halves fall below the kit's minimum is refused} -body {
    error_and_views mbad9 {hop::mirror sg13_lv_pmos -name mbad9 -w 0.28 -l 1 -centroid}
} -result {1 {hop::mirror: option -w '0.28' gives 0.14 um a finger under -centroid, below the kit's 0.15 um} 0}

test mirror-option-centroid-half-off-grid {a half finger off the 10 nm grid is refused} -body {
    error_and_views mbad10 {hop::mirror sg13_lv_pmos -name mbad10 -w 0.35 -l 1 -centroid}
} -result {1 {hop::mirror: option -w '0.35' gives 0.175 um a finger under -centroid, which the kit's PCell draws without contacts unless it is a multiple of 10 nm} 0}

test mirror-option-length-below-minimum {a length below the kit's 0.13 um is refused} -body {
    error_and_views mbad11 {hop::mirror sg13_lv_pmos -name mbad11 -w 2 -l 0.12}
} -result {1 {hop::mirror: option -l '0.12' is below the kit's 0.13 um} 0}

test mirror-option-missing-width {the width is required} -body {
    error_and_views mbad12 {hop::mirror sg13_lv_pmos -name mbad12 -l 1}
} -result {1 {hop::mirror: option -w is required} 0}

test mirror-option-missing-length {the length is required} -body {
    error_and_views mbad13 {hop::mirror sg13_lv_pmos -name mbad13 -w 1}
} -result {1 {hop::mirror: option -l is required} 0}

test mirror-option-wrong-kit-model {a model that the PCell library does not have is named} -body {
    error_and_views mbad14 {hop::mirror nokit -name mbad14 -w 2 -l 1}
} -match glob -result {1 {hop::mirror: model 'nokit' is not a MOS device of the SG13_dev PCell library*} 0}

test mirror-option-hbt-model {the HBT is refused} -body {
    error_and_views mbad15 {hop::mirror npn13G2 -name mbad15 -w 2 -l 1}
} -match glob -result {1 {hop::mirror: model 'npn13G2' is not a MOS device*} 0}

test mirror-option-diode-model {a photodiode is refused, naming the model} -body {
    error_and_views mbad18 {hop::mirror dpantenna -name mbad18 -w 10 -l 10}
} -match glob -result {1 {hop::mirror: model 'dpantenna' is not a MOS device*} 0}

test mirror-option-negative-dummies {a negative dummy count is refused} -body {
    error_and_views mbad16 {hop::mirror sg13_lv_nmos -name mbad16 -w 2 -l 1 -dummies -1}
} -result {1 {hop::mirror: option -dummies '-1' is not a whole number of 0 or more} 0}

test mirror-option-zero-fingers {a finger count of zero is refused} -body {
    error_and_views mbad17 {hop::mirror sg13_lv_nmos -name mbad17 -w 2 -l 1 -ng 0}
} -result {1 {hop::mirror: option -ng '0' is not a whole number of 1 or more} 0}

test mirror-option-error-default-name {a refused mirror without -name writes no mirror views} -body {
    set before [llength [views_of mirror_*]]
    set failed [catch {hop::mirror sg13_lv_pmos -w 2 -l 1 -ratio 2:0 -centroid} message]
    list $failed [expr {[llength [views_of mirror_*]] - $before}]
} -result {1 0}

# MIRROR PLACEMENT
test mirror-row-one-to-four {one input unit stands in the middle of four outputs} -body {
    hop::mirror::row_pattern 1 4
} -result {O O I O O}

test mirror-row-two-to-three {two inputs spread among three outputs} -body {
    hop::mirror::row_pattern 2 3
} -result {O I O I O}

test mirror-row-three-to-two {three inputs spread among two outputs} -body {
    hop::mirror::row_pattern 3 2
} -result {I O I O I}

# Centroids of the input and output devices, and the count of each side in each row.
proc mirror_centroids {cell} {
    set sums [dict create]
    foreach slot [dict get [hop::record test $cell] slots] {
        set side [dict get $slot side]
        if {$side eq "D"} continue
        dict incr sums $side,count
        dict incr sums $side,row[dict get $slot row]
        foreach axis {x y} {
            if {![dict exists $sums $side,$axis]} { dict set sums $side,$axis 0.0 }
            dict set sums $side,$axis [expr {[dict get $sums $side,$axis] + [dict get $slot $axis]}]
        }
    }
    set result {}
    foreach side {I O} {
        set count [dict get $sums $side,count]
        lappend result $side [dict get $sums $side,row1] [dict get $sums $side,row2] \
            [format %.3f [expr {[dict get $sums $side,x] / $count}]] \
            [format %.3f [expr {[dict get $sums $side,y] / $count}]]
    }
    return $result
}

proc centroids_agree {centroids} {
    lassign $centroids - - - input_x input_y - - - output_x output_y
    return [expr {$input_x == $output_x && $input_y == $output_y}]
}

test mirror-centroid-one-to-one {a 1:1 mirror under -centroid has two halves a side, one in each row, about one centroid (R15)} -body {
    hop::mirror sg13_lv_nmos -name mirror_cc11 -w 2 -l 1 -ratio 1:1 -centroid
    set centroids [mirror_centroids mirror_cc11]
    list [lmap index {1 2 6 7} {lindex $centroids $index}] [centroids_agree $centroids]
} -result {{1 1 1 1} 1}

test mirror-centroid-two-to-three {a 2:3 centroid mirror puts two input and three output halves in each row about one centroid} -body {
    hop::mirror sg13_lv_nmos -name mirror_cc23 -w 2 -l 1 -ratio 2:3 -centroid -dummies 1
    set centroids [mirror_centroids mirror_cc23]
    list [lmap index {1 2 6 7} {lindex $centroids $index}] [centroids_agree $centroids]
} -result {{2 2 3 3} 1}

test mirror-centroid-three-to-two {a 3:2 centroid mirror puts three input and two output halves in each row about one centroid} -body {
    hop::mirror sg13_lv_pmos -name mirror_cc32 -w 2 -l 1 -ratio 3:2 -centroid -dummies 1
    set centroids [mirror_centroids mirror_cc32]
    list [lmap index {1 2 6 7} {lindex $centroids $index}] [centroids_agree $centroids]
} -result {{3 3 2 2} 1}

test mirror-centroid-row-limit {a centroid ratio of 16 devices a row is drawn} -body {
    hop::mirror sg13_lv_nmos -name mirror_cc88 -w 1 -l 0.5 -ratio 8:8 -centroid
    lrange [mirror_centroids mirror_cc88] 1 2
} -result {8 8}

test mirror-interdigitated-not-centroid {without -centroid a 1:1 mirror is one row whose sides do not share a centroid} -body {
    hop::mirror sg13_lv_nmos -name mirror_row11 -w 2 -l 1 -ratio 1:1
    set slots [dict get [hop::record test mirror_row11] slots]
    list [lsort -unique [lmap slot $slots {dict get $slot row}]] [lmap slot $slots {dict get $slot side}]
} -result {1 {O I}}

# MIRROR NETLIST
test session-request-mirror-line {the request's mirror line, typed as given, leaves its views and the subcircuit written out in tests/cases} -body {
    set cell [hop::mirror sg13_lv_pmos -w 2 -l 1 -ratio 1:1 -centroid -dummies 1]
    list $cell [llength [views_of $cell]] \
        [expr {[read_text [hop::build_dir spice $cell.spice]] eq [read_text [file join [file dirname [info script]] cases mirror_request.spice]]}]
} -result {mirror_pmos_w2u_l1u_1to1_centroid 3 1}

test netlist-mirror-row-expected {an interdigitated mirror's subcircuit equals the one written out in tests/cases} -body {
    hop::mirror sg13_lv_nmos -name mirror_row23 -w 3 -l 1 -ng 2 -ratio 2:3 -dummies 1
    read_text [hop::build_dir spice mirror_row23.spice]
} -result [read_text [file join [file dirname [info script]] cases mirror_row23.spice]]

# DEVICES
test device-variants-one-layout {two variants of one model keep their own geometry in one layout} -body {
    set narrow [hop::device::generate sg13_lv_nmos {w 2 l 1 ng 1}]
    set wide [hop::device::generate sg13_lv_nmos {w 4 l 1 ng 1}]
    hop::device::load $narrow
    hop::device::load $wide
    set heights {}
    foreach cell [list $narrow $wide] {
        load $cell -silent
        select top cell
        lassign [box values] x1 y1 x2 y2
        lappend heights $cell [format %.2f [expr {$y2 - $y1}]]
    }
    set heights
} -result {nmos_w2u_l1u_ng1 2.36 nmos_w4u_l1u_ng1 4.36}

test device-helper-nokit {the PCell helper refuses a model the library does not have} -body {
    set failed [catch {hop::device::generate_pcell nokit nokit_cell ""} message]
    list $failed [string match "*'nokit' is not a PCell of SG13_dev*" $message] \
        [file exists [hop::build_dir devices nokit_cell.gds]]
} -result {1 1 0}

test device-helper-bad-parameter {the PCell helper refuses a parameter the model does not have} -body {
    set failed [catch {hop::device::generate_pcell nmos nmos_bad "w=2u girth=3u"} message]
    list $failed [string match "*has no parameter 'girth'*" $message] \
        [file exists [hop::build_dir devices nmos_bad.gds]]
} -result {1 1 0}

test device-helper-garbled-parameter {a parameter that is not key=value is refused} -body {
    set failed [catch {hop::device::generate_pcell nmos nmos_garbled "w2u"} message]
    list $failed [string match "*'w2u' is not key=value*" $message]
} -result {1 1}

# The helper is klayout/pcell.py in KLayout's Python module; these call it as generate_pcell does
# and return its exit and the first line it printed.
proc run_helper {klayout_path args} {
    set command [list env KLAYOUT_PATH=$klayout_path TMPDIR=[hop::build_dir tmp] \
        [hop::python] [file join $hop::root klayout pcell.py] {*}$args]
    file mkdir [hop::build_dir tmp]
    list [catch {exec {*}$command 2>@1} output] [lindex [split $output \n] 0]
}

test device-helper-not-the-kit {the helper refuses a KLAYOUT_PATH that is not the kit's klayout folder} -body {
    lassign [run_helper [hop::build_dir nowhere] model=nmos cell=nmos_nowhere out=[hop::build_dir tmp nmos_nowhere.gds]] failed output
    list $failed [string match "pcell.py: KLAYOUT_PATH '*nowhere' is not the kit's klayout folder*" $output] \
        [file exists [hop::build_dir tmp nmos_nowhere.gds]]
} -result {1 1 0}

test device-helper-bad-argument {the helper refuses an argument that is not one of its four} -body {
    run_helper [file join [hop::kit] libs.tech klayout] -rd model=nmos
} -result {1 {pcell.py: argument '-rd' is not model=, cell=, out= or params=}}

test device-helper-no-out {the helper refuses a call without out=} -body {
    run_helper [file join [hop::kit] libs.tech klayout] model=nmos cell=nmos_no_out
} -result {1 {pcell.py: model, cell and out are required}}

test device-helper-no-python {a PYTHON_EXE that is not there stops the call, and nothing is installed} -body {
    set saved [array get ::env PYTHON_EXE]
    set ::env(PYTHON_EXE) [hop::build_dir no_such_python]
    try {
        set failed [catch {hop::device::generate_pcell nmos nmos_no_python "w=2u"} message]
    } finally {
        unset ::env(PYTHON_EXE)
        array set ::env $saved
    }
    list $failed [string match "klayout: *no_such_python*" $message] \
        [file exists [hop::build_dir devices nmos_no_python.gds]]
} -result {1 1 0}

proc activ_size {name} {
    lassign [hop::device::layer_box $name 1/0] x1 y1 x2 y2
    return [format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

test device-photodiode-size {a photodiode is named after w and l, and its p+ Activ is w wide and l high} -body {
    set name [hop::device::generate dpantenna {w 10 l 10}]
    list $name [activ_size $name] [file exists [hop::build_dir devices $name.gds]]
} -result {dpantenna_w10u_l10u {10.000 10.000} 1}

test device-photodiode-oblong {w and l of a photodiode are not exchanged} -body {
    activ_size [hop::device::generate dpantenna {w 4 l 6}]
} -result {4.000 6.000}

test device-photodiode-below-minimum {a size that the PCell would draw at its minimum is refused, and no GDS is left} -body {
    set failed [catch {hop::device::generate dpantenna {w 0.3 l 10}} message]
    list $failed $message [llength [glob -nocomplain -directory [hop::build_dir devices] dpantenna_w0p3u*]]
} -result {1 {hop::device::generate: dpantenna w 0.3 l 10 is not a size that the kit's PCell draws (its Activ is 0.48 by 10 um)} 0}

test device-photodiode-not-a-number {a size that is not a number is refused} -body {
    list [catch {hop::device::generate dpantenna {w ten l 10}} message] $message
} -result {1 {hop::device::generate: dpantenna w 'ten' is not a size in um above zero}}

test device-photodiode-negative {a negative size is refused} -body {
    list [catch {hop::device::generate dpantenna {w 10 l -2}} message] $message
} -result {1 {hop::device::generate: dpantenna l '-2' is not a size in um above zero}}

cleanupTests
