package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize session]
set checkout [file join $work hoptile]
set rc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# FRESH CHECKOUT
# The tracked files and those not yet added, without build/, as a clone of this tree holds them.
file delete -force $work
file mkdir $checkout
exec sh -c "cd '$root' && git ls-files -z -co --exclude-standard | tar --null -T - -cf - | (cd '$checkout' && tar -xf -)"

# Types the lines of SESSION into one Magic batch session started in the checkout, and
# returns the outcome of each line as {line code result}, and the whole log.
proc type_session {session log} {
    global checkout rc
    set here [pwd]
    cd $checkout
    try {
        catch {exec env -u HOPTILE_BUILD HOPTILE_SESSION=$session \
            HOPTILE_RUN=[file join $checkout tests cases session_typist.tcl] \
            magic -dnull -noconsole -rcfile $rc [file join $checkout tcl run.tcl] </dev/null >$log 2>@1}
    } finally {
        cd $here
    }
    set outcomes {}
    foreach line [split [read_text $log] \n] {
        if {[string match "SESSION *" $line]} {
            lappend outcomes [lrange $line 1 end]
        }
    }
    return $outcomes
}

# Modification times of every file under the checkout's build/, by path.
proc build_times {} {
    global checkout
    set times {}
    set folders [list [file join $checkout build]]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file isdirectory $path]} {
                lappend folders $path
            } else {
                dict set times $path [file mtime $path]
            }
        }
    }
    return $times
}

# THE REQUEST'S SESSION
set session [file join $root tests cases session.tcl]
set typed [split [string trim [read_text $session]] \n]
set outcomes [type_session $session [file join $work session.log]]

proc outcome {index} {
    return [lrange [lindex $::outcomes $index] 1 2]
}

test session-every-line {each of the session's lines was typed, in order, in one session} -body {
    expr {[lmap outcome $outcomes {lindex $outcome 0}] eq $typed}
} -result 1

test session-package {package require hoptile loads the package} -body {
    lindex [outcome 0] 0
} -result 0

test session-pair {hop::pair draws qin} -body {
    outcome 1
} -result {0 qin}

test session-mirror {hop::mirror draws the request's mirror} -body {
    outcome 2
} -result {0 mirror_pmos_w2u_l1u_1to1_centroid}

test session-guardring {hop::guardring closes an ntap ring round qin} -body {
    outcome 3
} -result {0 qin}

test session-array {hop::array tiles the pixel, which make builds first, into tile_4x4} -body {
    outcome 4
} -result {0 tile_4x4}

test session-array-views {the tile's layout and GDS are written} -body {
    lmap path {mag/tile_4x4.mag gds/tile_4x4.gds} {file exists [file join $checkout build $path]}
} -result {1 1}

# The committed netlist names the row and column lines; the session's finds them on the edges.
test session-array-netlist {the tile's netlist is the committed tile_4x4.spice} -body {
    set committed [split [read_text [file join $root blocks pixel tile_4x4.spice]] \n]
    expr {[read_text [file join $checkout build spice tile_4x4.spice]] eq [join [lrange $committed 1 end] \n]}
} -result 1

test session-block {hop::block colamp draws the amplifier} -body {
    outcome 5
} -result {0 colamp}

test session-check-verdict {hop::check colamp builds on the fresh checkout and returns a verdict line} -body {
    lassign [outcome 6] code result
    list $code [regexp {^SIGNOFF (PASS|OPEN) colamp} $result]
} -result {0 1}

test session-check-printed {the sign-off's lines were printed before hop::check returned} -body {
    set text [read_text [file join $work session.log]]
    set check_line [string first "SESSION {hop::check colamp}" $text]
    list [expr {[string first "PASS  lvs" $text] >= 0 && [string first "PASS  lvs" $text] < $check_line}] \
        [expr {[string first "\nSIGNOFF " $text] < $check_line}]
} -result {1 1}

test session-merged-netlist {make merged the primitives' subcircuits into the netlist that LVS reads} -body {
    set text [read_text [file join $checkout build lvs colamp.spice]]
    lmap cell {pair_npn mirror_pmos mirror_nmos colamp} {regexp -line "^\\.subckt $cell " $text}
} -result {1 1 1 1}

# A block's saved options must not look newer than the views that they made.
test session-make-settled {after hop::check, make finds colamp up to date} -body {
    list [catch {exec make -C $checkout -q colamp} message] $message
} -result {0 {}}

# OPTIONS THAT NO BENCH JUDGES
# After a build for 4 pF, hop::check names -cl and neither makes nor runs anything, and
# hop::array of a cell that nothing makes writes nothing either.
set refused [file join $work session_cl.tcl]
write_text $refused "package require hoptile\nhop::block colamp -cl 4p\nhop::check colamp\nhop::array nocell -cols 2 -rows 2 -abut -share vdd,gnd\n"
set before [build_times]
set refusal [type_session $refused [file join $work session_cl.log]]
set after [build_times]

test session-check-refuses-load {hop::check colamp after hop::block colamp -cl 4p names -cl} -body {
    lrange [lindex $refusal 2] 1 2
} -match glob -result {1 {hop::check: colamp was built with -cl 4p (the benches of signoff/colamp.toml judge 1p)*}}

test session-array-no-layout {hop::array of a cell that nothing makes names the cell} -body {
    lrange [lindex $refusal 3] 1 2
} -result {1 {hop::array: cell 'nocell' has no layout: no command made it in this session and make has no rule for build/gds/nocell.gds}}

# hop::block writes its views and declared symmetry, the primitives' and their device cells
# again; nothing else may change.
test session-check-refusal-writes-nothing {after the refusal, no file outside the block's views changed} -body {
    set build [file join $checkout build]
    set changed {}
    dict for {path time} $after {
        if {[dict exists $before $path] && [dict get $before $path] == $time} continue
        set relative [string range $path [string length $build/] end]
        if {[lindex [file split $relative] 0] in {mag gds spice devices} || $relative in {colamp.options colamp.symmetry}} continue
        lappend changed $relative
    }
    set changed
} -result {}

cleanupTests
