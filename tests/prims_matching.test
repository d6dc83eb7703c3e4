package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set matching [file join $root benches prims matching.tcl]
set cases [file join $root tests cases prims_matching]
set work [file normalize [makeDirectory prims_matching_work]]

# A run folder laid out as signoff sim leaves it, built from the fixture logs of one tt run on
# the stand-in cells. Each change is one of
#   netlist PATTERN REPLACEMENT       every matching line of the netlist
#   BENCH SAMPLE PATTERN REPLACEMENT  every matching line of one sample's log
#   scale BENCH FIGURE FACTOR         that figure in every sample
#   drop BENCH SAMPLE                 one sample's run folder
#   nolog BENCH SAMPLE                one sample's run.log
# Returns the matching.tcl arguments.
proc fixture {args} {
    global cases work
    set folder [file join $work case[incr ::case_count]]
    set netlist [read_text [file join $cases netlist.txt]]
    set logs {}
    foreach bench {pair mirror tail} {
        set text [read_text [file join $cases $bench.txt]]
        set block {}
        foreach line [split $text \n] {
            if {[regexp {^==> tt_sample_(\d+) <==$} $line -> sample]} {
                set block {}
            } elseif {$line ne {}} {
                append block $line\n
            }
            dict set logs $bench $sample $block
        }
    }

    set dropped {}
    set missing {}
    foreach change $args {
        set rest [lassign $change kind]
        switch -- $kind {
            netlist {
                lassign $rest pattern replacement
                set netlist [regsub -all -line -- $pattern $netlist $replacement]
            }
            scale {
                lassign $rest bench figure factor
                dict for {sample block} [dict get $logs $bench] {
                    regexp -line "^$figure = (\\S+)$" $block -> value
                    set scaled "$figure = [format %.10e [expr {$value * $factor}]]"
                    dict set logs $bench $sample [regsub -line "^$figure = \\S+$" $block $scaled]
                }
            }
            drop  { lappend dropped $rest }
            nolog { lappend missing $rest }
            default {
                lassign $rest sample pattern replacement
                set block [dict get $logs $kind $sample]
                dict set logs $kind $sample [regsub -all -line -- $pattern $block $replacement]
            }
        }
    }

    dict for {bench samples} $logs {
        dict for {sample block} $samples {
            if {[list $bench $sample] in $dropped} {
                continue
            }
            set run [file join $folder spec $bench tt_sample_$sample]
            file mkdir $run
            if {[list $bench $sample] ni $missing} {
                write_text [file join $run run.log] $block
            }
        }
    }
    write_text [file join $folder netlist.spice] $netlist
    return [list -corner tt -netlist [file join $folder netlist.spice] -runs [file join $folder spec]]
}

proc run_matching {arguments} {
    global matching
    set code [catch {exec tclsh $matching {*}$arguments 2>@1} output]
    return [list $code $output]
}

# Sample over hand sigma of the passing fixture, for a figure's line.
proc fixture_ratio {label} {
    if {![info exists ::passing]} {
        set ::passing [lindex [run_matching [fixture]] 1]
    }
    if {![regexp -line "^[string map {. \\.} $label]\\s+sample (\\S+)\\s+hand (\\S+)" $::passing -> sample hand]} {
        error "no line for $label in: $::passing"
    }
    expr {$sample / $hand}
}

# The factor that puts a figure's sample sigma at TARGET times its hand sigma.
proc factor {bench figure target} {
    expr {$target / [fixture_ratio $bench.$figure]}
}

proc hand_of {output label} {
    regexp -line "^[string map {. \\.} $label]\\s+sample \\S+\\s+hand (\\S+)" $output -> hand
    return $hand
}

# FIXTURES
test matching-fixture-pass {the stand-in's tt samples agree with the hand figures} -body {
    run_matching [fixture]
} -match glob -result {0 {*pair.dvbe_mv       sample 1.7824   hand 1.8289   mV    -2.5 %  ok
*mirror.error_pct   sample 0.64343  hand 0.60898  %     +5.7 %  ok
*tail.error_pct     sample 7.8367   hand 7.412    %     +5.7 %  ok
matching: every sigma within 30 % at tt}}

test matching-pair-high {a pair sample sigma just past 30 % over the hand figure fails} -body {
    run_matching [fixture [list scale pair dvbe_mv [factor pair dvbe_mv 1.305]]]
} -match glob -result {1 {*pair.dvbe_mv*+30.5 %  miss*1 of 3 sigmas outside 30 % at tt*}}

test matching-pair-low {a pair sample sigma just past 30 % under the hand figure fails} -body {
    run_matching [fixture [list scale pair dvbe_mv [factor pair dvbe_mv 0.695]]]
} -match glob -result {1 {*pair.dvbe_mv*-30.5 %  miss*1 of 3 sigmas outside 30 % at tt*}}

test matching-mirror-high {a mirror sample sigma just past 30 % over the hand figure fails} -body {
    run_matching [fixture [list scale mirror error_pct [factor mirror error_pct 1.305]]]
} -match glob -result {1 {*mirror.error_pct*+30.5 %  miss*1 of 3 sigmas outside 30 % at tt*}}

test matching-mirror-low {a mirror sample sigma just past 30 % under the hand figure fails} -body {
    run_matching [fixture [list scale mirror error_pct [factor mirror error_pct 0.695]]]
} -match glob -result {1 {*mirror.error_pct*-30.5 %  miss*1 of 3 sigmas outside 30 % at tt*}}

test matching-inside {a tail sample sigma 29.5 % over the hand figure passes} -body {
    run_matching [fixture [list scale tail error_pct [factor tail error_pct 1.295]]]
} -match glob -result {0 {*tail.error_pct*+29.5 %  ok*every sigma within 30 % at tt}}

test matching-missing-figure {a sample without gm_id_per_v fails} -body {
    run_matching [fixture {mirror 5 {^gm_id_per_v = .*$} {}}]
} -match glob -result {1 {*mirror/tt_sample_5/run.log has no figure gm_id_per_v*}}

test matching-garbled {a value that is not a number fails} -body {
    run_matching [fixture {tail 12 {^error_pct = .*$} {error_pct = 4.1e-0x}}]
} -match glob -result {1 {*tail/tt_sample_12/run.log: error_pct is '4.1e-0x', not a number*}}

test matching-nan {nan fails} -body {
    run_matching [fixture {pair 3 {^dvbe_mv = .*$} {dvbe_mv = nan}}]
} -match glob -result {1 {*pair/tt_sample_3/run.log: dvbe_mv is 'nan', not a number*}}

test matching-inf {inf fails} -body {
    run_matching [fixture {mirror 30 {^error_pct = .*$} {error_pct = inf}}]
} -match glob -result {1 {*mirror/tt_sample_30/run.log: error_pct is 'inf', not a number*}}

test matching-no-temperature {a log without its analysis temperature fails} -body {
    run_matching [fixture {pair 8 {^Doing analysis.*$} {}}]
} -match glob -result {1 {*pair/tt_sample_8/run.log does not state one analysis temperature*}}

test matching-missing-log {a sample folder without its run.log fails} -body {
    run_matching [fixture {nolog tail 9}]
} -match glob -result {1 {*can't read *tail/tt_sample_9/run.log*}}

test matching-missing-netlist {a netlist that can't be read fails} -body {
    set arguments [fixture]
    run_matching [lreplace $arguments 3 3 [file join $work no_such.spice]]
} -match glob -result {1 {*can't read *no_such.spice*}}

test matching-fewer-samples {29 samples where 30 are expected fails} -body {
    run_matching [fixture {drop mirror 17}]
} -match glob -result {1 {*bench mirror has 29 sample runs at tt in *, 30 expected*}}

test matching-garbled-samples {a sample count that is not a number fails} -body {
    run_matching [concat [fixture] {-samples thirty}]
} -match glob -result {1 {*-samples takes a whole number of 2 or more, not 'thirty'*}}

test matching-no-pair {a netlist without pair_npn fails} -body {
    run_matching [fixture {netlist {pair_npn} {pair_npn_old}}]
} -match glob -result {1 {*netlist.spice has no subcircuit pair_npn*}}

test matching-unreadable-device {a device width that can't be read fails} -body {
    run_matching [fixture {netlist {^(xmi2 .*) w=40u} {\1 w=40x}}]
} -match glob -result {1 {*device xmi2 of mirror_pmos: w is '40x', not a positive number*}}

test matching-stray-device {a device that reaches out in no side's way fails} -body {
    run_matching [fixture {netlist {^xmo4 out in vss} {xmo4 out out vss}}]
} -match glob -result {1 {*device xmo4 of mirror_nmos connects out out vss vss, which is no side's connection*}}

test matching-ratio {a tail mirror with seven output devices fails on its ratio} -body {
    run_matching [fixture {netlist {^xmo8 out in vss} {xmo8 vss vss vss}}]
} -match glob -result {1 {*mirror_nmos has a W/L ratio of 3.5, where tail.error_pct subtracts 4*}}

test matching-no-kit {a kit that can't be read fails} -body {
    set arguments [fixture]
    list [catch {exec env PDK_ROOT=[file join $work nokit] tclsh $matching {*}$arguments 2>@1} output] $output
} -match glob -result {1 {*can't read *nokit/ihp-sg13g2/*}}

# Both sides at W/L = 20 with 160 and 640 um2, in either order, give the same hand sigma.
test matching-unequal-areas {unequal mirror sides give one hand sigma in both orders} -body {
    set wide_in [run_matching [fixture {netlist {^(xmi\d .*) w=40u l=2u} {\1 w=80u l=4u}}]]
    set wide_out [run_matching [fixture {netlist {^(xmo\d out in vdd .*) w=40u l=2u} {\1 w=80u l=4u}}]]
    list [regexp {input 640 um2, output 160 um2} $wide_in] [regexp {input 160 um2, output 640 um2} $wide_out] \
        [hand_of [lindex $wide_in 1] mirror.error_pct] [hand_of [lindex $wide_out 1] mirror.error_pct]
} -result {1 1 0.48144 0.48144}

# REAL COMPARISON
# The benches on the library's own schematic at tt, as signoff simulates them.
test matching-schematic-tt {the tt samples on build/lvs/prims.spice agree with the hand figures} -body {
    set out [file join $work sim]
    exec sh -c "cd '$root' && signoff sim signoff/prims.toml pair mirror tail --schematic --corner tt --samples 30 -j 3 --out '$out' >'$work/sim.log' 2>&1"
    run_matching [list -corner tt -netlist [file join $root build lvs prims.spice] -runs [file join $out spec]]
} -match glob -result {0 {*every sigma within 30 % at tt}}

cleanupTests
