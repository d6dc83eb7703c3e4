package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set compare [file join $root benches compare.tcl]
set pairs [file join $root benches colamp hand_pairs.txt]
set sizing [file join $root blocks colamp sizing.tcl]
set cases [file join $root tests cases colamp_hand]
set work [file normalize [makeDirectory colamp_hand_work]]

# A copy of the fixtures with one line of one file replaced; returns the compare arguments.
proc fixture {{file {}} {pattern {}} {replacement {}}} {
    global cases work
    set folder [file join $work case[incr ::case_count]]
    file mkdir $folder
    foreach name {hand.txt op.txt loop.txt noise.txt tanh.txt} {
        set text [read_text [file join $cases $name]]
        if {$name eq $file} {
            set text [regsub -line -- $pattern $text $replacement]
        }
        write_text [file join $folder $name] $text
    }
    set arguments [list -corner tt -hand [file join $folder hand.txt] -pairs $::pairs]
    foreach bench {op loop noise tanh} {
        lappend arguments $bench=[file join $folder $bench.txt]
    }
    return $arguments
}

proc run_compare {arguments} {
    global compare
    set code [catch {exec tclsh $compare {*}$arguments 2>@1} output]
    return [list $code $output]
}

# FIXTURES
test hand-fixture-pass {the fixture figures agree} -body {
    run_compare [fixture]
} -match glob -result {0 *every figure within its tolerance (30 %) at tt*}

test hand-bench-high {a bench figure 31 % over the hand figure fails} -body {
    run_compare [fixture op.txt {^idd_ua = .*$} {idd_ua = 8.1875}]
} -match glob -result {1 *op.idd_ua*+31.0 %  miss*}

test hand-bench-low {a bench figure 31 % under the hand figure fails} -body {
    run_compare [fixture tanh.txt {^gm_us = .*$} {gm_us = 66.6954}]
} -match glob -result {1 *tanh.gm_us*-31.0 %  miss*}

test hand-bench-inside {a bench figure 29 % off passes} -body {
    run_compare [fixture noise.txt {^vn_uv = .*$} {vn_uv = 75.828}]
} -match glob -result {0 *noise.vn_uv*-29.0 %  ok*}

test hand-hand-high {a hand figure 31 % over the bench figure fails} -body {
    run_compare [fixture hand.txt {^tt\.ugf_mhz = .*$} {tt.ugf_mhz = 15.84}]
} -match glob -result {1 *loop.ugf_mhz*miss*}

test hand-gain-volts {gains are compared in volts: 2.4 dB is past 30 %} -body {
    run_compare [fixture loop.txt {^gain_db = .*$} {gain_db = 55.01}]
} -match glob -result {1 *loop.gain_db*+31.8 %  miss*}

test hand-last-print {the last print of a figure counts, not the measure line} -body {
    run_compare [fixture loop.txt {^gain_db +=  .*$} {gain_db             =  9.0}]
} -match glob -result {0 *every figure*}

test hand-tanh-point {the tanh fit is judged against tanh(1)} -body {
    run_compare [fixture tanh.txt {^at_2vt = .*$} {at_2vt = 0.5}]
} -match glob -result {1 *tanh.at_2vt*0.7616*-34.3 %  miss*}

test hand-missing-bench-figure {a figure missing from a bench log fails} -body {
    run_compare [fixture noise.txt {^vn_uv = .*$} {}]
} -match glob -result {1 *bench noise*has no figure vn_uv*}

test hand-missing-hand-figure {a figure missing from the hand figures fails} -body {
    run_compare [fixture hand.txt {^tt\.gm_us = .*$} {ss.gm_us = 96.66}]
} -match glob -result {1 *hand figures*has no figure gm_us*}

test hand-garbled {a value that is not a number fails} -body {
    run_compare [fixture op.txt {^idd_ua = .*$} {idd_ua = 6.25e+0x}]
} -match glob -result {1 *idd_ua is '6.25e+0x', not a number*}

test hand-nan {nan fails} -body {
    run_compare [fixture loop.txt {^pm_deg = .*$} {pm_deg = nan}]
} -match glob -result {1 *pm_deg is 'nan', not a number*}

test hand-inf {inf fails} -body {
    run_compare [fixture noise.txt {^vn_uv = .*$} {vn_uv = inf}]
} -match glob -result {1 *vn_uv is 'inf', not a number*}

test hand-missing-log {a run log that can't be read fails} -body {
    set arguments [fixture]
    run_compare [lreplace $arguments end end tanh=[file join $work no_such.txt]]
} -match glob -result {1 *can't read*no_such.txt*}

test hand-missing-bench {a bench with no log given fails} -body {
    run_compare [lrange [fixture] 0 end-1]
} -match glob -result {1 *no run log was given for bench tanh*}

test hand-no-corner {no corner given fails} -body {
    run_compare [lrange [fixture] 2 end]
} -match glob -result {1 *usage*}

proc with_pairs {text} {
    set path [file join $::work pairs[incr ::case_count].txt]
    write_text $path $text
    set arguments [fixture]
    lset arguments 5 $path
    return $arguments
}

test hand-pairs-tolerance {each pair is judged against its own tolerance} -body {
    run_compare [with_pairs "idd_ua op idd_ua 5\ngm_us tanh gm_us 30\n"]
} -match glob -result {0 *every figure within its tolerance (5, 30 %) at tt*}

test hand-pairs-garbled {a pairs line of three fields fails} -body {
    run_compare [with_pairs "idd_ua op idd_ua\n"]
} -match glob -result {1 *can't read the line 'idd_ua op idd_ua'*}

test hand-pairs-bad-tolerance {a tolerance that is not a positive number fails} -body {
    run_compare [with_pairs "idd_ua op idd_ua 0\n"]
} -match glob -result {1 *has a tolerance that is not a positive number*}

test hand-pairs-empty {a pairs file with no pair fails} -body {
    run_compare [with_pairs "# nothing\n"]
} -match glob -result {1 *holds no pair*}

test hand-no-pairs {no pairs file given fails} -body {
    set arguments [fixture]
    run_compare [lreplace $arguments 4 5]
} -match glob -result {1 *usage*}

# SIZING AND BENCHES
# The real comparison: the sizing script's typical figures against the benches on the
# schematic, as signoff simulates them.
test hand-schematic-tt {sizing.tcl agrees with the benches at tt within 30 %} -body {
    set hand [file join $work sizing.txt]
    exec tclsh $sizing > $hand
    set out [file join $work sim]
    exec sh -c "cd '$root' && signoff sim signoff/colamp.toml op loop noise tanh --schematic --corner tt --samples 0 --out '$out' >'$work/sim.log' 2>&1"
    set arguments [list -corner tt -hand $hand -pairs $pairs]
    foreach bench {op loop noise tanh} {
        lappend arguments $bench=[file join $out spec $bench tt run.log]
    }
    run_compare $arguments
} -match glob -result {0 *every figure within its tolerance (30 %) at tt*}

test sizing-schematic-current {the amplifier's subcircuit, as hop::block writes it, is the one sizing.tcl writes} -body {
    set written [file join $work colamp.spice]
    exec tclsh $sizing -spice $written
    set lines {}
    foreach path [list $written [file join $root build spice colamp.spice]] {
        lappend lines [lsearch -all -inline -not -regexp [split [string trim [read_text $path]] \n] {^\*}]
    }
    expr {[lindex $lines 0] eq [lindex $lines 1]}
} -result 1

test sizing-bad-side {-side with a non-number fails and names the option} -body {
    list [catch {exec tclsh $sizing -side two} output] $output
} -match glob -result {1 *-side takes a whole number of 1 or more, not 'two'*}

test sizing-no-kit {a kit that can't be read fails} -body {
    list [catch {exec env PDK_ROOT=[file join $work nokit] tclsh $sizing} output] $output
} -match glob -result {1 {sizing: can't read *nokit/ihp-sg13g2/*}}

test sizing-bad-limits {a corner without vdd fails} -body {
    set copy [file join $work sizing_copy]
    file mkdir [file join $copy blocks colamp] [file join $copy signoff] [file join $copy tcl]
    file copy -force $sizing [file join $copy blocks colamp sizing.tcl]
    file copy -force [file join $root tcl script.tcl] [file join $copy tcl script.tcl]
    set limits [read_text [file join $root signoff colamp.limits.toml]]
    write_text [file join $copy signoff colamp.limits.toml] [regsub -line {^vdd = 1.08$} $limits {}]
    list [catch {exec tclsh [file join $copy blocks colamp sizing.tcl]} output] [lindex [split $output \n] end]
} -match glob -result {1 {*a corner of*colamp.limits.toml has no vdd}}

cleanupTests
